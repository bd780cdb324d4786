# Etavel

Etavel is a per-row echo demodulator and hold for a pulse-echo ultrasonic fingerprint readout chip on SKY130
(`sky130A`). One channel serves one row of PMUTs: it rectifies the 14 MHz echo, integrates exactly one carrier cycle
(71.4 ns) per gate at a set delay, subtracts three background gates from three echo gates on one pair of 4 pF
capacitors, and holds the difference for a shared ADC. A 5-bit complementary trim array removes the row's offset in
test mode, found with an on-row StrongARM comparator. Devices: nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po.

Every block is hand-written transistor SPICE, simulated over the three corners of the specification with mismatch
where it matters. The core that the specification names (gate switches, input resistors, feedback capacitors and trim
arrays) is drawn by a short Magic script, passes DRC, LVS and extraction, and every channel bench simulates its
extracted netlist. The trim logic (`rtl/etv_trim_ctrl.sv`, SystemVerilog) sequences the test frame, runs both
searches in its hold and shifts the code out; it is routed on sky130hd by the kit's stock OpenROAD flow and runs in
ngspice's d_cosim around the transistor channel in the trim bench. A real-number model (`model/etv_chan.sv`) takes
its parameters from block runs at each corner and matches the transistors' conversion gain within 1.1 %.

**The datasheet: [Etavel: per-row echo demodulator and hold](doc/datasheet.rst)** (pins, frames and timing rules, electrical characteristics,
the transfer and its intercept, the tester procedure, curves). Records too long for CI (the model's transfer, 200
searches with the model, the crossed corners): [Records](doc/records.rst).

The review of the signed-off channel made its margins true: the noise row is the worse of the channel at rest and
under full-scale bursts (with the OTA's own noise in the gates), the trim search is centred by a quarter step in test
mode, the bias lines are flat over temperature and power is held at every corner, the stability and OTA benches take
their bias from etv_bias and REP from etv_rect, the residual bench's comparator decides through the channel's own
buffers, and the model's background subtraction is compared with the transistors (design review, L1 to L19).

## Block diagram

```
           TM                        GATE  SGN                  RST    TRIMEN T4..T0
           |                          |     |                    |        |
 INP --+--[etv_rect]--RECT--[boot sw]--Ra--+--[commutator]--+--SUMP--+--[etv_trim: 2 x 31 x 10 fF]--[etv_trimsw]
 INN --+  AC-coupled gain g = 2.3,         |   SGN=1: Ra>SUMP|       |
          max pair + replica, level-  REP--[boot sw]--Rb--+   Rb>SUMN +--SUMN--+   [etv_cf: 2 x 4 pF, reset]
          shifted flipped followers        etv_gate                   |        |
                                                [etv_ota: two-stage Miller, chopped by SGN, SC CMFB]
                                                         OUTP / OUTN
                                                              |
                                                [etv_buf: nfet followers] -- VOP / VON --> ADC bus (2 pF each)
                                                              |
                                    SWAP, CMPCLK --[etv_cmp: StrongARM + SR latch] -- CMPOUT (test mode)
                                                              |
 CLK, RST_N, TEST, SEN, FUSE[4:0], column timing --[etv_trim_ctrl]-- RST GATE SGN TRIMEN PH1 PH2 TM SWAP CMPCLK
                                                                      T4..T0 to the channel; DONE FLAG SOUT
 [etv_bias]: beta-multiplier reference with start-up; IBR, IBO, IBB (about 11 uA each, a CTAT VGS/R plus a PTAT
             share, flat over temperature), VOCM = VDD - 0.5 V, VBC, VTL/VTH = a resistor ratio of a PTAT plus CTAT
             reference (0.23 V apart, flat over supply and temperature)
 [etv_trim]: besides the arrays, a 5 fF half unit on each summing node; in test mode the SUMN one moves to VTH, so
             the searches end a quarter step high and the kept code (their mean) is centred on the best code
 Drawn and extracted: etv_gate, etv_cf, etv_trim (the arrays; their decoder etv_trimsw stays schematic).
```

Channel pins: VDD VSS INP INN RST GATE SGN TRIMEN PH1 PH2 TM SWAP CMPCLK T4..T0 VOP VON CMPOUT
(`cells/etv_chan.spice`).

## Results

Made by the whole sign-off run `signoff run signoff/etavel.toml` (inside the README's test command, `make check`,
run by `.ci/run` in a fresh clone with an empty HOME, 2026-12-20, on the commit e149327; verdict SIGNOFF PASS) at the corners named: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res/cap high), ff_hot (ff, 1.98 V,
85 C, res/cap low). "Extracted core" means the gate block, Cf and the trim arrays simulated from their extracted
layouts (capacitance only) with the other blocks from their schematics; "schematic" means every block from its
schematic; signoff's own table (build/signoff/etavel/spec/table.md) says "on the schematic" for a row while any block
of the channel has no layout, and each run folder's cells.spice shows the drawn blocks "extracted by Magic". "10
samples" means the kit's mismatch models with signoff's fixed seeds at each corner. Figures marked
(printed) are printed by the bench beside its row and judged by no row. "Model" means the real-number model
(`model/etv_chan.sv`) with its parameters from block runs at that corner inside the model bench.

