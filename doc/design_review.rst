Design review
=============

The project's own table of the faults found in the plan before any design work, and of the cases of the second
reading of the plan, and of the review of the first channel. Each row gives the failing case as it was worked by hand, its severity, the fix that the plan
or the circuit took (or the reason for none), and the bench, row or test that covers it now. Every part named here
is built; none stands on signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Offset before trim: a 50 um2 pfet pair gives 1.17 mV sigma; the six gates multiply it by about 4.7 at ff and
       the reset's release adds 1.15 x Vos, so 3 sigma reaches 21 mV against a +/-15.5 mV trim range.
     - The OTA is chopped by SGN in step with the commutator (input pair gates and first-stage outputs swapped), so
       its offset cancels over three background and three echo gates; only the hold term stays.
     - residual bench prints the offset before trim (vos_mv) for every sample and corner; trim bench prints the
       offset before and after trim for each sample; rows residual, trim_search
   * - R2
     - serious
     - CPU: the plan's first caps needed about 186 CPU-minutes against 120.
     - Frames end 0.2 us after the hold starts (droop's 5 us aside); the residual bench takes six test frames, one
       comparator staircase and the search's rule, in one ngspice process.
     - .ci/run prints its CPU time
   * - R3
     - serious
     - Equal 300 mV bursts at ff_hot keep the output near -72 mV in every gate; a finite OTA gain leaks charge of one
       sign through R: 0.32 mV at 60 dB, 1.0 mV at 50 dB, unseen by the shorted-input trim.
     - OTA gain at least 70 dB at ff_hot over the swing; the term is in the residual budget.
     - stability bench prints the OTA's DC gain (a_db) at every corner; row residual
   * - R4
     - minor
     - The input resistors alone give 120 to 160 uV over six gates and the rectifier 170 to 230 uV, where the plan
       had 40 uV for all three.
     - Rectifier output noise at most 60 nV/rtHz at ff_hot; budget re-summed to about 320 uV.
     - noise bench prints each term (resistors, rectifier, kT/C, trim, hold) as an estimate
   * - R5
     - serious
     - Reset with OUTP shorted to OUTN leaves the OTA's differential offset amplified into the short; Cf keeps up to
       10 mV at release, 1.5x more at ss_cold than at 27 C, so the code found at 27 C is 3.5 mV off.
     - RST also shorts the OTA's first-stage outputs; the residue is the second stage's mismatch.
     - residual bench's offset before trim at every corner; row residual
   * - R6
     - serious
     - A bipolar trim range from one array needs a fixed half array on the other node, or steps of 2 mV.
     - Two identical 31-unit arrays of 10 fF: code on SUMP, complement on SUMN; 1.0 mV step, +/-15.5 mV.
     - residual bench prints the trim step (step_mv) and its drift at every corner; rows trim_step_tt, trim_step
   * - R7
     - serious
     - A 2 um2 comparator pair (5.9 mV sigma) pushes one search to code 0 and leaves the mean two codes off.
     - Comparator input devices of 20 um2 or more (1.8 mV sigma); the logic flags a search ending at 0 or 31.
     - residual bench prints the comparator's offset (vcmp_mv) and the flag; trim_search row; the logic bench
       checks the flag on seven rows whose offset lies at or beyond the range's ends (row logic_bench)
   * - R8
     - serious
     - A trim step from a plain self-biased reference moves x0.84 to x1.19 over temperature: a 10 mV correction found
       at 27 C is 1.9 mV off at ff_hot.
     - VTH - VTL is a resistor ratio of a PTAT plus CTAT reference, flat within 5% over supply and temperature.
     - residual bench prints the step's drift from 27 C/1.8 V (step_drift_pct); blk_bias bench prints VTH - VTL
   * - R9
     - serious
     - A plain flipped follower clips RECT about 0.2 V up while a 400 mV burst needs +0.44 V; about 15% nonlinearity.
     - Level-shifted flipped followers, drain node at least 0.1 V above RECT's peak; gain-stage common mode from a
       replica; ff_hot at 400 mV in the headroom table.
     - linearity row at every corner, including 400 mV at ff_hot; blk_rect bench
   * - R10
     - serious
     - Any capacitance imbalance between SUMP and SUMN turns the summing nodes' common-mode rise into a difference
       that the trim never sees: 0.2 to 0.3 mV per 10 fF.
     - Symmetric trim arrays; drawn capacitance of SUMP and SUMN equal within 10 fF.
     - residual row; the layout's own bench core_caps and project row sum_cap_match (2.1 fF on the extracted core)
   * - R11
     - serious
     - RECT's current passes a different commutator switch in echo and background gates; at 0.42/0.15 um their Ron
       mismatch gives several mV of residual.
     - Commutator switches W at least 4 um at L = 0.15 um, Ron at most R/100.
     - residual row, 10 samples at every corner; etv_gate's row commutator_ron on the extracted layout (at most
       R/100)
   * - R12
     - serious
     - With the gate at 870 ns the sixth gate ends at 6.206 us, after the plan's hold start of 6.1 us.
     - The hold starts 100 ns after the last gate closes; every hold figure counts from there.
     - function bench prints vout870_mv; droop and settling count from the hold start; settling runs both gate
       delays (K1)
   * - R13
     - minor
     - Full scale left out the body effect of the max pair and the buffer (about 0.8 each).
     - Full scale is defined after the buffer: about 0.40 V at tt.
     - function row at every corner; linearity bench prints fs_mv
   * - R14
     - minor
     - The fitted nonlinearity depends on the amplitude points.
     - Eight evenly spaced amplitudes, 40 to 400 mV, fixed.
     - linearity bench; tests/test_fit.py

