Design review
=============

The project's own table of the faults found in the plan before any design work, and of the cases of the second
reading of the plan. Each row gives the failing case as it was worked by hand, its severity, the fix that the plan
or the circuit took (or the reason for none), and the bench, row or test that covers it now. "Pending" means that
the part that covers it comes later and stands on signoff/pending.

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
     - residual bench prints the offset before trim (vos_mv) for every sample and corner; rows residual, trim_search
       (trim_search pending)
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
     - residual bench prints the trim step (step_mv) and its drift at every corner
   * - R7
     - serious
     - A 2 um2 comparator pair (5.9 mV sigma) pushes one search to code 0 and leaves the mean two codes off.
     - Comparator input devices of 20 um2 or more (1.8 mV sigma); the logic flags a search ending at 0 or 31.
     - residual bench prints the comparator's offset (vcmp_mv) and the flag; trim_search row and logic flag test
       pending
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
     - residual row; the layout's own bench (pending with the drawn core)
   * - R11
     - serious
     - RECT's current passes a different commutator switch in echo and background gates; at 0.42/0.15 um their Ron
       mismatch gives several mV of residual.
     - Commutator switches W at least 4 um at L = 0.15 um, Ron at most R/100.
     - residual row, 10 samples at every corner; blk_gate bench prints the commutator's Ron
   * - R12
     - serious
     - With the gate at 870 ns the sixth gate ends at 6.206 us, after the plan's hold start of 6.1 us.
     - The hold starts 100 ns after the last gate closes; every hold figure counts from there.
     - function bench prints vout870_mv; droop and settling count from the hold start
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
       ff_hot). At 400 mV and ff_hot the pair keeps VDS - VDSAT = 0.255 V; the squeeze moved to ss_cold (0.032 V).
       REP rests at 0.27 / 0.41 / 0.56 V (ss_cold / tt / ff_hot), inside the OTA's input range.
     - project row rect_pair_headroom (blk_rect bench, every corner); rect_follower_headroom; nonlinearity row
   * - S2
     - serious
     - Found while building: a test frame whose SGN changes between the last gate and the comparison reads the
       OTA's offset with the other sign than a normal frame does, so the code found in test mode is off by about
       twice the OTA's offset (1.3 to 5.1 mV seen).
     - SGN holds its last (echo) level from the sixth cycle through the hold and the comparison, in both frames.
     - residual row (the bench's test frames keep SGN high); to be a rule of the trim logic (pending)