| Row (limit) | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|
| function: held output, 200 mV echo at 750 ns beside 100 mV at 870 ns (100..400 mV) | 151.5 mV | 123.2 mV | 184.6 mV | extracted core | function |
| the same frame with the gate at 870 ns (printed) | 50.7 mV | 42.7 mV | 58.7 mV | extracted core | function |
| nonlinearity, 8 points 40..400 mV (3 %; stretch 1.5 %) | 1.81 % (stretch missed) | 1.24 % | 2.52 % (stretch missed) | extracted core | linearity |
| full scale, three 400 mV echoes; slope; zero crossing, input-referred (printed) | 390 mV; 1.04; 34.2 mV | 309 mV; 0.82; 30.6 mV | 490 mV; 1.32; 38.4 mV | extracted core | linearity |
| residual after trim, 10 samples (3 mV; stretch 1.5 mV) | 0.01..1.10 mV | 0.06..1.98 mV (stretch missed) | 0.46..1.47 mV | extracted core | residual |
| trim step at V(VOP) - V(VON), 10 samples (0.95..1.05 mV at tt, nominal; 0.85..1.15 mV) | 0.989..1.018 mV | 1.047..1.077 mV | 0.939..0.966 mV | extracted core | residual |
| trim range, codes 0 to 31, 10 samples (printed) | 30.7..31.6 mV | 32.5..33.4 mV | 29.1..29.9 mV | extracted core | residual |
| offset before trim, 10 samples (printed) | -2.88..0.92 mV | -2.83..0.88 mV | -2.91..0.88 mV | extracted core | residual |
| comparator offset, half-step estimate from the searches, 10 samples (printed) | -3.50..4.05 mV | -2.70..3.28 mV | -3.27..3.78 mV | extracted core | residual |
| kept code against the best code of the normal frame, 10 samples (printed) | 9 of 10 at the best, the rest within 1 | 9 of 10 at the best, the rest within 1 | 8 of 10 at the best, the rest within 1 | extracted core | residual |
| settling 100 ns after the last gate, gate at 750 and 870 ns (0.5 mV; stated at ss_cold) |  | 0.030 mV |  | extracted core | settling |
| droop over the whole 5 us hold, 5 ns means (1 mV; stated at ff_hot) |  |  | 0.013 mV | extracted core | droop |
| clock kicks in the hold: largest change between neighbouring 5 ns means (project row, 0.1 mV) |  |  | 0.0051 mV | extracted core | droop |
| outputs' common-mode drift over the hold, CMFB clocks at rest (project row, 20 mV) |  |  | 0.53 mV | extracted core | droop |
| output noise, an estimate from .noise and kT/C, the worse of rest and full-scale bursts (400 uV; stretch noise_margin 320 uV) | 309 uV | 257 uV | 392 uV (stretch missed) | schematic | noise |
| noise at rest; under bursts (printed) | 269; 309 uV | 230; 257 uV | 332; 392 uV | schematic | noise |
| noise terms: rectifier under bursts; OTA in the gates; OTA and buffer in the hold; input resistors (printed) | 199; 79; 182; 122 uV | 150; 60; 174; 93 uV | 271; 106; 201; 162 uV | schematic | noise |
| power over a frame (1.1 mW; stated at tt; project row power_corners at every corner) | 0.722 mW | 0.534 mW | 0.983 mW | extracted core | power |
| differential phase margin, worse of hold and integrate (60 deg) | 71.6 deg | 66.8 deg | 66.4 deg | extracted Cf | stability |
| common-mode phase margin (45 deg) | 94.4 deg | 106.4 deg | 91.6 deg | extracted Cf | stability |
| OTA DC gain over the output swing (printed; the plan's 70 dB) | 75.5 dB | 73.1 dB | 76.6 dB | extracted Cf | stability |
| loops inside blocks, phase margin estimated from a step's overshoot (project row, 45 deg) | 61.1 deg | 65.1 deg | 64.3 deg | schematic | loops |
| bias start-up from a 1 us supply ramp (5 us) | 1.28 us | 1.65 us | 1.06 us | schematic | startup |
| output common mode within 1 mV after power-up, no seed (project row, 15 us) | 10.2 us | 11.6 us | 9.9 us | extracted core | startup |
| \|C(SUMP) - C(SUMN)\| on the drawn core, hold (project row, 10 fF) | 2.11 fF | 2.11 fF | 2.10 fF | extracted core | core_caps |
| trim DAC's step from code 15 to 16 less one step (project row, +/-0.5 LSB) | 0.013 LSB | 0.011 LSB | 0.016 LSB | extracted core | blk_trim |
| rectifier input pair's VDS - VDSAT at 400 mV, IBR from etv_bias (project row, 0 V) | 0.097 V | 0.081 V | 0.113 V | schematic | blk_rect |
| rectifier tail's VDS - VDSAT on the falling side at 400 mV (project row, 0 V) | 0.097 V | 0.070 V | 0.120 V | schematic | blk_rect |
| flipped followers' headroom above RECT at 400 mV (project row, 0.1 V) | 0.605 V | 0.718 V | 0.479 V | schematic | blk_rect |
| RECT's output impedance change over its swing (project row, R/500 = 42 Ohm) | 25.6 Ohm | 25.4 Ohm | 28.4 Ohm | schematic | blk_rect |
| rectifier's gain: slope of mean(RECT - REP) against the burst's amplitude (project row, K6: 0.545..0.585) | 0.574 | 0.567 | 0.569 | schematic | blk_rect |
| rectifier's gain stage, upper -3 dB frequency (project row, K6: 65..100 MHz) | 73.9 MHz | 66.5 MHz | 83.4 MHz | schematic | blk_rect |
| buffer's gain over a 0.5 V step (project row, K6: 0.81..0.86) | 0.839 | 0.832 | 0.843 | schematic | blk_buf |
| trim search: distance of the kept code from the best code of a sweep (normal mode), logic in d_cosim from power-up, 5 samples (1 code) | 0, 0, 0, 0, 1 | | | extracted core and logic | trim |
| the same at the ss and ff process, 27 C and 1.8 V, nominal (project row, 1 code) |  | 1 | 1 | extracted core and logic | trim |
| offset before trim; held output at the kept code in normal mode; test mode's quarter step, 5 samples (printed) | -0.79..+0.91 mV; -0.60..-0.11 mV; 0.248..0.276 step | | | extracted core and logic | trim |
| model's conversion gain against the transistors, frames of 100 and 400 mV (3 %) | 0.02 % | 0.45 % | 0.38 % | model against extracted core | model |
| conversion gain, model; transistors (printed) | 1.077; 1.077 | 0.847; 0.844 | 1.368; 1.373 | model; extracted core | model |
| input-referred intercept, model; transistors (printed) | 38.5; 38.3 mV | 34.4; 34.1 mV | 43.4; 43.3 mV | model; extracted core | model |
| model's background subtraction against the transistors: 300 over 300 mV within 0.5 mV, 300 over 200 mV within 3 % (project row, 1 = at a bound) | 0.24 | 0.09 | 0.56 | model against extracted core | model |
| logic bench: failed checks, 24 rows of offsets around the model (0) | 0 |  |  | logic and model, Icarus | logic |
| logic outputs unknown after reset, Icarus (0) | 0 |  |  | logic, Icarus | logic |
| routed logic: setup slack slow / fast, 5 % derate (0 ns) | 3.962 / 5.259 ns | | | sky130hd, routed | flow |
| routed logic: hold slack slow / fast, 5 % derate (0 ns) | 0.255 / 0.089 ns | | | sky130hd, routed | flow |
| routed logic: detailed-routing violations (0) | 0 | | | sky130hd, routed | flow |
| trim logic's power with its 56 MHz clock running, data at rest, typical Liberty (printed; not in the power rows) | 0.353 mW | | | sky130hd, routed | flow |

The drawn blocks, each signed off alone on its extracted layout (`signoff run signoff/CELL.toml`, SIGNOFF PASS):

| Block (configuration) | Rows (limit): tt / ss_cold / ff_hot | Area | Layout |
|---|---|---|---|
| etv_gate (`signoff/etv_gate.toml`) | commutator Ron (210 Ohm = R/100): 155 / 103 / 96 Ohm; switch Ron change over RECT 0.3..0.9 V (42 Ohm): 20 / 33 / 14 Ohm; R, RECT to SUMP (K6: 18.0..24.5 kOhm): 21.14 / 23.42 / 18.79 kOhm | 4308 um2 | `doc/layout_etv_gate.png` |
| etv_cf (`signoff/etv_cf.toml`) | Cf mismatch (0.5 %): 0.003 / 0.003 / 0.003 %; with 10 samples at tt: 0.032 %; Cf (K6: 3.55..4.80 pF): 4.16 / 4.67 / 3.68 pF | 19164 um2 | `doc/layout_etv_cf.png` |
| etv_trim (`signoff/etv_trim.toml`) | bit-weight error (1 %): 0.13 / 0.11 / 0.15 %; strap to the other array (0.05 fF): 0.008 fF; with the two 5 fF half units of test mode's quarter step | 2824 um2 | `doc/layout_etv_trim.png` |

The trim logic (`rtl/etv_trim_ctrl.sv`), routed by the kit's stock OpenROAD flow on sky130hd (`make flow`): 127 x 127
um, 71 registers, 32 % utilisation; picture `doc/layout_etv_trim_ctrl.png`.

Rows that the specification states at one corner leave the other cells empty; the design notes give those rows'
figures at the other corners from `signoff sim` runs. Every configuration ends SIGNOFF PASS and `signoff/pending`
holds no row. Stretch rows missed (printed, gating nothing): nonlinearity at tt and ff_hot (1.81 and 2.52 %),
residual at ss_cold (one of ten samples at 1.98 mV; design notes, items 68 and 77), noise_margin at ff_hot (392 uV
against 320). Thinnest margins: noise at ff_hot (392 of 400 uV, a schematic estimate), the rectifier's bandwidth at
ss_cold (66.5 MHz against the K6 bound of 65), the trim search at the ss and ff process (code_err 1, its limit: the
nominal channel's zero sits a quarter code from a boundary, design notes item 52), model_subtraction at ff_hot (0.56).
The crossed corners, run outside CI before these mends, first missed two rows at crossings that the locked corners
do not cover: the project's rect_pair_headroom at 85 C and 1.62 V, and the specification's cm_stability (43.9
degrees against 45) at the slow pfet, -20 C and 1.62 V. Both were mended (design notes, items 45 and 46) and the
crossings' block benches rerun then (Records, the crossed corners); the record was not rerun on the circuits of this
change.

## Pins

Each block's ports in the order of its `.subckt` line. Digital inputs swing 0 to VDD; the benches drive every pin of
the channel through a kit buffer (sky130_fd_sc_hd__buf_2). Levels at tt are from the block benches (blk_rect,
blk_buf, blk_bias); VDD is 1.62 to 1.98 V everywhere.

**etv_rect** (`cells/etv_rect.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| INP | in | common mode 0.9 V; 40 to 400 mV peak differential at 14 MHz | burst input, AC-coupled inside (1 pF MIM a side) |
| INN | in | as INP | the other side of the burst |
| TM | in | 0 / VDD | test mode: high shorts INP to INN and the gain pair's gates |
| RECT | out | rests at REP; RECT - REP about g.b.\|V(INP) - V(INN)\|/2 (g 2.30 at 14 MHz, b about 0.8), up to 0.47 V at tt (0.41 V ss_cold, 0.51 V ff_hot) | rectified signal (max of the gain stage's outputs less a VGS), from a flipped follower; sources up to 21 uA into Ra; its output impedance moves by 25 to 28 Ohm over the swing |
| REP | out | 0.28 V ss_cold, 0.39 V tt, 0.51 V ff_hot (blk_rect, IBR from etv_bias) | replica of RECT's rest level: Rb's source and the summing nodes' reset level |
| IBR | in | 10.8 uA at tt (9.6 ss_cold, 12.6 ff_hot) sourced into the block | bias line from etv_bias |
| VDD | supply | 1.62 to 1.98 V | 136.4 uA at tt (110.3 ss_cold, 169.4 ff_hot; blk_rect) |
| VSS | ground | 0 V | |

**etv_gate** (`cells/etv_gate.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| RECT | in | REP to REP + 0.45 V | rectified signal, through a bootstrapped switch and Ra (20.8 kOhm) |
| REP | in | 0.30 to 0.48 V over corners | reference, through an identical switch and Rb |
| GATE | in | 0 / VDD | high: both switches on (71.4 ns a gate) |
| SGN | in | 0 / VDD | commutator: 1 (echo) Ra to SUMP and Rb to SUMN, 0 (background) crossed; changes only while GATE is low |
| SUMP | out | virtual ground at about REP | integrator's summing node, current into it |
| SUMN | out | as SUMP | the other summing node |
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | |

**etv_ota** (`cells/etv_ota.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| SUMP | in | common mode = REP, 0.2 to 0.85 V over corners and frame (at ss_cold at most 0.45 V) | input, the + side of A (summing node) |
| SUMN | in | as SUMP | input, the - side of A (summing node) |
| OUTP | out | VOCM +/- 0.25 V | V(OUTP) - V(OUTN) = A.(V(SUMP) - V(SUMN)) |
| OUTN | out | VOCM +/- 0.25 V | the other output |
| SGN | in | 0 / VDD | chopper: 1 straight (echo gate), 0 crossed (background gate); the pair's gates and the first stage's outputs swap together, so the signal keeps its sign and the first stage's offset changes sign [R1] |
| RST | in | 0 / VDD | high shorts the first stage's outputs, so the reset stores no amplified offset [R5] |
| PH1 | in | 0 / VDD, 3.5 MHz | CMFB clock: refresh caps to VOCM and VBC |
| PH2 | in | 0 / VDD, non-overlapping with PH1 (10 ns gaps) | CMFB clock: refresh caps onto the sense node |
| VOCM | in | VDD - 0.5 V | output common-mode reference |
| VBC | in | gate of a pfet diode from VDD at the density of the second stage's pfet loads (0.628 V at tt) | CMFB reference, at the density of the second stage's pfet loads (75/1 at about 78 uA) |
| IBO | in | 10.8 uA at tt (9.6 ss_cold, 12.6 ff_hot) sourced into the block | bias line, ends in the block's nfet diode |
| VDD | supply | 1.62 to 1.98 V | 193 uA at tt (158 ss_cold, 235 ff_hot; power bench's block currents) |
| VSS | ground | 0 V | |

**etv_cf** (`cells/etv_cf.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| SUMP | inout | summing node | Cf = 4 pF from SUMP to OUTN |
| SUMN | inout | summing node | Cf = 4 pF from SUMN to OUTP |
| OUTP | inout | VOCM +/- 0.25 V | OTA output |
| OUTN | inout | VOCM +/- 0.25 V | OTA output |
| REP | in | 0.30 to 0.48 V over corners | reset level of the summing nodes |
| RST | in | 0 / VDD | high: SUMP and SUMN to REP, OUTP shorted to OUTN |
| VDD | supply | 1.62 to 1.98 V | reset inverter and pfet switch |
| VSS | ground | 0 V | |

**etv_trim** (`cells/etv_trim.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| SUMP | inout | summing node | top plates of the SUMP array (31 units of 10 fF) |
| SUMN | inout | summing node | top plates of the SUMN array (31 units of 10 fF) |
| BP4..BP0 | in | VTL or VTH | bottom plates of the SUMP array; bit k has 2^k units |
| BN4..BN0 | in | VTL or VTH | bottom plates of the SUMN array; bit k has 2^k units |
| BPH | in | VTL | bottom plate of the SUMP half unit (5 fF), kept at VTL: it balances BNH's capacitance on SUMN |
| BNH | in | VTL or VTH | bottom plate of the SUMN half unit (5 fF): VTH in test mode, a quarter step down at the output |
| VSS | ground | 0 V | no schematic device uses it |

**etv_trimsw** (`cells/etv_trimsw.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| T4..T0 | in | 0 / VDD | trim code, T4 the most significant bit |
| TRIMEN | in | 0 / VDD | low: every bottom plate at VTL; high: BPk to VTH where Tk is high, BNk to VTH where Tk is low |
| TM | in | 0 / VDD | test mode: with TRIMEN high, BNH to VTH (the searches' quarter step) |
| VTL | in | 0.30 V at tt | low trim level from etv_bias |
| VTH | in | 0.53 V at tt (VTL + 0.23 V) | high trim level from etv_bias |
| BP4..BP0 | out | VTL or VTH | to etv_trim's SUMP array |
| BN4..BN0 | out | VTL or VTH | to etv_trim's SUMN array |
| BPH, BNH | out | VTL or VTH | to etv_trim's half units: BPH always at VTL, BNH at VTH while TM and TRIMEN are high |
| VDD | supply | 1.62 to 1.98 V | decoder logic only, no idle current |
| VSS | ground | 0 V | |

**etv_buf** (`cells/etv_buf.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| OUTP | in | VOCM +/- 0.25 V | OTA output, follower gate |
| OUTN | in | VOCM +/- 0.25 V | OTA output, follower gate |
| VOP | out | OUTP less one nfet VGS: 0.33 to 0.75 V at tt, 0.3 to 1.1 V over corners | drives the column bus and ADC sample capacitor (2 pF) and etv_cmp; gain about 0.84 |
| VON | out | as VOP | the other output |
| IBB | in | 5.5 uA at tt sourced into the block (half a line) | mirrored 1:4 into each sink (22 uA a side at tt, 19 ss_cold, 26 ff_hot) |
| VDD | supply | 1.62 to 1.98 V | 44 uA at tt |
| VSS | ground | 0 V | |

**etv_cmp** (`cells/etv_cmp.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| VOP | in | decides at common modes of 0.2 to 1.1 V at tt, 0.2 to 0.7 V at ss_cold, 0.2 to 1.2 V at ff_hot (model bench's block runs, +/-0.5 mV through 1 kOhm and 2 pF; 0.2 V the lowest tried); test-mode common mode 0.35 V ss_cold, 0.55 V tt, 0.75 V ff_hot | buffer output |
| VON | in | as VOP | buffer output |
| SWAP | in | 0 / VDD | high crosses the inputs |
| CMPCLK | in | 0 / VDD | decides on the rising edge; low resets the StrongARM; no static current when stopped low or high |
| CMPOUT | out | 0 / VDD | high when V(VOP) > V(VON) with SWAP low; an SR latch holds it until the next rising edge of CMPCLK |
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | 0 V | |

**etv_bias** (`cells/etv_bias.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | 51 uA at tt with its lines (24 uA its own) |
| VSS | ground | 0 V | |
| IBR | out | 10.81 uA sourced at tt (9.57 ss, 12.61 ff process), within 2.3 % over -20 to 85 C at each process | bias line of etv_rect |
| IBO | out | as IBR | bias line of etv_ota |
| IBB | out | half of IBR: 5.50 uA at tt | bias line of etv_buf |
| VOCM | out | VDD - 0.5 V (0.42 to 0.61 V below VDD over corners) | OTA output common-mode reference, held by 0.8 pF |
| VBC | out | pfet diode at the second stage's loads' density (0.628 V at tt, 0.401 V ss_cold, 0.859 V ff_hot) | CMFB reference of etv_ota |
| VTL | out | 0.298 V at tt | low trim level, held by 0.8 pF |
| VTH | out | 0.525 V at tt (VTH - VTL 0.2273 V; 0.2255 to 0.2288 V over 1.62 to 1.98 V) | high trim level, held by 0.8 pF; VTH - VTL is a resistor ratio of a PTAT plus CTAT reference, flat over supply and temperature [R8] |

**Channel** (`cells/etv_chan.spice`)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | 0.72 mW at tt, 1.8 V (0.53 ss_cold, 0.98 ff_hot) |
| VSS | ground | 0 V | |
| INP | in | common mode 0.9 V; 40 to 400 mV peak differential at 14 MHz, from the transducer through 5 kOhm | echo burst |
| INN | in | as INP | the other side of the burst |
| RST | in | 0 / VDD | high 0 to 200 ns of each frame: Cf reset, OTA first stage shorted, trim bottom plates at VTL |
| GATE | in | 0 / VDD | high for 71.4 ns centred on the gate delay (750 or 870 ns after each cycle's start), six gates a frame |
| SGN | in | 0 / VDD | 0 in background cycles (1, 3, 5), 1 in echo cycles (2, 4, 6); changes only while GATE is low, at least 10 ns from its edges; stays high from the sixth cycle through the hold and any comparison; falls when RST rises and stays low while RST is high, as in the test frame (with SGN high through the reset the residual at ss_cold exceeds the specification's 3 mV) |
| TRIMEN | in | 0 / VDD | rises at 250 ns, once a frame: the trim charge goes onto Cf |
| PH1 | in | 0 / VDD, 3.5 MHz | CMFB clock (see PH2) |
| PH2 | in | 0 / VDD, non-overlapping with PH1, 10 ns gaps | PH1/PH2 run through reset and the gates and rest (PH1 high, PH2 low) from the last gate's close through the hold and any comparison [K1]; after power-up the channel needs 15 us of PH1/PH2 clocks before its first frame [K5] |
| TM | in | 0 / VDD | test mode: high shorts the inputs |
| SWAP | in | 0 / VDD | crosses the comparator's inputs |
| CMPCLK | in | 0 / VDD | comparator clock, test mode only; decides on the rising edge |
| T4..T0 | in | 0 / VDD | trim code, T4 the most significant bit; one code moves V(VOP) - V(VON) by about 1 mV, code 16 is half a step above the middle |
| VOP | out | 0.3 to 1.1 V over corners | held output, V(VOP) - V(VON), read by the column ADC; 2 pF bus each |
| VON | out | as VOP | the other output |
| CMPOUT | out | 0 / VDD | comparator decision, test mode |

**etv_trim_ctrl** (`rtl/etv_trim_ctrl.sv`, synthesisable SystemVerilog; timing in clocks: the datasheet's test mode)

| Port | Dir | Level / range | Meaning |
|---|---|---|---|
| clk | in | 56 MHz (17.857 ns) | four clocks a 14 MHz carrier cycle; every register on its rising edge |
| rst_n | in | 0 / VDD | asynchronous reset, active low; every output known after it |
| test | in | 0 / VDD | 1: test mode (warm-up 18.3 us, one test frame, two searches in its hold, result); 0: normal mode |
| sen | in | 0 / VDD | shift enable: once done, each clock with sen = 1 moves sout to the next bit |
| cmpout | in | 0 / VDD | the channel's CMPOUT, taken where CMPCLK falls |
| fuse[4:0] | in | 0 / VDD | the fused code, on t in normal mode |
| rst_c, trimen_c, gate_c, sgn_c, ph1_c, ph2_c | in | 0 / VDD | the column timing's pins, passed to the channel in normal mode |
| rst, trimen, gate, sgn, ph1, ph2 | out | 0 / VDD | to the channel's RST, TRIMEN, GATE, SGN, PH1, PH2 |
| tm, swap, cmpclk | out | 0 / VDD | to the channel's TM, SWAP, CMPCLK; 0 in normal mode |
| t[4:0] | out | 0 / VDD | to T4..T0: fuse in normal mode; the trial code, then the kept code in test mode |
| done, flag, sout | out | 0 / VDD | result ready; a search ended at code 0 or 31; shift-out (flag, then the code MSB first) |

## Sign-off

The project is judged by `signoff`, a tool installed on the machine that the project needs (`signoff help`). `make
check` runs it on four configurations: `signoff/etv_gate.toml`, `etv_cf.toml` and `etv_trim.toml` (each drawn block
alone: DRC in KLayout and Magic, LVS, extraction, and its rows on the extracted netlist), then
`signoff/etavel.toml` (every row of the specification at every corner and with mismatch, on the extracted core,
the model bench, the trim logic's bench, reset test and flow, the trim bench with the logic in d_cosim, held to the
locked limits in `signoff/etavel.limits.toml`, and the planted faults of `tests/faults/`: a trim-decoder slip and a
rectifier's degeneration resistor typed one digit off in circuits, a trim unit on the wrong bit in the layout, a mean
that rounds down in the logic). The last line of each run is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed stands on `signoff/pending`. `.ci/run` prints the CPU time of the whole test
command. Rehearsals in a fresh clone with an empty HOME have taken 96 to 168 CPU-minutes and 15 to 25 minutes on 8
cores (the same runs vary by about 20 % on this machine); the last two whole runs (2026-12-20, the second on the final circuits) took 134.7
and 149.2 CPU-minutes and about 23 and 27 minutes, against a budget of 180 CPU-minutes and 30 minutes.

## Set-up

Tools: ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, Magic and KLayout with sky130A
under `$PDK_ROOT`, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, `signoff`, Python 3 with
numpy and pytest (`.ci/run` installs the Python packages; `make plots` also needs matplotlib).

    make frame    # draws the core (build/gds, never committed), then one normal frame at typical: vout_mv
    make check    # the tests: known-answer tests, the drawn core, the four sign-off runs, then signoff/pending

Every target that simulates the channel (`frame`, `blocks`, `model-check`, `crossed`, `check`) draws the core first
(`make layout`: build/gds/etv_gate.gds, etv_cf.gds, etv_trim.gds), since the channel's benches read its extracted
layout.

Other targets: `make logic` (the trim logic's self-checking bench and reset test in Icarus), `make flow` (the logic
through the stock OpenROAD flow; slack and routing violations), `make model-check` (the model bench at typical),
`make plots` (the layout pictures, the datasheet's curves and its table, from the last `make signoff` and `make
flow`), `make gmid` (gm/ID tables into build/gmid, used by `tools/gmid.py size`), `make blocks` (each block's own
bench at typical). Records too long for CI, with their results in Records: `make model-transfer` (the
model's transfer at 100 amplitudes), `make model-search` (200 searches of the logic with the model), `make -j2
crossed` (each block's bench at ten crossed corners, about 50 CPU-minutes).

## Layout of the repository

- `cells/` one block a file (etv_rect, etv_gate, etv_ota, etv_cf, etv_trim, etv_trimsw, etv_buf, etv_cmp, etv_bias)
  and the channel `etv_chan.spice`
- `rtl/etv_trim_ctrl.sv` the trim logic; `flow/` its OpenROAD flow (config.mk, the SDC, flow.sh, report.tcl)
- `model/etv_chan.sv` the real-number model (one module a block; top etv_chan with the channel's pins) and its frame
  bench `etv_frame_tb.sv`
- `benches/` sign-off benches (function, linearity, residual, settling, droop, noise, power, stability, startup,
  loops, core_caps, model, trim, logic), block benches (`blk_*.sp`), the frame generator with the transducer model
  (`benches/inc/frame.inc`), the model bench's block runs (`benches/inc/model_*.inc`), the trim bench's tester
  (`trim_tester.sv`), the logic bench (`logic_tb.sv`) and the crossed corners' configuration (`crossed.toml`)
- `layout/` the drawn core: `core.tcl` runs each block's script (`etv_gate.tcl`, `etv_cf.tcl`, `etv_trim.tcl`);
  `plot.py` renders the pictures
- `etavel/` measurement code (line fit, the trim search's rule, noise sums, hold means, ngspice driver, the model's
  fits and runner, the logic bench's expectations, the co-simulation's reversals); `tests/` its tests;
  `tests/cases/` test inputs; `tests/faults/` planted faults
- `tools/gmid.py` gm/ID tables from ngspice sweeps; `tools/plots.py` the datasheet's curves and table
- `signoff/` the configurations, the locked limits' copy and `pending`
- `doc/` datasheet (`datasheet.rst`, its table `datasheet_table.rst`, generated), records, design review, design
  notes, curves and layout pictures
