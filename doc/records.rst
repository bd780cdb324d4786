Records
=======

Runs too long for CI, made once with the command that each section names, failures too. The model's records come
from the real-number model (``model/etv_chan.sv``), not from the transistors; the crossed corners from the
transistors (the drawn core extracted).

The real-number model's transfer (record)
-----------------------------------------

A record too long for CI, made with the real-number model (``model/etv_chan.sv``) and not with the transistors.

Command and conditions
~~~~~~~~~~~~~~~~~~~~~~

``make model-transfer`` (it runs ``python3 -m etavel.rnm build/model_transfer``): Icarus Verilog 13.0
(``iverilog -g2012``) compiles ``model/etv_chan.sv`` with its frame bench ``model/etv_frame_tb.sv`` and runs 100
normal frames side by side, echoes from 40 to 400 mV evenly spaced, no background, gate at 750 ns, trim code 16, the
transducer of the transistor benches' frames (14 MHz, Q = 4, through 5 kOhm, loaded by the rectifier's measured input
admittance). The model's parameters are the frame bench's defaults: the model bench's figures at tt (27 C, 1.8 V),
which it measured from block runs on the extracted core (gate block, Cf and trim arrays from their extracted layouts,
the other blocks from their schematics) with ``signoff sim signoff/etavel.toml model --corner tt --samples 0``. The
held outputs are fitted against the burst peaks at the rectifier's input, as the linearity bench fits them
(``etavel.fit.nonlinearity``). The run takes about 4 CPU-minutes. The model bench's block runs take IBR and IBB
from etv_bias, as the channel does (run of 2026-12-20).

Result (model, tt)
~~~~~~~~~~~~~~~~~~

=============================== ===============
conversion gain (best-fit line)  1.0673 V/V
input-referred intercept         36.10 mV
nonlinearity, share of FS        2.59 % (worst at 40 mV)
held output at 400 mV (FS)       388.7 mV
=============================== ===============

Over 100 points the line weighs the rectifier's knee near 40 mV and the gain stage's compression near 400 mV
otherwise than over the nonlinearity row's eight points, so its gain, intercept and nonlinearity differ from an
eight-point fit of the same curve. At the row's own eight amplitudes (40 to 400 mV) the model and the transistors
compare as follows:

=============================== ============== ================
figure, tt                       model          transistors
=============================== ============== ================
conversion gain                  1.0564 V/V     1.0642 V/V
intercept                        33.45 mV       33.29 mV
nonlinearity                     1.88 %         1.78 %
held output at 400 mV            388.7 mV       391.4 mV
=============================== ============== ================

Model: ``python3 -c "from etavel import rnm; print(rnm.transfer('build/model_transfer8', count=8))"``.
Transistors: the linearity bench, ``signoff sim signoff/etavel.toml linearity --corner tt --samples 0``, extracted
core (gain, intercept_mv, nl_pct).

The model against the transistors at each corner (row model_gain)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench inside the whole sign-off run (``.ci/run`` in a fresh clone with an empty HOME, 2026-12-20, commit
e149327; the same bench as ``signoff sim signoff/etavel.toml model --corner C --samples 0``: block runs, the model and
the channel on the extracted core, all at corner C): two frames with echoes of 100 and 400 mV, no background, gate at
750 ns, code 16; the gain is the slope between them, the intercept where that line crosses zero. Then two short frames
with a background (one background gate, one echo gate): equal 300 mV bursts, and a 300 mV echo over a 200 mV
background (row model_subtraction: within 0.5 mV on the first, 3 % on the second; 1 is at a bound).

========= ============ ============ ============= ================ ================ ==========
corner    gain_model   gain_tran    gain_err_pct  intercept model  intercept trans  CPU
========= ============ ============ ============= ================ ================ ==========
tt        1.0771       1.0773       0.02 %        38.51 mV         38.32 mV         331 s
ss_cold   0.8474       0.8436       0.45 %        34.37 mV         34.05 mV         306 s
ff_hot    1.3681       1.3733       0.38 %        43.37 mV         43.35 mV         302 s
========= ============ ============ ============= ================ ================ ==========

========= ============================ ============================== =================
corner    300 over 300 mV, model; tran  300 over 200 mV, model; tran   model_subtraction
========= ============================ ============================== =================
tt        0.52; 0.40 mV                36.99; 36.91 mV                0.24
ss_cold   0.55; 0.59 mV                29.20; 29.22 mV                0.09
ff_hot    0.50; 0.23 mV                46.99; 46.86 mV                0.56
========= ============================ ============================== =================

The model's constants from the bench's block runs (finding L19): VOH = VDD (1.80 / 1.62 / 1.98 V), VOL 0.341 / 0.359 /
0.334 V, KCMFB 0.221 / 0.220 / 0.209, the comparator's common-mode window 0.2 to 1.1 / 0.7 / 1.2 V (tt / ss_cold /
ff_hot).

(Limit: 3 % at every corner. CPU: the bench's own count of its ngspice and Icarus processes, eight runs sharing the
machine.)

