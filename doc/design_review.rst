Design review
=============

The project's own table of the faults found in the plan before any design work, of the cases of the second reading of
the plan, of the review of the first channel, of the review of the signed-off channel, of the review of the plan
beyond the specification and of the rules of use found after sign-off. Each row gives the failing case as it was
worked by hand (U1's in simulation runs), its severity, the fix that the plan or the circuit took (or the reason for
none), and the bench, row or test that covers it now. The findings that belong to the row drawn at the 58 um pitch (L9
to L15, P3) and to the column (P1, P6, P7) are not built yet; their rows say which part they wait for. They lie beyond
the specification, so signoff/pending does not list them.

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

Review of the signed-off channel
--------------------------------

Cases L1 to L19 of the review held once every row of the specification was met, numbered as the review numbers
them. Figures are from the whole sign-off run named in the README's results (``signoff run signoff/etavel.toml``
inside ``.ci/run`` in a fresh clone) unless said otherwise. L9 to L15 belong to the row drawn at the 58 um pitch and
are not built yet; they wait for that drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - The noise row's 381 uV (ff_hot) was taken at rest, where the max pair averages the gain stage's two sides;
       under a full-scale burst one side's noise reaches RECT - REP (about 460 uV estimated), and the OTA's input
       noise in the gates was left out.
     - The noise bench takes .noise at six steered levels through a quarter cycle on each side, weighted by the time
       the carrier spends there, with a full-scale burst in every gate, and adds the OTA's input noise integrated
       through R in the gates; vn_uv is the worse of rest and bursts. The circuit then: one tail shared by both sides
       (its noise common mode), PMOS bleeds so that the sense resistors are shorter, the gain pair's gate bias at
       2 MOhm with 1.5 pF coupling (the term lies between 0.2 and 5 MHz), and the OTA's first-stage loads
       source-degenerated: under bursts 309 / 257 / 392 uV at tt / ss_cold / ff_hot (noise bench, schematic estimate; at rest 269 / 230 / 332 uV).
     - row noise (noise.vn_uv, the worse of rest and bursts, every corner); stretch row noise_margin (320 uV);
       tests/test_noise.py
   * - L2
     - serious
     - The search keeps the highest code below its trip point, so the kept code leans half a step low; the test
       frame's frozen noise and the comparator's noise move the kept code in silicon and no transient shows them.
     - A quarter step in test mode: a pair of 5 fF half units in the trim arrays, one on each summing node (equal
       capacitance, R10); etv_trimsw moves the SUMN one to VTH while TM and TRIMEN are high, so the searches end a
       quarter step high and the mean rounded half up (the specification's rule, unchanged) has a zero mean. The
       trim bench's sweep runs with TM low (the normal mode's output); the model-search record draws the test
       frame's frozen noise (0.30 mV) and the comparator's noise (0.26 mV a decision) and judges the residual at the
       kept code: mean +0.005 mV, sigma 0.476 mV, worst 1.259 mV over 200 rows (was -0.235 mV mean with no noise).
     - rows trim_search, trim_search_process, residual; ``make model-search`` record (Records)
   * - L3
     - serious
     - The stability and OTA benches biased the OTA from an ideal 10 uA and REP from a formula.
     - The stability, blk_ota and blk_buf benches take IBO, IBB, VBC and VOCM from an etv_bias and REP from an
       etv_rect at rest, with the summing nodes at REP + 0.102 V (the highest rise over a frame of six 400 mV gates).
     - rows stability, cm_stability; blk_ota
   * - L4
     - serious
     - The residual bench found the comparator's trip points through 1 Ohm (no buffer impedance, no kickback), and
       the transistor search ran at tt only.
     - The residual bench runs both searches on the transistors in the test frame's hold: the comparator decides
       on the channel's own buffer outputs into their 2 pF, one decision at a time, and the rule picks the next
       trial. The trim bench runs at the ss and ff processes at 27 C and 1.8 V besides tt.
     - row residual; project row trim_search_process
   * - L5
     - medium
     - RECT's output impedance moved by 159 Ohm over its swing at ss_cold against the plan's R/500 = 42 Ohm: the
       follower's PMOS source fell with the PTAT bias.
     - Bias lines flat over temperature and the follower's PMOS source at W 45: RECT's output impedance changes by
       25.6 / 25.4 / 28.4 Ohm at tt / ss_cold / ff_hot over its swing (blk_rect, the gain stage steered while RECT sources Ra's current).
     - project row rect_rout_swing (blk_rect, every corner)
   * - L6
     - medium
     - Comments contradicted sizes and measured figures (RS, the sense resistors, block currents, the bias lines,
       the comparator's range).
     - Comments beside the devices and the README's pin tables carry the measured figures of the runs named there.
     - read once more after the change (files named in the commit)
   * - L7
     - medium
     - CI took 168 CPU-minutes against a budget of 120 and a README range of 96 to 120.
     - A budget of 180 CPU-minutes and 30 minutes on 8 cores; the residual bench cut from 73 to about 50
       CPU-seconds a run (both searches in one test frame's hold, the step from the normal frame's hold); a line of
       CPU a bench in the design notes: the last whole CI took 149.2 CPU-minutes and about 27 minutes on 8 cores, the residual bench 37.5 CPU-minutes.
     - .ci/run prints its CPU time; design notes, bench cost
   * - L8
     - medium
     - Power was 1.37 mW at ff_hot (PTAT bias lines 50 % above design), and the trim logic's clock was in no power
       figure.
     - Bias lines flat over temperature (a CTAT VGS/R plus a PTAT share, within 2.3 % over -20 to 85 C at each
       process), the bias block's own current halved and IBB half a line: 0.722 / 0.534 / 0.983 mW at tt / ss_cold / ff_hot (power bench, extracted core). The trim logic draws
       0.35 mW while its 56 MHz clock runs (flow bench's logic_power_uw, typical Liberty, data at rest); in normal
       mode its pins pass the column timing through gates, so its clock may stop.
     - project row power_corners; flow bench prints logic_power_uw
   * - L9
     - serious
     - The kit's extraction counts metal4 over metal3 inside each MIM in parallel with the device: Cf reads about
       4 % high.
     - Not built yet: the MIM straps are redrawn with the row at the 58 um pitch (plan: Row strip).
     - waits for the drawn row; design notes item 33
   * - L10
     - serious
     - The drawn core does not tile at the 58 um row pitch.
     - Not built yet: every row block drawn into a strip 58 um tall (plan: Row strip).
     - waits for the drawn row
   * - L11
     - serious
     - No check sees the layout's matching: LVS merges parallel units and the mismatch models have no gradient.
     - Not built yet: a gradient bench over the drawn blocks.
     - waits for the drawn row
   * - L12
     - medium
     - The trim arrays are drawn side by side, with bit 0 in a corner.
     - Not built yet: interleaved columns with bit 0 at the centre, with the row's redrawing.
     - waits for the drawn row
   * - L13
     - minor
     - The gate's two branches differ by 2.8 fF to VSS; summing-node balance measured at SGN = 1 only.
     - Not built yet: mirrored risers and shields, core_caps at both SGN levels, with the row's redrawing.
     - waits for the drawn row
   * - L14
     - minor
     - The commutator pair that carries RECT's current is drawn at the two ends of its row with no dummies.
     - Not built yet: MC4 MC1 MC2 MC3 with end dummies, with the row's redrawing.
     - waits for the drawn row
   * - L15
     - minor
     - Cf's straps couple OUTP to SUMP (11.8 fF) and SUMP to SUMN (49.5 fF).
     - Not built yet: straps over their own buses, apart, with the row's redrawing.
     - waits for the drawn row
   * - L16
     - medium
     - The model's background subtraction was compared with nothing.
     - Two short frames on model and transistors at every corner: equal 300 mV background and echo (within
       0.5 mV), and a 300 mV echo over a 200 mV background (within 3 %); a model test that a background subtracts.
     - project row model_subtraction; tests/test_rnm.py
   * - L17
     - medium
     - The logic bench lacked a stuck comparator, search B alone at a rail, TEST dropped mid-frame and a reset in
       search B.
     - The logic bench gains offsets (12, 4) and (-12, -4) mV (search B alone at a rail), a comparator stuck at
       +40 and -40 mV, TEST dropped after the third gate, a reset in search B and a reset after the result: 24 rows.
     - row logic_bench; logic fault logic_mean_rounds_down
   * - L18
     - medium
     - The trim bench read only d_cosim's time reversals; dropped-event warnings and the code and SWAP on the pins
       during the searches went unchecked.
     - The trim bench fails on d_cosim's dropped-event warnings, prints the "behind vtime" count beside the
       reversals, and checks each trial code and SWAP on the pins at each CMPCLK against the decisions read on
       CMPOUT, and the kept code and flag against those decisions.
     - row trim_search, trim_search_process; tests/test_cosim.py
   * - L19
     - low
     - Model constants came from no block run (VOH 1.7 V above a 1.62 V supply, VOL, KCMFB, the comparator's window);
       the model fault's record predated the rectifier's mend.
     - The model bench measures VOH (= VDD) and VOL, KCMFB (a VOCM step over two refreshes) and the
       comparator's common-mode window (decisions at +/-0.5 mV through 1 kOhm and 2 pF) and the model takes them;
       the fault's record was rerun on the final rectifier (model bench at tt on a patched copy: GR 1.011 -> 0.982,
       model_gain 0.42 %, while rect_gain catches it at every corner: signoff's fault run).
     - model bench prints them; design notes

Review of the plan beyond the specification
-------------------------------------------

Cases P1 to P7 of the review of the plan for the column, numbered as the review numbers them. P2, P4 and P5 are
built here; P1, P6 and P7 wait for the column, P3 for the drawn row.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - Shared VTL and VTH were budgeted for the TRIMEN edge only; in test mode each search step of all 56 rows moves
       1.0 to 3.1 pC 107 ns before CMPCLK, and VOCM's 5.6 pC a PH1 edge in the warm-up needs about 16 us to recover.
     - Not built yet: etv_colbias with driven reference lines, VTH - VTL back within 3 mV 100 ns after a 3.1 pC
       step, VOCM within 1 mV between refreshes (plan: Column).
     - waits for the column
   * - P2
     - serious
     - A half-step shift does not centre the search; it moves the lean from -1 to +1.
     - The quarter step in test mode (see L2): 12.0 % of the model's rows keep a code one below the best and
       11.5 % one above, none further.
     - rows trim_search, trim_search_process, residual; ``make model-search``
   * - P3
     - medium
     - T4..T0 running 355 um past the summing nodes from a row logic at the strip's end would couple up to 0.8 code.
     - Not built yet: the row logic beside etv_trimsw, each code line at most 0.13 fF to either summing node.
     - waits for the drawn row
   * - P4
     - serious
     - CPU: new rows would bring CI to about 225 CPU-minutes against 180.
     - The residual bench cut first (see L7); new rows at one corner or on block benches (trim_search_process at
       two, model_subtraction inside the model bench's process); the last whole CI took 149.2 CPU-minutes and about 27 minutes on 8 cores, the residual bench 37.5 CPU-minutes.
     - .ci/run's CPU time; design notes, bench cost
   * - P5
     - serious
     - The noise budget did not add up (332 uV over its own 320) and a 2.5-fold cut at fixed topology costs about
       180 uA.
     - The figure is the worse of rest and bursts and includes the OTA in the gates; the rectifier's term under
       bursts is 271 uV at ff_hot (budget 280), the OTA's in the gates and in the hold fell by more than half at
       unchanged current (degenerated loads): under bursts 309 / 257 / 392 uV at tt / ss_cold / ff_hot (noise bench, schematic estimate; at rest 269 / 230 / 332 uV).
     - row noise under bursts; stretch row noise_margin
   * - P6
     - serious
     - Standby stopped only the bias lines; etv_rect draws about 36 uA a row through resistor-set currents.
     - Not built yet: standby a pin of every row block with a resistor-set current (plan: Standby).
     - waits for the column
   * - P7
     - minor
     - At ff_hot the logic alone leaks about 7 uA.
     - Not built yet: the 5 uA standby limit at tt, ff_hot stated.
     - waits for the column

Rules of use found after sign-off
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - serious
     - SGN high through the reset, or a code found at 1.98 V: residual above 3 mV at ss_cold.
     - SGN low while RST is high; test at 1.8 V, 27 C.
     - datasheet rules; no bench (design notes 78, 79)
