# Etavel

Etavel is a per-row echo demodulator and hold for a pulse-echo ultrasonic fingerprint readout chip on SKY130
(`sky130A`). One channel serves one row of PMUTs: it rectifies the 14 MHz echo, integrates exactly one carrier cycle
(71.4 ns) per gate at a set delay, subtracts three background gates from three echo gates on one pair of 4 pF
capacitors, and holds the difference for a shared ADC. A 5-bit complementary trim array removes the row's offset in
test mode, found with an on-row StrongARM comparator. Devices: nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po.

This is the first whole channel: every block in hand-written transistor SPICE, simulated over the three corners of
the specification with mismatch where it matters. The core's layout, the real-number model, the trim logic and the
datasheet come later and stand on `signoff/pending`.

## Block diagram

```
           TM                        GATE  SGN                  RST    TRIMEN T4..T0
           |                          |     |                    |        |
 INP --+--[etv_rect]--RECT--[boot sw]--Ra--+--[commutator]--+--SUMP--+--[etv_trim: 2 x 31 x 10 fF]
 INN --+  AC-coupled gain g = 2.3,         |   SGN=1: Ra>SUMP|       |
          max pair + replica, level-  REP--[boot sw]--Rb--+   Rb>SUMN +--SUMN--+   [etv_cf: 2 x 4 pF, reset]
          shifted flipped followers        etv_gate                   |        |
                                                [etv_ota: two-stage Miller, chopped by SGN, SC CMFB]
                                                         OUTP / OUTN
                                                              |
                                                [etv_buf: nfet followers] -- VOP / VON --> ADC bus (2 pF each)
                                                              |
                                    SWAP, CMPCLK --[etv_cmp: StrongARM + SR latch] -- CMPOUT (test mode)
 [etv_bias]: beta-multiplier reference with start-up; IBR, IBO, IBB (10 uA each), VOCM = VDD - 0.5 V, VBC,
             VTL/VTH = a resistor ratio of a PTAT plus CTAT reference (trim step 0.2 V, flat over supply and temperature)
```

Channel pins: VDD VSS INP INN RST GATE SGN TRIMEN PH1 PH2 TM SWAP CMPCLK T4..T0 VOP VON CMPOUT
(`cells/etv_chan.spice`).

## Results

Each figure is from the schematic (no layout is extracted yet; no model exists yet), from the command shown, at the
corners named (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -20 C, res/cap high; ff_hot: ff, 1.98 V, 85 C, res/cap low).
`signoff sim signoff/etavel.toml BENCH --corner C` made each; "10 samples" means the kit's mismatch models with
signoff's fixed seeds 1..10.

| Row (limit) | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|
| function, held output (100..400 mV) | 160.2 mV | RESULT_FN_SS | RESULT_FN_FF | function | schematic |
| output with the gate at 870 ns (printed) | 53.5 mV | | | function | schematic |
| nonlinearity, 8 points 40..400 mV (3 %, stretch 1.5 %) | 1.92 % | 1.08 % | 2.60 % | linearity | schematic |
| full scale, three 400 mV echoes (printed) | 397 mV | 325 mV | 512 mV | linearity | schematic |
| residual after trim, 10 samples (3 mV, stretch 1.5 mV) | 1.46 mV | RESULT_RES_SS | RESULT_RES_FF | residual | schematic |
| offset before trim, sigma of 10 samples (printed) | 2.09 mV | RESULT_VOS_SS | RESULT_VOS_FF | residual | schematic |
| comparator offset, sigma of 10 samples (printed) | 1.32 mV | RESULT_CMP_SS | RESULT_CMP_FF | residual | schematic |
| settling 100 ns after the last gate (0.5 mV, ss_cold) | 0.028 mV | 0.026 mV | | settling | schematic |
| droop over 5 us of hold (1 mV, ff_hot) | 0.068 mV | | 0.122 mV | droop | schematic |
| output noise, estimate (400 uV) | 305 uV | 251 uV | 376 uV | noise | schematic, estimate from .noise and kT/C |
| power over a frame (1.1 mW, tt) | 0.90 mW | | | power | schematic |
| differential phase margin (60 deg) | 81.5 deg | 66.6 deg | 77.6 deg | stability | schematic |
| common-mode phase margin (45 deg) | 60.0 deg | 61.3 deg | 62.9 deg | stability | schematic |
| OTA DC gain over the swing (printed; 70 dB plan) | 74.0 dB | 75.2 dB | 73.1 dB | stability | schematic |
| bias start-up from a 1 us ramp (5 us) | 1.18 us | 1.57 us | 0.98 us | startup | schematic |
| trim search within one code of the best, 5 samples (1 code) | pending: needs the trim logic | | | trim | |
| model's conversion gain against the transistors (3 %) | pending: needs the model | | | model | |
| logic bench, reset, flow slack and routing | pending: needs the logic | | | logic, flow | |

The corner cells left empty are rows that the specification states at one corner only; `doc/notes.rst` lists what
was run at the other corners.

## Sign-off

The project is judged by `signoff`, a tool installed on the machine that the project needs (`signoff help`). It
runs the benches at every corner and with mismatch, holds each figure to the locked limits in
`signoff/etavel.limits.toml`, and plants the faults of `tests/faults/`. Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

## Set-up

Tools: ngspice 45, sky130A under `$PDK_ROOT`, `signoff`, Python 3 with numpy and pytest (`.ci/run` installs the
Python packages).

    make frame    # one normal frame of the whole channel at typical; prints the held output (vout_mv)
    make check    # the tests: measurement code's known-answer tests, signoff run, then signoff/pending

Other targets: `make gmid` (gm/ID tables into build/gmid, used by `tools/gmid.py size`), `make blocks` (each
block's own bench at typical).

## Layout of the repository

- `cells/` one block a file (etv_rect, etv_gate, etv_ota, etv_cf, etv_trim, etv_buf, etv_cmp, etv_bias) and the
  channel `etv_chan.spice`
- `benches/` sign-off benches (function, linearity, residual, settling, droop, noise, power, stability, startup),
  block benches (`blk_*.sp`) and the frame generator with the transducer model (`benches/inc/frame.inc`)
- `etavel/` measurement code (line fit, the trim search's rule, noise sums, ngspice driver); `tests/` its tests;
  `tests/faults/` planted faults
- `tools/gmid.py` gm/ID tables from ngspice sweeps
- `signoff/` the configuration, the locked limits' copy and `pending`
- `doc/` design review, design notes