With the planted fault rect_degeneration_digits applied to a copy of the tree (one half of the rectifier's split
degeneration resistor, RSA, typed l=5.5 for l=4.5), the same bench at tt on the final rectifier reads GR 0.982 (1.011
without it), gain_model 0.985 and gain_tran 0.980 (1.077 and 1.077 without it): both fall by about 9 %, and
gain_err_pct is 0.42 % (0.02 % without it), so model_gain cannot catch the slip; the row rect_gain on blk_rect does
(0.510 to 0.519 against at least 0.545 at the three corners, signoff's fault run inside ``make check``, 2026-12-20,
commit e149327). The first record of this fault, on the rectifier before the mends of the crossed corners (RS typed
12.10 um for 10.12 um), read GR 0.898 (1.016 without it) and gain_err_pct 0.73 %.

Trim search over 200 seeded offsets (model)
-------------------------------------------

A record too long for CI: the trim logic (``rtl/etv_trim_ctrl.sv``) and the real-number channel model
(``model/etv_chan.sv``, with the step set to the plan's 1.0 mV at V(VOP) - V(VON) and the test mode's quarter step,
QTM = 0.25) in Icarus, one test run a row, 200 rows in batches of 20. Each row's offset with the arrays balanced is
drawn from N(0, 2.0 mV) at the output and its comparator offset from N(0, 1.8 mV) (the plan's budgets), seed
20261219 (Python's ``random.Random``). Two noise terms that no transient shows are drawn besides, seed 20261220:

- the test frame's frozen noise, one draw a row added to the test frame's held output, N(0, 0.30 mV): the plan's
  figure (architecture, Budgets, residual after trim). The noise bench's terms at rest at tt that a sample at the
  frame's end carries (input resistors 122 uV, rectifier at rest 181 uV, reset kT/C 38 uV, trim switches 15 uV;
  schematic, noise bench at tt on the tree before the rectifier's noise mend) sum to 0.22 mV; the record keeps the
  larger;
- the comparator's noise, one draw a decision, N(0, 0.26 mV): the hold's noise at the output (215 uV, noise bench,
  tt) and an estimate of 0.15 mV for the StrongARM's own input-referred noise, by hand (no .noise of etv_cmp was
  run), summed in power.

The best code is the code whose normal-mode held output lies nearest zero by the model's own linear law; the
residual is the normal-mode held output at the kept code (the channel's TM dropped after the result, so the quarter
step is gone), V(VOP) - V(VON), in mV.

Command: ``make model-search`` (``python3 benches/logic.py --search 200``), 4 min 49 s of CPU on this machine
(2026-12-20).

===========================================================  ======================  =======================
Figure                                                       Model, 200 rows (now)   Before the quarter step
===========================================================  ======================  =======================
searches within one code of the best code                    200 of 200 (100 %)      200 of 200 (100 %)
kept code equal to the best code                             153 (76.5 %)            133 (and 31 ties)
kept code one below the best code                            24 (12.0 %)             36
kept code one above the best code                            23 (11.5 %)             0
rows flagged (a search ended at 0 or 31)                     0                       0
failed checks of the bench (each run checks the rules)       0                       0
output bits unknown after reset                              0                       0
residual after trim: mean                                    +0.005 mV               -0.235 mV
residual after trim: sigma                                   0.476 mV                0.328 mV
residual after trim: least, greatest                         -1.259 mV, +1.248 mV    -0.921 mV, +0.429 mV
worst abs(residual)                                          1.259 mV
===========================================================  ======================  =======================

The earlier record drew no noise. The rule alone (``etavel.logic.expect`` on the same rows, not the model) gives a
mean of -0.021 mV, sigma 0.311 mV and worst 0.715 mV with the quarter step and no noise, and -0.226 mV, 0.516 mV and
1.794 mV with noise and no shift: the quarter step removes the lean and a third of the worst row, and the noise
terms spread the residual by about 0.3 mV rms. This record comes from the model alone: the comparator is ideal but
for its offset and its drawn noise, the trim step is exactly 1.0 mV and linear; the transistor channel's own search
is the trim bench's rows (trim_search, trim_search_process).

The crossed corners
-------------------

A record of one run outside CI: each block's shortest bench once at the crossings of the specification's ranges that
the three locked corners do not cover. The locked corners stay as they are: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

How it was made
~~~~~~~~~~~~~~~

``make layout`` (the drawn core's GDS), then ``make -j2 crossed``: for each crossing C and bench B,
``signoff sim benches/crossed.toml B --corner C --samples 0 --out build/signoff/crossed/C/B``, and the bias bench once
more with ``--at vdd=1.8 --at temp=27`` (blk_bias_ref: the same process and passives at the trim code's own
condition). ``benches/crossed.toml`` is of kind models and is no sign-off configuration: it has the crossings as its
corners, the channel's blocks as signoff/etavel.toml lists them (the gate block, Cf and the trim arrays from their
extracted layouts, capacitance only; the other blocks from their schematics), the benches below, and copies of the
project's rows on them with the same figures and limits. signoff prints "met on the schematic" where a bench holds any
block without a layout (the kit buffers count); wherever a bench holds a drawn block, it is the extracted one. 130
runs, nominal (no mismatch), 2026-12-20.

The locked corners' column comes from the last whole sign-off run (blk_rect, blk_trim, stability, loops, startup), from
``signoff sim signoff/etavel.toml B --corner tt,ss_cold,ff_hot --samples 0`` for blk_bias, blk_ota, blk_buf and
blk_cmp, and from the drawn blocks' own sign-off runs (blk_gate, blk_cf, blk_trimcap, as the README gives them).

The crossings
~~~~~~~~~~~~~

============= ======= ======= ======= ================ =====================================================
Crossing      Process VDD (V) T (C)   Resistors, caps  Why
============= ======= ======= ======= ================ =====================================================
ss_hot_lv     ss      1.62    85      high, high       slow and hot at low supply: least gm, most PTAT bias
ss_cold_hv    ss      1.98    -20     high, high       slow and cold at high supply: VOCM at its highest
ff_hot_lv     ff      1.62    85      low, low         fast and hot at low supply: largest bias current, least room
ff_cold_hv    ff      1.98    -20     low, low         fast and cold at high supply: widest bandwidths
ss_cold_plo   ss      1.62    -20     low, low         passives against transistors: ss_cold with low R and C
ff_hot_phi    ff      1.98    85      high, high       passives against transistors: ff_hot with high R and C
sf_cold       sf      1.8     -20     typical          skewed, cold
fs_cold       fs      1.8     -20     typical          skewed, cold
sf_cold_lv    sf      1.62    -20     typical          skewed, cold, low supply
fs_cold_lv    fs      1.62    -20     typical          skewed, cold, low supply
============= ======= ======= ======= ================ =====================================================

In the kit's models ``sf`` is the fast nfet with the slow pfet (pfet threshold 37 mV higher in magnitude and mobility
10 % lower, slower than the ss corner's pfet) and ``fs`` the slow nfet (threshold 27 mV higher, mobility 5 % lower)
with the fast pfet. The two low-supply skewed crossings were added after sf_cold showed the integrator's trouble
below. Not run: the skewed corners hot, where thresholds are lower and the ss and ff hot crossings bound the
currents. The start-up bench runs at every crossing (about 74 s each, the whole channel's 30 us included), since
start-up is where a self-biased block fails first.

Benches: blk_bias, blk_rect, blk_gate, blk_ota, blk_cf, blk_trim, blk_trimcap, blk_buf, blk_cmp, stability, loops and
startup (which simulates the bias alone for the start-up row and the whole channel for 30 us for the warm-up row).

Figures
~~~~~~~

Bold: a row of the project missed, or a target of the plan (Blocks and ports; Budgets; Headroom) missed. The limit in
brackets is the row's; "plan" marks a target of the plan that is no row. blk_bias's drift is VTH - VTL at the
crossing against blk_bias_ref.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 8 8 8 8 8 12

   * - Figure (limit)
     - ss_hot_lv
     - ss_cold_hv
     - ff_hot_lv
     - ff_cold_hv
     - ss_cold_plo
     - ff_hot_phi
     - sf_cold
     - fs_cold
     - sf_cold_lv
     - fs_cold_lv
     - tt / ss_cold / ff_hot
   * - blk_bias: IBR line (uA)
     - 10.70
     - 8.55
     - 14.57
     - 11.67
     - 11.37
     - 10.88
     - 9.60
     - 9.65
     - 9.39
     - 9.44
     - 10.93 / 8.20 / 15.03
   * - blk_bias: VTH - VTL (mV)
     - 227.5
     - 231.3
     - 226.1
     - 228.2
     - 231.2
     - 221.7
     - 219.8
     - 235.9
     - 217.9
     - 231.2
     - 227.4 / 227.4 / 229.6
   * - blk_bias: VTH - VTL against 1.8 V, 27 C on the same process and passives (%; plan 5)
     - -0.70
     - +0.99
     - -0.27
     - +0.67
     - -1.97
     - +0.80
     - +0.19
     - +0.18
     - -0.65
     - -1.81
     - +0.00 / - / -
   * - blk_bias: VDD - VOCM (V; plan about 0.5)
     - 0.563
     - 0.450
     - 0.581
     - 0.464
     - 0.430
     - 0.596
     - 0.440
     - 0.440
     - 0.424
     - 0.424
     - 0.503 / 0.418 / 0.612
   * - blk_bias: supply current (uA)
     - 81.5
     - 67.8
     - 110.5
     - 91.8
     - 88.6
     - 83.5
     - 75.1
     - 76.1
     - 73.0
     - 73.9
     - 84.6 / 64.2 / 114.9
   * - blk_rect: pair VDS - VDSAT at 400 mV (V; row >= 0)
     - **-0.011**
     - 0.204
     - 0.068
     - 0.294
     - 0.165
     - 0.097
     - 0.151
     - 0.146
     - 0.068
     - 0.060
     - 0.128 / 0.032 / 0.255
   * - blk_rect: follower drain above RECT (V; row >= 0.1)
     - 0.610
     - 0.696
     - 0.430
     - 0.490
     - 0.636
     - 0.436
     - 0.533
     - 0.685
     - 0.546
     - 0.692
     - 0.557 / 0.701 / 0.378
   * - blk_rect: REP at rest (V)
     - 0.309
     - 0.461
     - 0.358
     - 0.510
     - 0.305
     - 0.515
     - 0.409
     - 0.364
     - 0.314
     - 0.268
     - 0.406 / 0.270 / 0.555
   * - blk_rect: gain g at 14 MHz (plan 2.2 to 2.5)
     - 2.226
     - 2.427
     - **2.184**
     - 2.385
     - 2.267
     - 2.343
     - 2.368
     - 2.364
     - 2.316
     - 2.313
     - 2.321 / 2.332 / 2.287
   * - blk_rect: Zout change 0..20 uA (Ohm; plan R/500 = 42)
     - 30.1
     - 33.9
     - 32.4
     - 36.8
     - **44.5**
     - 26.4
     - 28.2
     - **49.0**
     - 29.8
     - **49.9**
     - 30.4 / 35.6 / 31.6
   * - blk_rect: RECT - REP noise, highest 1..30 MHz (nV/rtHz; plan 60 at ff_hot)
     - 49.2
     - 43.7
     - 43.9
     - 40.1
     - 37.0
     - 54.5
     - 40.2
     - 40.0
     - 39.3
     - 38.8
     - 43.7 / 41.3 / 46.3
   * - blk_rect: nonlinearity of RECT - REP (%)
     - 1.88
     - 1.18
     - 2.08
     - 1.22
     - 1.01
     - 2.07
     - 1.15
     - 1.09
     - 1.02
     - 0.96
     - 1.52 / 0.96 / 2.17
   * - blk_gate: commutator Ron, worst (Ohm; row <= 210)
     - 126.4
     - 97.9
     - 100.5
     - 51.5
     - 103.2
     - 95.5
     - 119.6
     - 177.3
     - 75.6
     - 93.2
     - 155 / 103 / 96
   * - blk_gate: switch Ron change 0.3..0.9 V (Ohm; row <= 42)
     - 40.3
     - 16.1
     - 26.5
     - 11.6
     - 38.2
     - 12.5
     - 16.8
     - 21.4
     - 24.1
     - 32.2
     - 20 / 33 / 14
   * - blk_gate: RECT to SUMP total (kOhm)
     - 24.76
     - 23.31
     - 18.88
     - 17.75
     - 17.66
     - 24.96
     - 20.67
     - 20.71
     - 20.72
     - 20.76
     - - / - / -
   * - blk_ota: DC gain (dB; plan 70)
     - 70.57
     - 75.58
     - **69.85**
     - 74.73
     - 73.95
     - 71.64
     - 75.02
     - 74.81
     - 74.61
     - 74.35
     - 73.16 / 74.87 / 70.79
   * - blk_ota: GBW (MHz)
     - 52.8
     - 88.5
     - 51.3
     - 78.4
     - 62.8
     - 67.2
     - 82.6
     - 75.8
     - 77.1
     - 70.0
     - 64.0 / 77.7 / 54.6
   * - blk_ota: error 100 ns after the gate (mV)
     - 0.0069
     - 0.0065
     - 0.0022
     - 0.0001
     - 0.0120
     - 0.0024
     - **101.2160**
     - 0.0016
     - **75.8825**
     - 0.0004
     - 0.0011 / 0.0024 / 0.0023
   * - blk_ota: output common mode less VOCM in hold (mV)
     - -3.3
     - -7.1
     - -7.5
     - -11.9
     - -0.4
     - -13.1
     - **433.6**
     - -6.4
     - **452.6**
     - -2.8
     - -8.1 / 0.3 / -13.5
   * - blk_ota: current (uA)
     - 180.4
     - 187.1
     - 185.2
     - 194.1
     - 172.2
     - 195.2
     - 17.3
     - 182.3
     - 16.6
     - 175.9
     - 187.3 / 173.8 / 195.1
   * - blk_cf: Cf mismatch (%; row <= 0.5)
     - 0.0026
     - 0.0026
     - 0.0033
     - 0.0033
     - 0.0033
     - 0.0026
     - 0.0029
     - 0.0029
     - 0.0029
     - 0.0029
     - 0.003 / 0.003 / 0.003
   * - blk_trim: DNL 15 to 16 (LSB; row +/-0.5)
     - 0.0101
     - 0.0101
     - 0.0146
     - 0.0146
     - 0.0146
     - 0.0101
     - 0.0121
     - 0.0121
     - 0.0121
     - 0.0121
     - 0.0121 / 0.0101 / 0.0146
   * - blk_trim: step into ideal 4 pF integrators (mV)
     - 1.295
     - 1.295
     - 0.898
     - 0.898
     - 0.898
     - 1.295
     - 1.082
     - 1.082
     - 1.082
     - 1.082
     - 1.082 / 1.295 / 0.898
   * - blk_trimcap: bit-weight error (%; row <= 1)
     - 0.114
     - 0.114
     - 0.164
     - 0.164
     - 0.164
     - 0.114
     - 0.136
     - 0.136
     - 0.136
     - 0.136
     - 0.14 / 0.11 / 0.16
   * - blk_trimcap: cross term (fF; row <= 0.05)
     - 0.0070
     - 0.0070
     - 0.0070
     - 0.0070
     - 0.0070
     - 0.0070
     - 0.0070
     - 0.0070
     - 0.0070
     - 0.0070
     - 0.007 / 0.007 / 0.007
   * - blk_buf: VOP high / low (V)
     - 0.609 / 0.196
     - 0.871 / 0.448
     - 0.636 / 0.221
     - 0.897 / 0.474
     - 0.564 / 0.151
     - 0.943 / 0.520
     - 0.753 / 0.333
     - 0.706 / 0.288
     - 0.600 / 0.185
     - 0.553 / 0.141
     - 0.751 / 0.332; 0.564 / 0.151; 0.943 / 0.520
   * - blk_buf: large-signal gain
     - 0.828
     - 0.846
     - 0.830
     - 0.847
     - 0.826
     - 0.847
     - 0.839
     - 0.836
     - 0.829
     - 0.824
     - 0.838 / 0.826 / 0.847
   * - blk_buf: tau rise / fall (ns; plan 5)
     - 3.11 / 3.16
     - 2.44 / 2.60
     - 3.02 / 3.12
     - 2.39 / 2.56
     - 2.57 / 2.60
     - 2.93 / 3.11
     - 2.42 / 2.57
     - 2.48 / 2.62
     - 2.48 / 2.57
     - 2.58 / 2.60
     - 2.68 / 2.84; 2.57 / 2.60; 2.93 / 3.11
   * - blk_buf: large step to 0.5 mV, falling (ns)
     - 40.2
     - 35.4
     - 39.3
     - 34.9
     - 37.1
     - 38.3
     - 35.2
     - 35.9
     - 36.0
     - 37.4
     - 36.9 / 37.1 / 38.3
   * - blk_cmp: six copies decide +/-0.5 mV (0.3 V, 0.6 V, VDD - 1 V; SWAP both ways)
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes / yes / yes
   * - blk_cmp: copy at 1.1 V decides
     - no
     - yes
     - no
     - yes
     - no
     - yes
     - no
     - no
     - no
     - no
     - yes / no / yes
   * - blk_cmp: decision time, rising (ps)
     - 1730
     - 963
     - 1192
     - 705
     - 4191
     - 682
     - 1541
     - 1056
     - 5443
     - 1997
     - 1085 / 4191 / 682
   * - stability: differential PM (deg; row >= 60)
     - 79.8
     - 64.1
     - 70.0
     - 68.5
     - 65.3
     - 79.0
     - 69.6
     - 71.4
     - 70.4
     - 69.8
     - 75.5 / 68.0 / 71.2
   * - stability: common-mode PM (deg; row >= 45)
     - 64.2
     - 56.7
     - 65.2
     - 58.0
     - 63.5
     - 60.2
     - 50.6
     - 59.5
     - **43.9**
     - 67.9
     - 60.4 / 61.5 / 63.3
   * - stability: OTA DC gain (dB; plan 70)
     - 71.43
     - 76.02
     - 71.96
     - 76.01
     - 75.41
     - 72.50
     - 75.67
     - 75.37
     - 75.28
     - 74.87
     - 73.96 / 75.25 / 73.15
   * - stability: tail VSD at the bench's REP (V)
     - 0.405
     - 0.250
     - 0.436
     - 0.279
     - 0.190
     - 0.496
     - 0.185
     - 0.283
     - 0.156
     - 0.254
     - 0.332 / 0.190 / 0.496
   * - loops: least PM estimate (deg; row >= 45)
     - 59.3
     - 65.9
     - 64.8
     - 61.5
     - 61.8
     - 59.2
     - 64.7
     - 65.0
     - 65.6
     - 73.3
     - 59.7 / 67.6 / 62.3
   * - startup: bias start-up (us; row <= 5)
     - 1.35
     - 1.18
     - 1.17
     - 1.06
     - 1.48
     - 1.01
     - 1.27
     - 1.23
     - 1.48
     - 1.44
     - 1.18 / 1.57 / 0.98
   * - startup: output CM within 1 mV (us; row <= 15)
     - 9.6
     - 9.6
     - 10.2
     - 10.2
     - 11.6
     - 9.0
     - 10.7
     - 9.9
     - 11.6
     - 10.2
     - 9.9 / 10.7 / 9.9

Rows
~~~~

Every copied row was met at every crossing but two:

- **rect_pair_headroom** (at least 0 V) missed at ss_hot_lv: -0.011 V (blk_rect with an ideal 10 uA IBR, as it then
  was); with IBR from etv_bias, as blk_rect now takes it, at ss_hot_lv (-0.034 V) and ff_hot_lv (-0.067 V) (Notes on
  the benches, below).
- **cm_stability** (at least 45 degrees) missed at sf_cold_lv: 43.9 degrees (stability).

Met everywhere: stability (64.1 degrees worst, ss_cold_hv), rect_follower_headroom (0.430 V, ff_hot_lv),
loops_stability (59.2 degrees, ff_hot_phi), startup (1.48 us, ss_cold_plo and sf_cold_lv), warmup (11.6 us, same),
trim_dac_dnl (0.015 LSB), commutator_ron (177 Ohm, fs_cold), switch_ron_spread (40.3 Ohm, ss_hot_lv: 1.7 Ohm under
its limit), cf_match (0.003 %), trim_weight_err (0.16 %), trim_cross (0.007 fF).

Targets of the plan missed, no row: the OTA's DC gain by blk_ota at ff_hot_lv (69.85 dB against 70), the rectifier's
gain at ff_hot_lv (2.184 against 2.2 to 2.5) and the rectifier's output-impedance change (44.5 to 49.9 Ohm against
R/500 = 42 at ss_cold_plo, fs_cold and fs_cold_lv). blk_ota stopped working at sf_cold and sf_cold_lv (a latched
common mode, below).

What failed, the cause, the mend
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After this record both items were mended (design notes, items 45 and 46). Item 1: the pair's sources now rest on a
VDD-tracking replica level (RTP from VDD, no PTAT share) and the tails are twice as wide; with IBR from etv_bias the
pair keeps at least +0.050 V and the tails +0.071 V at every crossing and locked corner (both lowest at ff_hot_lv),
and the channel's nonlinearity is 2.45 % at ff_hot_lv and 2.30 % at ss_hot_lv. Item 2: the OTA's pair is 240 um,
its chopper 4 um and its Miller capacitors 0.65 pF; at sf_cold_lv the common-mode margin is 56.4 degrees at the
stability bench's REP and 51.6 degrees at the channel's highest summing-node level (41.2 at 0.45 V). The figures of
the table above are those of the first run, before both mends; the block benches rerun after them are in the section
that follows. Items 3 to 6 are plan targets that are no rows.

Diagnosis runs on modified copies of a bench or of a cell are not kept in the project; each is described where it is
used, and all use the same kit, corners and extracted core as the record.

1. **The rectifier's input pair leaves saturation at a 400 mV burst at hot, low supply** (rect_pair_headroom,
   ss_hot_lv: -0.011 V; blk_rect, schematic rectifier). At the burst's peak the rising gate lifts the pair's source
   while its drain falls to the gain stage's lowest output, 0.555 V (0.6 VDD less the swing). Cause: the pair's
   sources rest at the replica's VGS plus 2.5 uA through RTR (100 kOhm of res_high_po), so their level follows the
   bias current, which is PTAT: 0.333 V at ss_hot_lv against 0.309 V at ss_cold, with VDSAT larger when hot, while the
   drain's low point follows VDD alone. The bench feeds IBR from an ideal 10 uA; with IBR from etv_bias, as in the
   channel (a copy of blk_rect whose IBR comes from etv_bias), the line is 8.2 uA at ss_cold and 15.0 uA at ff_hot
   and the margin is worse at the hot corners: -0.034 V at ss_hot_lv, -0.067 V at ff_hot_lv (+0.068 V in the bench),
   +0.054 V at ff_hot (0.255 V in the bench) and +0.108 V at ss_cold (0.032 V in the bench).
   What it reaches: the channel's nonlinearity at the two hot low-supply crossings is 1.95 % (ff_hot_lv) and 2.12 %
   (ss_hot_lv) of full scale against 3 % (``signoff sim benches/crossed.toml linearity --corner C --samples 0 --out
   build/signoff/crossed/C/linearity``, extracted core; ff_hot at the locked corner: 2.60 %), so no row of the
   specification is missed; the project's row is.
   Proposed mend: RTR (xrtr in etv_rect) from 101.8 um to 72 um at 0.35 um, which lowers the pair's sources by about
   30 % (0.24 V at tt with the bias's current). Checked on a copy of the cells with the bias's own IBR: the pair keeps
   +0.005 V (ff_hot_lv, the worst) to +0.19 V, the tails' falling-side VDS - VDSAT keeps +0.029 V (ss_cold_plo, the
   worst) to +0.10 V, at ss_hot_lv, ff_hot_lv, ss_cold, ss_cold_plo, tt, ff_hot, fs_cold_lv and sf_cold_lv; blk_rect
   as it stands then reads 0.070 V at ss_hot_lv and 0.114 V at ss_cold. Cost: the tails' margin at the cold corners
   falls from about 0.10 V to 0.03 V; RECT - REP's nonlinearity rises at the hot low-supply crossings (ff_hot_lv 1.66
   to 2.30 %, ss_hot_lv 1.80 to 2.04 %; elsewhere within 0.05 %), and the channel's nonlinearity (linearity bench on
   the copy, extracted core) goes from 1.95 to 2.42 % at ff_hot_lv and from 2.60 to 2.64 % at ff_hot, still under 3 %.
   The window between the two edges is only about 0.1 V at ff_hot_lv and ss_cold_plo, since one edge follows the PTAT
   bias and the other VDD; wider tails (xmta/xmtb 40.6 um to about 80 um, lower VDSAT) would widen it; not run.