Second reading of the plan
--------------------------

Cases found by reading the plan and the specification, each checked here by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The rectifier's gain stage is an NMOS pair at 0.9 V input common mode. If its output common mode follows a
       replica that rests RECT just above its tail's saturation, at ff_hot the outputs drop to about 0.85 V and at
       400 mV the pair's drain falls 0.69 V below its gate: the pair enters triode from about 280 mV and the gain
       compresses.
     - The inputs are AC-coupled through MIM caps and re-biased by a replica, so the pair's sources rest about
       0.3 V above VSS at every corner whatever the input common mode; the output common mode is 0.6 VDD (1.21 V at
       ff_hot). With IBR from etv_bias and the pair's sources on a VDD-tracking level (design notes, item 45) the pair
       keeps VDS - VDSAT = 0.137 / 0.136 / 0.141 V at 400 mV (tt / ss_cold / ff_hot) and the tails 0.113 / 0.084 /
       0.143 V.
       REP rests at 0.27 / 0.41 / 0.56 V (ss_cold / tt / ff_hot), inside the OTA's input range.
     - project row rect_pair_headroom (blk_rect bench, every corner); rect_follower_headroom; nonlinearity row
   * - S2
     - serious
     - Found while building: a test frame whose SGN changes between the last gate and the comparison reads the
       OTA's offset with the other sign than a normal frame does, so the code found in test mode is off by about
       twice the OTA's offset (1.3 to 5.1 mV seen).
     - SGN holds its last (echo) level from the sixth cycle through the hold and the comparison, in both frames.
     - residual row (the bench's test frames keep SGN high); the trim logic holds SGN high from the sixth cycle
       through every comparison, checked on every run of the logic bench (row logic_bench) and simulated with the
       transistors in the trim bench (row trim_search)

Third review: the first channel and the remaining plan
------------------------------------------------------

Cases K1 to K7 of the review of the first channel, numbered as the review numbers them. Figures are from the whole
sign-off run ``signoff run signoff/etavel.toml`` (inside ``.ci/run`` in a fresh clone, 2026-12-19, verdict SIGNOFF
OPEN) on the extracted core (gate block, Cf and trim
arrays drawn and extracted; the other blocks schematic) unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - serious
     - Each PH2 rising edge moved V(VOP) - V(VON) by about 5 mV at tt (8 to 16 mV over corners) for 10 to 15 ns,
       all through the hold; the ADC's multiplexer reaches each row at its own time and the gate delay is
       programmable, so no fixed distance from an edge exists. The droop bench's two 20 ns means fell between
       edges.
     - PH1/PH2 run through reset and the gates and rest (PH1 high, PH2 low) from the last gate's close through the
       hold and any comparison (PH2's last pulse ends 20 ns before the last gate opens); the pin table says so. On
       the extracted core at ff_hot the held difference moves 0.060 mV over 5 us in 5 ns means, at most 0.006 mV
       from one mean to the next, and the outputs' common mode 2.2 mV with the CMFB at rest. Settling with the gate
       at 750 and 870 ns: 0.021 and 0.020 mV (ss_cold).
     - rows droop (5 ns means over the whole hold), hold_kick (droop.kick_mv, the largest change between
       neighbouring 5 ns means, at most 0.1 mV), hold_cm_drift;
       settling prints both gate delays and is judged on the worse
   * - K2
     - serious
     - The trim step at the output was 0.85 / 0.92 / 0.78 mV (tt / ss_cold / ff_hot): the buffer's gain was left
       out and the MIM edge bias weighs more on 2.09 um units than on 15.6 um Cf units. Range about +/-13 mV.
     - VTH - VTL = 0.230 V from the bias string, set on the extracted core. Step 0.986 to 1.007 mV at tt, 1.043 to
       1.062 at ss_cold, 0.938 to 0.958 at ff_hot (10 samples each); range 29.1 to 32.9 mV.
     - project rows trim_step_tt (0.95 to 1.05 mV, tt) and trim_step (0.85 to 1.15 mV, every corner and sample)
       on residual.step_mv
   * - K3
     - minor
     - The transfer's line crosses zero near 38 mV of input: the max pair's n.UT.ln 2, which the best-fit line
       absorbs and a zero background does not cancel.
     - Inherent to a source-coupled max pair at this gain; recorded in the design notes (item 22). Intercept 33.3 / 28.9 /
       38.3 mV, input-referred (tt / ss_cold / ff_hot).
     - linearity bench prints intercept_mv (etavel.fit, with a known-answer test); the model reproduces it with a
       soft maximum (model bench: 38.2 / 33.0 / 44.1 mV against the transistors' 37.8 / 32.5 / 44.0 mV over its two
       frames); the datasheet states it (Transfer and intercept)
   * - K4
     - serious
     - CPU: the first channel took 106 CPU-minutes against 120, and the rest of the plan adds the extracted core,
       three analog configurations, the trim, model, logic and flow benches and three faults.
     - The residual bench takes the five bit weights from one test frame by stepping the code in its hold, and the
       corner's step from one more; the circuit's fault aims at the trim DAC's block bench and the layout's at LVS.
       the design notes keep the seconds of each bench from the last whole run.
     - .ci/run prints its CPU time (96 to 120 CPU-minutes, 15 to 21 minutes on 8 cores, with the model, logic,
       flow and trim benches and four faults, rehearsals of 2026-12-20); the logic's ten decisions and the trim bench's sweep each run in
       one hold; the design notes keep the seconds of each bench (bench cost)
   * - K5
     - serious
     - After power-up the SC CMFB has no DC path and the outputs sit at a rail for about 25 refreshes; every bench
       seeded VCTL through 1 GOhm, so none showed it.
     - A run from power-up with no seed and PH1/PH2 running: the outputs' common mode is within 1 mV after 9.9 /
       10.7 / 9.9 us (tt / ss_cold / ff_hot). Power-up rule: 15 us of PH1/PH2 clocks before the first frame, for a
       tester and for the trim logic.
     - project row warmup (startup.t_cm_us at most 15 us, every corner); the trim logic gives 1024 clocks
       (18.3 us) of PH1/PH2 before the test frame, and the logic bench fails a CMPCLK before 15 us; the trim bench
       starts from a supply ramp with no seed on the CMFB and keeps a code within one of the best in 5 of 5 samples
       (row trim_search)
   * - K6
     - serious
     - A slip in a block whose parameter the model reads moves the model and the transistors alike, so model_gain
       stays near zero and the planned model fault would be caught by nothing.
     - Project rows on the model's parameters from their block benches, bounds a little outside the corners'
       spread: rect_gain and rect_bandwidth (blk_rect), buf_gain (blk_buf), input_resistance (etv_gate's
       configuration) and feedback_cap (etv_cf's). The model's fault, RS of the rectifier typed 12.10 um for
       10.12 um, moves the model's GR from 1.016 to 0.898 and both gains by 11 % while gain_err_pct reads 0.73 %
       (model bench at tt on a patched copy, before the mend of item 45); rect_gain catches it at every corner (0.496 to 0.507 against 0.545,
       signoff's fault run).
     - [[fault]] rect_degeneration_digits (fails spec:rect_gain); the parameter rows
   * - K7
     - serious
     - Summing-node straps over the other array's 10 fF units would add 0.14 to 0.35 fF to them, unequally from
       bit to bit, inside the trim step's +/-1.8 % of design-centre room.
     - The arrays are interleaved by column pairs and each met4 strap runs over its own array's units only: the
       largest strap-to-other-array capacitance is 7 aF; each bit's weight is within 0.16 % of 2^k units, and the
       two arrays' weights are equal. abs(C(SUMP) - C(SUMN)) on the whole drawn core is 2.1 fF [R10].
     - etv_trim's rows trim_weight_err and trim_cross; core_caps prints each strap's capacitance to every
       bottom-plate net; project row sum_cap_match (at most 10 fF); the K2 rows on the extracted core
