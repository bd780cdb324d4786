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

Every figure below is from the schematic (no layout is extracted and no model exists yet), made by the whole
sign-off run `signoff run signoff/etavel.toml` (the README's test command, `make check`), at the corners named:
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res/cap high), ff_hot (ff, 1.98 V, 85 C, res/cap low). "10 samples"
means the kit's mismatch models with signoff's fixed seeds 1..10 at each corner. Figures marked (printed) are printed
by the bench beside its row and judged by no row.

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| function: held output, 200 mV echo at 750 ns beside 100 mV at 870 ns (100..400 mV) | 160.2 mV | 131.2 mV | 192.8 mV | function |
| the same frame with the gate at 870 ns (printed) | 53.5 mV | 45.9 mV | 60.3 mV | function |
| nonlinearity, 8 points 40..400 mV (3 %; stretch 1.5 %) | 1.77 % | 1.08 % | 2.60 % (stretch missed) | linearity |
| full scale, three 400 mV echoes (printed) | 410 mV | 324 mV | 512 mV | linearity |
| residual after trim, 10 samples (3 mV; stretch 1.5 mV) | 1.46 mV | 1.15 mV | 1.75 mV (stretch missed) | residual |
| offset before trim, 10 samples (printed) | -3.5..+3.5 mV | -3.5..+3.5 mV | -3.3..+3.3 mV | residual |
| comparator offset, 10 samples (printed) | -2.75..+1.25 mV | -2.75..+1.25 mV | -2.75..+1.25 mV | residual |
| kept code against the best code by the linear model (printed) | within 1 code | within 1 code | within 1 code | residual |
| trim step at the output and its drift from 27 C, 1.8 V (printed) | 0.85 mV, 0 % | 0.92 mV, -2.8 % | 0.78 mV, +1.9 % | residual |
| settling 100 ns after the last gate (0.5 mV; stated at ss_cold) | | 0.025 mV | | settling |
| droop over 5 us of hold (1 mV; stated at ff_hot) | | | 0.176 mV | droop |
| output noise, an estimate from .noise and kT/C (400 uV) | 305 uV | 251 uV | 376 uV | noise |
| power over a frame (1.1 mW; stated at tt) | 0.90 mW | | | power |
| differential phase margin, worse of hold and integrate (60 deg) | 81.5 deg | 66.6 deg | 77.6 deg | stability |
| common-mode phase margin (45 deg) | 60.0 deg | 61.3 deg | 62.9 deg | stability |
| OTA DC gain over the output swing (printed; the plan's 70 dB) | 74.0 dB | 75.2 dB | 73.1 dB | stability |
| loops inside blocks, phase margin estimated from a step's overshoot (project row, 45 deg) | 59.7 deg | 67.6 deg | 62.3 deg | loops |
| bias start-up from a 1 us supply ramp (5 us) | 1.18 us | 1.57 us | 0.98 us | startup |
| rectifier input pair's VDS - VDSAT at 400 mV (project row, 0 V) | 0.128 V | 0.032 V | 0.255 V | blk_rect |
| flipped followers' headroom above RECT at 400 mV (project row, 0.1 V) | 0.557 V | 0.701 V | 0.378 V | blk_rect |
| trim search within one code of the best, 5 samples | pending: needs the trim logic | | | trim |
| model's conversion gain against the transistors (3 %) | pending: needs the model | | | model |
| logic bench, reset test, flow slack and routing | pending: needs the logic | | | logic, flow |

Rows that the specification states at one corner leave the other cells empty; `doc/notes.rst` gives those rows'
figures at the other corners from `signoff sim` runs. The verdict of this first channel is SIGNOFF OPEN: every
failing item stands on `signoff/pending` (the parts not built yet).

## Sign-off

The project is judged by `signoff`, a tool installed on the machine that the project needs (`signoff help`). It
runs the benches at every corner and with mismatch, holds each figure to the locked limits in
`signoff/etavel.limits.toml`, and plants the faults of `tests/faults/`. The whole run took 10 to 13 minutes on
8 cores and 71 to 88 CPU-minutes in three fresh clones (`.ci/run` prints its CPU time). Its last line is the verdict: only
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