2. **The integrator's common-mode loop at the slow pfet and low supply** (cm_stability, sf_cold_lv: 43.9 degrees;
   blk_ota latched at sf_cold and sf_cold_lv: 17 uA of current, outputs 0.43 V above VOCM, 101 mV of error 100 ns
   after the gate). In this kit's sf corner the pfet is slower than at ss, so the input pair needs 1.064 V of VSG at
   -20 C against 1.030 V at ss_cold, and the tail keeps only 0.156 V at the stability bench's REP of 0.40 V. Near
   triode the tail's output resistance falls and the positive common-mode path (output CM through Cf to the summing
   nodes, tail, first stage, second stage; Design notes, item 8) overtakes the SC CMFB. The stability bench at
   sf_cold_lv with REP swept (``signoff sim benches/crossed.toml stability --corner sf_cold_lv --at
   rep=0.325,0.375,0.425,0.45``): common-mode margin 57.6, 51.8, 25.0 and -7.9 degrees. blk_ota's own stimulus takes
   the summing nodes higher than the channel does at sf: its REP follows the supply alone (0.55 V at 1.8 V, where
   blk_rect's REP at sf_cold is 0.41 V) and its 0.3 V gate adds 0.11 V of common mode; the output then runs away to the
   rail from the gate on. The channel itself holds at both sf crossings: the function row is met (159.1 mV at
   sf_cold_lv, 167.3 mV at sf_cold; ``signoff sim benches/crossed.toml function --corner C --samples 0 --out
   build/signoff/crossed/C/function``, extracted core), and a frame with 400 mV bursts in all six gates (a copy of the
   function bench that saves the summing nodes) holds 0.07 mV for equal bursts and 395 mV for three echoes alone at
   sf_cold_lv, with the summing nodes' common mode from 0.323 V at rest up to 0.425 V at the frame's end. There the
   common-mode margin is about 25 degrees and 25 mV of input common mode is left before the loop fails.
   Proposed mend, in etv_ota: the input pair xmp1/xmp2 from 120 um to 240 um (L 0.5; about 34 mV less VSG in weak
   inversion), the input chopper xc1..xc4 from 2 um to 4 um (keeps its Ron against the doubled gate capacitance) and
   the Miller capacitors xcc1/xcc2 from 16.5 um to 18 um square (0.55 to 0.65 pF, to restore the differential
   margin). Checked on copies of the cells and benches: common-mode margin at sf_cold_lv 56.4 degrees at the bench's
   REP (was 43.9) and 51.6 degrees at the channel's 0.425 V (was 25.0); differential margin 70.4 to 77.1 degrees at
   sf_cold_lv, sf_cold, ss_cold, tt, ff_hot, ff_hot_lv and fs_cold_lv (was 68.0 to 75.5); DC gain unchanged (72.1 to
   75.5 dB); blk_ota no longer latches (0.0014 mV at sf_cold, 0.0057 mV at sf_cold_lv 100 ns after the gate; 0.019 mV
   at ss_cold). Cost: GBW 8 to 10 % lower (71 MHz at ss_cold against the plan's 40), twice the pair's gate area (120
   um2 a device; the offset sigma falls from 1.17 to about 0.83 mV), about 0.3 pF more on each summing node, twice the
   chopper switches' charge (symmetric), Cc area up 19 %. Not run with the mend: residual, settling, droop, noise and
   linearity; they must be rerun before it lands. A plain wider tail (xmt 480 um with xmb3 120 um, same current)
   made the common-mode margin worse (38.6 degrees at sf_cold_lv) and is not proposed.

3. **The OTA's DC gain by blk_ota at ff_hot_lv**: 69.85 dB against the plan's 70 dB (ff_hot 70.79 dB). The stability
   bench's figure, the one the plan's finding R3 names and the README gives, is 71.96 dB there. blk_ota reads about
   2 dB lower than stability at every corner (its operating point has SGN low and the 1 GOhm seeds; stability has SGN
   high and DC-only inductors). At 69.85 dB the budget's finite-gain term is 0.10 mV as at 70 dB. No mend proposed;
   which bench the plan's 70 dB means is to be settled.

4. **The rectifier's gain at ff_hot_lv**: 2.184 against the plan's 2.2 to 2.5, from the lower gm at 85 C and the pair
   near triode at the peak (item 1). Full scale moves with it; the channel's nonlinearity there is 1.95 %. With the
   mend of item 1 the copy reads 2.201 (blk_rect) and 2.212 (IBR from etv_bias).

5. **The rectifier's output-impedance change over 0 to 20 uA**: 44.5 Ohm (ss_cold_plo), 49.0 (fs_cold) and 49.9 Ohm
   (fs_cold_lv) against the plan's R/500 = 42 Ohm [R9]. With IBR from etv_bias it is larger at the cold corners: 159
   Ohm at ss_cold (locked), 72 Ohm at fs_cold_lv, 40 Ohm at sf_cold_lv and 8 to 23 Ohm elsewhere. Cause: the
   follower's PMOS source (xmpx, 45 uA at 10 uA of IBR) scales with IBR, which is 8.2 uA at ss_cold, and 19 uA into Ra
   leaves the shunt device little current (191 Ohm at 19 uA). The nonlinearity row holds (1.08 % at ss_cold).
   Proposed mend, not run: xmpx from 39 um to about 47 um (54 uA at 10 uA of IBR, 9 uA more at tt; the budget for
   the rectifier is 150 uA against 127 uA used).

6. **The comparator's highest test level at ff_hot_lv**: blk_cmp's copy at VDD - 1.0 V (0.62 V at 1.62 V) sits below
   the buffer's highest output there (0.636 V, blk_buf), against the bench's own comment. A copy of the bench with
   that input at VDD - 0.95 V (0.67 V) decided +/-0.5 mV at ff_hot_lv. The copy at 1.1 V decides only at 1.98 V
   (Design notes, item 15); the buffer's highest output at any crossing is 0.943 V (ff_hot_phi). All six copies at
   0.3 V, 0.6 V and VDD - 1.0 V decided at every crossing; the slowest decision is 5.4 ns (sf_cold_lv), inside the
   20 ns half period of the residual bench's comparator runs.

Other figures against the plan: the trim step VTH - VTL stays within 2.0 % of its 1.8 V, 27 C value on the same
process and passives at every crossing (plan: 5 %); VDD - VOCM 0.42 to 0.60 V; the bias starts in 1.01 to 1.48 us;
the buffer's tau 2.4 to 3.2 ns (plan 5 ns); the rectifier's noise 54.5 nV/rtHz at most (ff_hot_phi; plan 60 at
ff_hot). The rectifier's bandwidth (67 to 97 MHz) stays under the plan's 100 MHz as at the locked corners (Design
notes, item 7). With 400 mV applied in test mode RECT - REP moves by 37.9 mV at ss_cold_plo and 47.9 mV at sf_cold_lv
(7.3 mV at ss_cold; Design notes, item 6); test frames apply no burst.

The block benches rerun after the mends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the mends of items 1 and 2 (design notes, items 45 and 46), the benches that they touch were run again at the
ten crossings: ``make -j4`` of ``build/signoff/crossed/C/B.log`` for B in blk_rect, stability, loops and blk_ota,
2026-12-20, 40 runs, every row met (blk_rect with IBR from etv_bias). Figures (V, degrees):

============= ============== ============== ================ ========== ============= ==========
Crossing      pair headroom  tail headroom  follower room    stability  cm_stability  loops
============= ============== ============== ================ ========== ============= ==========
ss_hot_lv     0.063          0.076          0.616            80.0       66.3          59.3
ss_cold_hv    0.226          0.154          0.647            65.7       59.6          65.9
ff_hot_lv     0.050          0.071          0.530            70.4       67.3          64.8
ff_cold_hv    0.213          0.152          0.546            70.6       60.8          61.7
ss_cold_plo   0.148          0.077          0.674            66.4       69.0          62.0
ff_hot_phi    0.133          0.152          0.458            78.4       62.2          59.3
sf_cold       0.162          0.121          0.522            71.8       57.3          64.7
fs_cold       0.180          0.113          0.670            74.1       62.1          65.0
sf_cold_lv    0.122          0.087          0.526            72.3       56.4          65.9
fs_cold_lv    0.137          0.078          0.668            71.8       70.6          73.4
============= ============== ============== ================ ========== ============= ==========

Limits: pair and tail headroom at least 0 V, the followers' room at least 0.1 V, stability at least 60 degrees,
cm_stability at least 45, loops at least 45. blk_ota no longer latches at sf_cold_lv: 0.0057 mV of error 100 ns after
its gate, DC gain 74.5 dB. The other benches of the record (blk_bias, blk_gate, blk_cf, blk_trim, blk_trimcap,
blk_buf, blk_cmp, startup) were not rerun; neither mend touches their blocks, but startup simulates the whole channel
and its figures above are from before the mends.

Notes on the benches
~~~~~~~~~~~~~~~~~~~~

- blk_rect fed IBR from an ideal 10 uA when this record was made. The channel's line is PTAT over res_high_po: 8.2 uA
  at ss_cold, 10.9 uA at tt, 15.0 uA at ff_hot, so the rows rect_pair_headroom and rect_follower_headroom were judged
  at a current the channel does not have at the extreme corners (item 1: 0.255 V in the bench against 0.054 V at
  ff_hot). blk_rect now takes IBR from etv_bias, as the loops bench does. Rerun after that change (``make -j2`` of the
  ten crossings' ``build/signoff/crossed/C/blk_rect.log``): the input pair's margin is -0.034 V at ss_hot_lv and
  -0.067 V at ff_hot_lv (missed), +0.055 to +0.27 V at the other eight crossings; at the locked corners (``signoff
  sim signoff/etavel.toml blk_rect --corner C``) +0.089 V (tt), +0.108 V (ss_cold) and +0.054 V (ff_hot), met.
- blk_ota and stability set REP = 0.4 + (VDD - 1.62) / 0.36 x 0.3 V, from the supply alone; the channel's REP
  (blk_rect) runs from 0.27 V (ss_cold) to 0.56 V (ff_hot) and is 0.41 V at sf_cold, where the formula gives 0.55 V.
- blk_cmp's comment says VDD - 1.0 V is above each corner's highest buffer output; at ff_hot_lv it is not (item 6).

CPU
~~~

One ngspice thread a run. The record's 130 runs took 3050 s (the sum of the runs' times; 265 to 340 s a crossing:
blk_trim 80 s, blk_cmp 73 s, startup 74 s, blk_gate 42 s, blk_rect 15 s, the rest under 10 s each). The channel runs
named above: linearity 292 and 285 s, function 67 and 66 s, the REP sweep 12 s. The diagnosis runs on copies took
about 1900 s more.
