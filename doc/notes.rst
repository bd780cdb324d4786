Design notes
============

Each design failure met while building the channel: what failed, the cause, the fix. Figures name the bench and
corner that showed them and say whether they come from the schematic or the extracted core (the gate block, Cf and
the trim arrays drawn and extracted; items 1 to 21 predate the layout and come from the schematic).

Bias (etv_bias)
---------------

1. **Core stuck at 0.6 uA at ss_cold.** The first start-up leg injected current from the PMOS mirror's gate node
   into the NMOS diode. At ss_cold that gate node (VDD less a 1.23 V pfet VSG) sits below the NMOS diode's gate, so
   the injector ran backwards and held the core in a low state (blk_bias, ss_cold: 1.2 uA lines).
   Fix: the injector (MSU3) lifts the NMOS diode from VDD; MSU2 turns it off once the core runs.
   Start-up now 1.0 to 1.6 us at every corner (startup bench).
2. **Trim step 2.5% low at 1.62 V.** The follower that drives the trim string had its output device at a large
   VGS (with body effect), which left the mirror load of the error amplifier in triode at VDD = 1.62 V.
   Fix: a 40/0.5 output follower in weak inversion and 24/1 mirror loads. VTH - VTL now moves by at most 1.6% over
   1.62..1.98 V and -20..85 C at each process corner (swept by hand at tt, ss and ff transistors).

Rectifier (etv_rect)
--------------------

3. **A DC-coupled NMOS gain stage at 0.9 V input common mode did not fit at ss_cold.** At 400 mV the low gate sits
   near 0.7 V against a threshold of about 0.75 V with body effect; the tail would need its source below 0 V (hand
   arithmetic from the gm/ID tables). Fix: MIM coupling caps and a replica gate bias, so that the pair's sources
   rest about 0.28 to 0.31 V above VSS at every corner; the output common mode is 0.6 VDD. This also settles the
   second review's case 1 (the input pair then kept VDS - VDSAT = 0.255 V at 400 mV at ff_hot in blk_rect, with an
   ideal 10 uA IBR; items 44 and 45 give the figures with the channel's own bias).
4. **The follower could not source 20 uA.** With an L = 0.15 max pair the loop gain was low: 173 Ohm at rest and
   10 kOhm at 19 uA. Fix: max pair L = 0.5 and 45 uA of source current: 23 to 53 Ohm.
5. **Noise rose when REP's gates were filtered.** The tails' common-mode noise stopped cancelling (65 nV/rtHz, 182
   at low frequency). Fix: REP's gates sit on the output common mode directly; the tails' gates get a 50 kOhm /
   1 pF filter: 40 nV/rtHz.
6. **Test-mode short at mid-rail.** One transmission gate at 0.9 V leaves 107 mV (tt) and 302 mV (ss_cold) at the
   pins. Fix: a pfet short across the pair's gates as well. Still weak at ss_cold: 7.3 mV reaches RECT - REP with
   400 mV applied in test mode (test frames apply no burst, so the trim is not affected).
7. **A wider max pair was not kept**: 28.8 to 40 um moved ff_hot from 2.12% to 2.03% but cut the bandwidth from 91
   to 71 MHz. Open: the gain stage's bandwidth is 71 to 91 MHz against the plan's 100 MHz.

Integrator (etv_ota, etv_cf)
----------------------------

8. **Common-mode loop with the wrong sign.** A positive loop ran out CM -> Cf -> summing-node CM (floating in hold)
   -> tail (L = 0.5, low output resistance) -> first-stage CM -> out CM, with a gain of about 1. Fix: the tail moved
   to L = 2 (W = 240), which cuts that path about fourfold (stability bench, cm_pm_deg 60 to 63).
9. **Input common mode at ss_cold.** At REP = 0.45 V the tail keeps 0.14 V and the CM margin is 46.8 degrees; at
   0.5 V it fails. The pfet pair needs 1.03 V of VSG at ss_cold. The rectifier holds REP at 0.27 V at ss_cold
   (blk_rect), so the channel stays clear of it; a summing-node rise of 0.1 V is still inside.

Gate, buffer, trim and comparator
---------------------------------

10. **Commutator Ron.** At W = 8 um it was 313 Ohm at 0.75 V (tt) against R/100 = 210 Ohm. Fix: W = 16 um:
    155 Ohm at 0.75 V (tt), 103 Ohm at 0.45 V (ss_cold), 95 Ohm at 0.75 V (ff_hot) (blk_gate).
11. **Bootstrap oxide stress.** M7 (top plate to switch gate) had its gate at GATE's inverse, 0 V, while its source
    rose to VDD + RECT, about 2.9 V at ff_hot. Fix: its gate is pulled to VDD while GATE is low and to the bottom
    plate while GATE is high, so it never sees more than VDD (blk_gate Ron unchanged: 213..230 Ohm at tt).
12. **Buffer headroom at ss_cold.** With 24/1 followers and L = 2 sinks the low output was 0.128 V and the gain fell
    to 0.78. Fix: 40/1 followers and weak-inversion L = 1 sinks: 0.151 V, gain 0.80.
13. **Comparator swap not symmetric.** The pair's kickback at the clock edge settles through the swap's
    transmission gates while the latch decides; with 2/4 um gates their Ron mismatch left up to 3 mV of offset that
    SWAP does not reverse, so the mean of the two searches missed the best code by up to 4 codes (residual, tt,
    10 samples). Fix: 16/32 um gates: the unreversed part fell to 0 to 0.25 mV in the samples tried.
14. **Trim step follows the capacitor corner; 15 % short at the output.** The MIM edge bias weighs more on 2.09 um
    units than on the 0.5 pF units of Cf: the step was about +20% at ss_cold and -18% at ff_hot with an ideal Cf
    (blk_trim), and at the held output it was 0.85 / 0.92 / 0.78 mV (tt / ss_cold / ff_hot, residual, schematic),
    since the buffer's gain (0.80 to 0.87) had been left out. Fix (third review, K2): VTH - VTL = 0.230 V (string
    RS2 118 um of 400) for a 1.0 mV step after the buffer, with the extracted core's unit and Cf. On the extracted
    core the step is 0.986 to 1.007 mV at tt, 1.043 to 1.062 at ss_cold and 0.938 to 0.958 at ff_hot over 10
    samples each, the range 29.1 to 32.9 mV (residual, ``signoff run signoff/etavel.toml``); the extraction's
    parasitics do not follow the cap corner, which halves the corner spread seen on the schematic.
15. **Comparator at 1.1 V common mode.** The pfet pair is off at tt and ss_cold there; the buffer reaches 1.1 V only
    at ff_hot, so the test-mode levels (0.35 to 0.75 V) are clear. Open against the plan's 0.3..1.1 V.

Channel and benches
-------------------

16. **The SC CMFB had no operating point.** Its sense capacitors leave the control node with no DC path, so the
    operating point put it at 0 V and the outputs at the rail; the common mode then took about 5 us to settle and
    the first echo gates clipped (function, tt: 149 mV at the hold). Fix in the benches: frames repeat, so the
    bench seeds the settled state through 1 GOhm from a source at VBC + (output CM - VOCM); its time constant is
    about 0.3 ms, so it does nothing within a frame. Every channel bench does the same (benches/inc/frame.inc).
    From power-up, with no seed and PH1/PH2 running, the outputs' common mode is within 1 mV of its settled value
    after 9.9 us at tt and ff_hot and 10.7 us at ss_cold (startup bench, third review K5; row warmup at most 15 us):
    a tester and the trim logic give 15 us of PH1/PH2 clocks after power-up before the first frame.
17. **Reset from an unsettled start.** With RST low at the operating point the summing nodes floated to 0.1 V and
    REP (a weak replica output) needed about 250 ns to pull 4 pF back up. Fix: RST is high from the operating point
    on, as it is after the previous frame.
18. **Test frames read after a chopper swap.** The test frame's SGN fell 36 ns before the hold, so the OTA's
    offset entered the held output with the other sign than in a normal frame: the normal frame at the best code
    sat 1.3 to 5.1 mV away from the test frame (ss process, 27 C, two samples). Fix: SGN stays high from the sixth
    cycle through the hold and any comparison, in every frame; the trim logic must do the same.
19. **ngspice in pipe mode.** After `reset`, `save v(VOP)` in upper case saves nothing ("no data saved"), and
    `alterparam` takes one parameter a call; the residual bench writes node names in lower case and one
    `alterparam` per parameter.
20. **.noise aborted with "Too many iterations without convergence"** when its input source had no AC value; the
    noise bench's input source carries `ac 1`.

Transfer (third review, K3)
---------------------------

22. **The transfer's line does not pass through zero.** Three 100 mV echoes with no background held 70 mV at tt,
    while 300 mV echoes over 200 mV backgrounds held 115 mV: the best-fit line of the held output against the burst
    peak crosses zero at 33.3 mV of input at tt, 29.0 mV at ss_cold and 38.2 mV at ff_hot (linearity bench's
    intercept_mv, extracted core). Cause: the rectifier's weak-inversion max pair gives max(OA, OB) + n.UT.ln(1 +
    exp(-abs(OA - OB)/n.UT)), which is n.UT.ln 2 above the larger input when the two are equal and falls to the larger
    input as they part; its replica rests REP at M + n.UT.ln 2, so a small burst loses about n.UT.ln 2 (about 25 mV
    at the max pair) that a large one does not. Referred to the input through the gain stage (g = 2.3) and the
    integration over one carrier cycle, that is the 29 to 38 mV above. It is inherent to a source-coupled max pair at
    this gain; the nonlinearity row's best-fit line absorbs it, a zero background does not cancel it, and the
    datasheet and the model state it.

The drawn core
--------------

The gate block, Cf and the trim arrays are drawn by ``layout/core.tcl`` with ``layout/etv_gate.tcl``,
``etv_cf.tcl`` and ``etv_trim.tcl`` (Magic with the kit's device generators) and signed off alone in
``signoff/etv_gate.toml``, ``etv_cf.toml`` and ``etv_trim.toml`` (DRC in KLayout and Magic, LVS, extraction, one or
two rows each). The trim block was split: ``etv_trim`` holds only the 2 x 31 capacitor units (drawn) and
``etv_trimsw`` the decoder and bottom-plate switches (schematic), so that the drawn array's ports are its plates;
the plan's block table gives one block with the code pins.

23. **Magic DRC, met3 spacing and width at the trim array's buses** (50 errors): the BN buses were drawn from the outer
    line to the centre line with their x ends reversed, missing their vias. Fix: each bus spans its leftmost to its
    rightmost via. Also li.5 at the substrate tap (8 errors): the local interconnect now passes the contact by 0.1 um.
24. **Trim bit 0 1.3 % heavy** (extracted, tt: 0.93 fF of parasitic against 0.79 fF on the other units): its
    met2 line ran beside the SUMP strap and took about 0.13 fF through 15 row gaps. Fix: bit 4's line next to the
    column and bit 0's farthest; worst weight error now 0.16 % (row trim_weight_err).
25. **The two trim arrays' bit weights differed** by up to 0.12 fF (bit 4): the centre channel's lines were laid in
    port order, not mirrored. Fix: mirrored lines, ports as stubs from the buses; difference now 0.
26. **A summing-node strap over the other array's units** (finding K7) would add 0.14 to 0.35 fF to those units,
    unequally by bit. The arrays are interleaved by column pairs (dummy, SUMP, SUMP, SUMN, SUMN, dummy), each met4
    strap lies over its own column only, and the largest cross term is 7 aF (row trim_cross, at most 0.05 fF;
    core_caps prints each strap's capacitance to every bottom-plate net).
27. **Cf: via4 on the MIM contact, met3 pads under minimum area, tabs short of the plate** (Magic DRC), and an LVS
    split of OUTP/OUTN (port stubs at the x of a bus that does not exist). Fixes: via4 at the end of a met4 tab off
    the capacitor; 0.5 um pads; tabs starting inside the plate; stubs on the outermost buses.
28. **83 fF between SUMP and SUMN in Cf's first layout**: the met5 straps ran over the middle of each column, across
    two plates of the other side. Fix: straps in the channels with tabs: 49.5 fF, equal on both sides. A VDD line
    that passed under SUMN's port stub alone left 0.3 fF of imbalance; it now runs the full width.
29. **Commutator row at ss_cold read 1350 Ohm** in the gate block's first analog configuration: its test level,
    0.75 V, is no summing-node level at 1.62 V (REP rests at 0.27 V there). Fix: the bench's copy x7 measures at
    0.45 V at 1.62 V and 0.75 V otherwise, both above the summing nodes' highest level at that corner.
30. **DRC capm.11 in the gate block**: the TA via stack sat within 1.34 um of the boost capacitor. Fix: moved out.
31. **SGN-edge charge imbalance** (gate, extracted, tt): +0.50 fC on SUMP against -3.02 fC on SUMN, because the S
    riser ran 0.6 um from the YA riser (2.29 fF against 0.50 fF for SB). Fix: VSS shields between the risers and
    beside XA/XB, and the risers moved apart: +0.095 and -0.057 fC.
32. **blk_gate read its currents at RECT and REP**, which also charge the boost capacitor's bottom plate through M8
    for tens of ns; the path currents are now read at the summing-node sources (0.1 to 2 % on ron and rtot).
33. **Extraction adds capacitance across each MIM.** The kit's Magic rules count met4-to-met3 overlap under each top
    plate (84 aF/um2) in parallel with the device's own model, although the capacitor's top plate lies between the
    two: about +4 % on Cf (4.156 pF at tt against 3.989 pF on the schematic) and about +8 % on a 10 fF trim unit
    (0.55 fF in the lone unit, 0.24 fF more from its strap). It is probably counted twice; it is equal on both
    sides, so matching is unaffected, but the trim step (set on the extracted core) would be about 3.5 % lower in
    silicon if so, inside the K2 rows' margins. Open: not resolved here.

The trim search's half-step bias
--------------------------------

34. **The kept code sits half a step low.** Over the 31 residual runs the kept code is the best code or one below it,
    never one above: the SAR keeps a bit unless the comparator calls the output too high, so each search ends on the
    highest code below its trip point, and the mean (A + B + 1) // 2 does not undo that half step. With the residual
    frame's own signal-dependent shift (the normal frame at the kept code sits 0.4 to 0.6 mV more negative than the
    test frame predicts at tt) both errors take the same sign; that is most of the stretch row's miss at ff_hot
    (1.61 mV). The trim logic keeps the specification's rule (the mean of the two codes rounded half up), and the
    model's record of 200 searches (``make model-search``) shows the same: 133 kept codes equal to the best, 36 one
    below, 31 with two codes within 0.1 mV of zero, none above. Not fixed: half a step of offset in the search's
    threshold needs a half-unit in the trim arrays (a code moves one unit on each array at once), and rounding
    toward a linear estimate changes the rule that the specification states. The row trim_search (within one code)
    holds; the bias stays in the residual's stretch miss.

Bench cost (third review, K4)
-----------------------------

The residual bench takes the five bit weights from one test frame whose code steps 0, 1, 3, 7, 15, 31 in its hold
(250 ns a step, since VTL/VTH recover from the arrays' charge in about 25 ns), and the step at the corner from one
frame stepped 0 to 31 at once: two frames where there were eight. The circuit's planted fault aims at the trim DAC's
block bench (row trim_dac_dnl) and the layout's at LVS of the trim array, never at a sampled channel row.

Seconds of each bench in the last whole run (``signoff run signoff/etavel.toml`` inside ``.ci/run`` in a fresh clone
with an empty HOME, 2026-12-20, commit e149327; extracted core; the sum of its runs' wall times, one ngspice thread
each on 8 shared cores, read from the run folders' file times; the residual and model benches print their own CPU
seconds): residual 2430 s wall, 2249 CPU-seconds (31 runs: 37.5 CPU-minutes against the plan's 40; 73 CPU-seconds a
run at tt before the in-hold search), linearity 1454 (3), trim 1331 (7: 5 samples at tt and one at the ss and ff
process, about 190 s each), model 977 (3; 939 CPU-seconds), function 398 (3), startup 374 (3), logic 261 (1, 24 rows),
flow 233 (1, the stock flow on two threads), blk_rect 230 (3), power 216 (3), blk_trim 135 (3), droop 131 (1),
settling 116 (1), noise 94 (3), blk_buf 29 (3), stability 11 (3), loops 7 (3), core_caps 2 (3): about 136 minutes of
wall time, and the three planted faults' reruns 251 s. That whole ``.ci/run`` took 149.2 CPU-minutes and about 27
minutes on 8 cores (the run before it, with the OTA's 30 uA tail, 134.7 CPU-minutes and about 23 minutes; rehearsals
of the same CI vary by about 20 % on this machine, 96 to 168 CPU-minutes over the rehearsals so far).

Rows by corner
--------------

The whole sign-off run (``signoff run signoff/etavel.toml`` inside ``.ci/run`` in a fresh clone with an empty HOME,
2026-12-20, commit e149327, verdict SIGNOFF PASS, with the mends of items 49 to 77; extracted core: gate block, Cf and
trim arrays from their extracted layouts, the other blocks schematic; the noise row a schematic estimate) met every
row at every corner it names: function (123.2 mV worst, ss_cold), nonlinearity (2.52 %, ff_hot), residual (1.98 mV,
ss_cold, 30 samples), settling (0.030 mV, ss_cold), droop (0.013 mV, ff_hot), noise estimate under bursts (392 uV,
ff_hot, schematic), trim_search (code_err 0, 0, 0, 0, 1 over 5 samples at tt, the logic in d_cosim), power (0.722 mW,
tt), stability (66.4 deg, ff_hot), cm_stability (91.6 deg, ff_hot), startup (1.65 us, ss_cold), model_gain (0.02 /
0.45 / 0.38 %), logic_bench (0 failures over 24 rows), logic_reset (0), the flow's slack (setup 3.962 / 5.259 ns,
hold 0.255 / 0.089 ns, slow / fast) and flow_route (0), and the project rows power_corners (0.722 / 0.534 /
0.983 mW), rect_rout_swing (28.4 Ohm, ff_hot), trim_search_process (1 and 1 code), model_subtraction (0.56, ff_hot),
trim_step_tt (0.997 mV), trim_step (0.939 to 1.077 mV over 30 samples), warmup (11.6 us, ss_cold), hold_kick
(0.005 mV), hold_cm_drift (0.53 mV), sum_cap_match (2.11 fF), trim_dac_dnl (0.016 LSB), rect_pair_headroom (0.081 V,
ss_cold), rect_tail_headroom (0.070 V, ss_cold), rect_follower_headroom (0.479 V, ff_hot), rect_gain (0.567 to
0.574), rect_bandwidth (66.5 to 83.4 MHz), buf_gain (0.832 to 0.843) and loops_stability (61.1 degrees, tt); in the
drawn blocks' configurations their rows as the README gives them. Stretch rows missed: nonlinearity at tt (1.81 %)
and ff_hot (2.52 %); residual at ss_cold (one of ten samples, 1.98 mV); noise_margin at ff_hot (392 uV).

Rows that the specification states at one corner, run at the others with ``signoff sim signoff/etavel.toml BENCH
--corner C --samples 0`` during this change (extracted core; the tree named, not the final one unless said):

- settling: ss_cold 0.044 mV with the OTA's 30 uA tail (the row's ss_cold on the final circuits: 0.030 mV).
- droop: ff_hot 0.018 mV, kick 0.0065 mV, common-mode drift 0.52 mV with the 30 uA tail (final: 0.013, 0.005,
  0.53 mV).
- power: every corner is the project row power_corners (above).

Lowest margins seen: the noise estimate at ff_hot (392 of 400 uV), the rectifier's bandwidth at ss_cold (66.5 MHz
against the K6 bound of 65), the trim search at the ss and ff process (code_err 1, item 52), the flow's fast hold
slack (0.089 ns), the rectifier's tail at ss_cold (VDS - VDSAT 0.070 V at 400 mV), the function row at ss_cold
(123 mV against a 100 mV floor: the extracted Cf is about 4 % larger than the schematic's, item 33).

Clock kicks in the hold (third review, K1)
------------------------------------------

21. **CMFB kicks on the held output.** Each PH2 rising edge put an 8 to 16 mV differential glitch on the OTA
    outputs, gone within 10 to 15 ns (blk_ota, all corners), and the column's ADC reaches each row at its own time in
    the hold, so no safe distance from an edge exists. Fix: the column timing rests PH1/PH2 from the last gate's
    close through the hold and any comparison (PH2's last pulse ends before the last gate closes, then PH1 stays
    high: the refresh capacitors sit on their references and nothing switches at the outputs), and runs them
    through reset and the gates. PH2's last pulse ends 20 ns before the last gate opens, in normal and test frames
    alike (a first version ended it before the last gate closed, which in the test frame put a PH2 and a PH1 edge
    in and just after the last gate). The droop bench now takes 5 ns means over the whole 5 us hold: at ff_hot on
    the extracted core the largest change is 0.077 mV, the largest change between neighbouring means (kick_mv)
    0.008 mV, and the outputs' common mode moves 2.7 mV with the CMFB at rest (rows droop, hold_kick,
    hold_cm_drift; 0.060, 0.006 and 2.2 mV since the OTA's mend of item 46). A first kick_mv, the distance from a line fitted through the hold, showed a step at half its
    size, which the row could have missed; the neighbouring-means figure shows it in full (tests/test_hold.py).
    The settling bench runs the gate at 750 and 870 ns and reads the frame's own hold start: 0.0014 and 0.0030 mV
    at ss_cold (0.021 and 0.020 mV since item 46, with the OTA's GBW 8 to 10 % lower).

The real-number model
---------------------

``model/etv_chan.sv`` takes its parameters from block runs inside the model bench at each corner (rectifier, gate
block, Cf, OTA, trim DAC, buffer; ``benches/inc/model_rect.inc`` and ``model_int.inc``) and is compared with the
channel on the extracted core in the same bench (row model_gain). Its first versions missed as follows (the model
bench at tt, run on the extracted netlists of an earlier run folder for items 35 and 36, and with
``signoff sim signoff/etavel.toml model --corner tt`` for 37 and 38).

35. **A soft maximum behind a linear gain stage missed the rectifier's curve.** Fitted to the mean of RECT - REP at
    four sine amplitudes, it left 1.5 mV rms, and the model's held outputs were too low at 100 mV and too high at
    400 mV (gain_err_pct 2.6). Causes: RECT - REP rests at -3.0 mV at tt (it cancels between the echo and background
    gates of a frame, but it bent the fit), and the gain stage compresses: the slope of the mean falls by 5 % from
    250 to 400 mV (two tails of 30 uA against 0.46 V of swing a side). Fix: the rest value taken off before the fit,
    and a gain stage tanh(CSAT.GR.v)/CSAT fitted with NUT on eight amplitudes (40 to 400 mV): 0.055 mV rms
    (GR 1.013, CSAT 1.04 /V, NUT 44.5 mV at tt).
36. **The integrator lost 3 % of each gate's charge to the OTA's bandwidth.** With the OTA's DC gain alone the model
    read 2.8 % high at tt: on the channel an echo gate moved V(OUTP) - V(OUTN) by 153.9 mV where the integral of
    RECT - REP over R.Cf gives 159.2 mV. While a gate integrates, the summing nodes stand e = u/(1 + wu.R.Cf) off
    their rest (3.6 % at fu = 48.5 MHz, R.Cf = 88 ns), and the charge not drawn through R then is never made up.
    Fix: the model's OTA has a unity-gain frequency (one pole, FU from the open-loop gain at 1 MHz in the block run)
    and the summing nodes their capacitance (CSF = Cs/Cf = 0.22): gain_err_pct 0.8 at tt.
37. **R and the gate window read as chords.** The gate block's resistance from one level (RECT = REP + 0.2 V) was
    21.36 kOhm and its charge filled 72.4 ns at that current: an offset current of about 0.1 uA and the switches'
    edge charge do not follow the signal. Fix: slopes between RECT = REP + 0.1 V and REP + 0.3 V: 21.15 kOhm and
    71.65 ns (the resistors' own capacitance empties into the summing nodes after the gate closes, 0.25 ns of
    window); the model was 1.8 % low before, 0.8 % after.
38. **The transducer's load.** Without the rectifier's input admittance the model's burst at the rectifier input was
    1.9 % above the set amplitude, since the frames raise the drive by 2.9 % (kload) for the transistors' load. Fix:
    the model bench measures the rectifier's input admittance at 14 MHz (61.5 fF and 4.5 uS a side at tt) and the
    model's transducer carries it: 100.03 mV at the input for 100 mV set.

Trim logic (etv_trim_ctrl)
--------------------------

39. **The reset test saw no unknown output with a register left out of the reset.** The first logic bench clocked
    the logic for 20 ns with RST_N high before asserting it. Icarus takes ``if (!rst_nq)`` with an unknown rst_nq
    as false, so that first clock edge loaded every register from its next-state logic, which was already known, and
    a mode register left out of the reset branch (tried on a copy) still came out 0: reset_x stayed 0. Fix: the bench
    starts with RST_N unknown and asserts it at 2 ns, before the first clock edge, as at power-up; the same copy now
    gives reset_x = 20 (TM unknown in each of the 20 rows after the first reset) and 40 failures (logic bench).
40. **Constant selects in always_comb.** Icarus 13 does not fully support a constant part-select inside an
    always_* block (``sum[5:1]``: "sorry: constant selects in always_* processes are not fully supported") nor
    ``unique case``, and Verilator -Wall flagged the 6-bit sum's unused bit 0. Fix: the mean and the shift's next
    value are continuous assigns outside the process, and the case is a plain one with a default; Icarus, Verilator
    (``--lint-only -Wall``, no waiver) and Yosys (read_slang) now read it with no message.
41. **The long search record slowed down with all its rows in one run.** 200 rows in one Icarus run took 5 min 56 s
    of CPU, about 1.8 s a row, against about 1.2 s a row in runs of 20 (the channel model steps every 0.1 ns in each
    row). Fix: ``make model-search`` runs its rows 20 at a time (3 min 53 s); the figures are the same.
42. **The slow corner was the hot one.** The flow first timed ss at 1.60 V and 100 C as its slow corner; at this
    supply the cold library is slower (ss at 1.60 V and -40 C: setup slack 3.960 ns against 4.051 ns on the same
    routed database). Fix: the slow corner is ss_n40C_1v60 (flow/config.mk); the fast one stays ff_n40C_1v95, whose
    hold slack is 0.013 ns below ff_100C_1v95's.

The trim bench (the logic with the transistors)
-----------------------------------------------

43. **The co-simulation steps back.** ngspice rejects a time step now and then after the logic has run to its end,
    and Icarus, which cannot step back, reports ``Error: time reversal (T1->T2) in Icarus Shim VPI!``; an input event
    in that interval then reaches the logic late by at most T1 - T2. The first trim run at tt saw three, the longest
    0.42 ns, all before the first test frame. The bench reads every such line (etavel/cosim.py), prints their count
    and the longest, and fails on one longer than 5 ns (CMPOUT is taken 35.7 ns after CMPCLK rises, and the
    comparator decides within 10 ns) or on a line it can't read; any other error line fails the run as before.

Crossed corners
---------------

Each block's shortest bench once at ten crossings of the specification's ranges that the locked corners do not cover
(``make -j2 crossed``, ``benches/crossed.toml``; the record with every figure is in Records, the crossed corners).

44. **blk_rect judged the rectifier at a bias current the channel does not have.** It fed IBR from an ideal 10 uA;
    the channel's PTAT line runs from 8.2 uA (ss_cold) to 15.0 uA (ff_hot), so the row rect_pair_headroom read
    0.255 V at ff_hot where the channel keeps 0.054 V. Fix: blk_rect takes IBR from etv_bias: 0.089 / 0.108 / 0.054 V
    (tt / ss_cold / ff_hot), met.
45. **The rectifier's input pair leaves saturation at a 400 mV burst at 85 C and 1.62 V** (-0.034 V at ss_hot_lv,
    -0.067 V at ff_hot_lv, blk_rect). The pair's sources rested on a PTAT current (a mirror of IBR) through RTR, so
    they rose when hot (0.26 V cold, 0.39 V hot at 1.62 V), while the drains' lowest point follows VDD alone. The
    channel's nonlinearity there was 2.12 and 1.95 %, under 3 %. A smaller RTR alone (72 um) gave +0.005 V at
    ff_hot_lv but left 0.03 V to the tails at the cold corners. Fix: the replica is fed from VDD through RTP
    (res_high_po, 306 um), so the sources rest at a ratio of matched resistors times a level that follows VDD as the
    drains do, with no PTAT share (0.23 to 0.24 V at 1.62 V, 0.28 V at tt, 0.32 to 0.34 V at 1.98 V), and the tails
    are twice as wide (gm/ID 20, VDSAT 0.065 V at tt). The pair keeps at least +0.050 V and the tails +0.071 V at the
    ten crossings and the three locked corners (both lowest at ff_hot_lv); the tails' room is now the row
    rect_tail_headroom. Cost: the channel's nonlinearity at the hot low-supply crossings rises to 2.45 % (ff_hot_lv)
    and 2.30 % (ss_hot_lv), since the gain stage's compression at 400 mV no longer tilts the fitted line; 2.63 % at
    ff_hot (was 2.60).
46. **The integrator's common-mode loop at the slow pfet, -20 C and 1.62 V** (sf_cold_lv): 43.9 degrees in the
    stability bench against 45, about 25 degrees at the channel's highest summing-node level (0.425 V after six
    400 mV gates) and -7.9 degrees at 0.45 V, and blk_ota latched there (its REP follows the supply alone, 0.15 V
    above the channel's). In the kit's sf corner the pfet is slower than at ss, so the input pair needs 1.064 V of
    VSG and the tail nears triode. Fix: the input pair from 120 to 240 um (deeper weak inversion, 34 mV less VSG),
    the input chopper from 2 to 4 um (its Ron against the doubled gate capacitance) and the Miller capacitors from
    0.55 to 0.65 pF (the differential margin): at sf_cold_lv the common-mode margin is 56.4 degrees at the bench's
    REP, 51.6 at 0.425 V and 41.2 at 0.45 V, the differential margin 72.3 degrees (``signoff sim
    benches/crossed.toml stability --corner sf_cold_lv``, with ``--at rep=...``). Cost: GBW 8 to 10 % lower, settling
    at ss_cold 0.021 mV (was 0.003), the noise estimate at ff_hot 381 uV (was 377), and the residual at ff_hot
    about 0.3 mV higher (drift of the offset from 27 C and 1.8 V; about 0.1 mV of it from the wider chopper); the
    offset sigma of the pair falls from 1.17 to 0.83 mV. A low-threshold pfet pair kept the margin flat at about 61
    degrees from 0.3 to 0.5 V but lost the OTA's gain at ff_hot (67.5 dB against 70) and was not kept.

Found in the review of the change
---------------------------------

47. **The model bench biased its block copies from an ideal 10 uA**, as blk_rect did (item 44): the rectifier's
    copies read REP at 0.555 V at ff_hot where the channel has 0.484 V, and the model's GR, CSAT, NUT, FR and the
    buffer's gain came from that bias. Fix: each copy takes its bias lines from an etv_bias of its own. model_gain
    went from 0.80 / 0.36 / 1.38 % to 0.63 / 0.21 / 0.99 % (tt / ss_cold / ff_hot, model bench), and the model's
    defaults are now that run's tt figures (they had kept an earlier R.Cf of 88.8 ns and a window stretch of 1.0 ns,
    the chords of item 37); the model's transfer record was rerun.
48. **The trim bench took the sweep's timing on trust and the flag unread.** Which code sat in each window rested on
    two constants copied between the bench and its tester, a time reversal could have cost an output event unseen,
    and a flagged search within one code would have passed. Fix: the bench reads the code on the pins at the end of
    each window and fails unless it is that window's code; it checks the logic's pulses as they reach the channel's
    pins (six gates of 71.4 ns every 196.4 ns, ten comparator clocks of 35.7 ns, no other high time on either pin,
    PH1 high, PH2 low, SGN and TRIMEN high from 20 ns before the last gate opens to the end of the sweep); and it
    fails a flagged search. A first version accepted a time reversal only before TRIMEN rose: a whole run failed on
    one of 7 fs inside the test frame (sample 1 at tt), so the bound is on the length alone, with the pins checked.

Honest margins (review of the signed-off channel, findings L1 to L19)
----------------------------------------------------------------------

Figures in items 49 to 62 come from ``signoff sim signoff/etavel.toml BENCH --corner C`` runs on the tree as it was
being changed (extracted core: gate block, Cf and trim arrays; other blocks schematic), unless an item names another
run; the whole run's figures are in the README.

The centred search (findings L2, P2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

49. **The kept code leaned a quarter code low** (item 34). Each search keeps the highest code below its trip point,
    and the mean of the two rounded half up leans a quarter code low on average (etavel/trim.py's test of the lean:
    -0.25 code with no shift, +0.25 with a half-step shift, -0.5 with a quarter step of the wrong sign). Fix: a pair
    of half units (w = l = 1.44 um, 5.08 fF, 0.503 of a unit at tt) in etv_trim, one on each summing node so that
    both keep equal capacitance [R10]; etv_trimsw moves the SUMN one to VTH while TM and TRIMEN are high, so the
    test frame's held output sits a quarter step low and the searches end a quarter step high. Measured: the test
    mode's shift is 0.254 to 0.267 step over the corners (blk_trim's shift_tm_lsb -0.261 / -0.267 / -0.254, extracted
    trim array; the trim bench's TM edge 0.2607 step at tt). The rule stays the specification's (mean rounded half
    up). The model carries it (QTM = 0.25 in etv_trim), and the model-search record's kept codes are now 76.5 % at the
    best code, 12.0 % one below and 11.5 % one above, residual mean +0.005 mV (was 133 at the best, 36 below, none
    above, mean -0.235 mV).
50. **The MIM generator refused a 1.44 um half unit.** The kit's ``sky130_fd_pr__cap_mim_m3_1_defaults`` sets wmin
    and lmin to 2.00 um, while the capacitor layer's own minimum width is 1 um. Fix: the layout script calls the
    generator with wmin and lmin of 1.0 um; Magic's and signoff's DRC pass (``signoff run signoff/etv_trim.toml``).
51. **The layout fault stopped applying** once the half units took the old shorted-dummy slot (its name changed in
    the script, and the patch's context with it): signoff's fault run ended in an error. Fix: the patch regenerated
    on the new script; LVS catches it again.
52. **The nominal search keeps one code below the best at each process** (trim bench, 27 C, 1.8 V, one nominal
    sample each, code_err 1 at tt, ss and ff: the row trim_search_process sits at its limit). The nominal channel's
    offset is about zero (-0.04 / -0.001 / -0.08 mV), so its normal-mode output crosses zero at code 15.5 to 15.6
    and the test frame's at about 15.8; with a comparator offset under a quarter step both searches end at 15 and
    the best is 16 (at ss a tie to 1 uV: 0.539 against 0.538 mV). This is the eighth of the rows that the plan's
    rounding puts one code off; the five mismatch samples at tt keep the best code (code_err 0 in all five).
53. **The best code of the trim bench's sweep carried the test mode's shift.** With the half unit switched by TM, a
    sweep in the test frame's hold finds the best code of the shifted output. Fix: the tester drops TM after the
    shift-out, holds the kept code 8 clocks, then sweeps with TM low: the sweep reads the normal mode's output. The
    bench checks that TM's edge in the hold moves the held output by 0.25 +/- 0.1 step and that TM stays low through
    the sweep.

Benches that run the channel as it runs (findings L3, L4, L16 to L19)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

54. **The residual bench found the comparator's trip points through 1 Ohm** (L4): no buffer output impedance and no
    kickback. Fix: both searches run on the transistors in the test frame's hold: each trial code goes onto the code
    pins, the comparator decides on the channel's own buffer outputs into their 2 pF, and the run pauses after each
    decision (``stop when`` / ``resume``) for the rule to pick the next trial. At tt with no mismatch the new bench
    keeps code 15 where the old one kept 16: the test frame's held outputs at codes 15 and 16 are -0.79 and
    +0.21 mV, and the old half-millivolt staircase of trip points could not place a trip that close to code 16.
55. **The stability bench's operating point with the channel's own bias** (L3). Summing-node sources that followed
    v(rep) closed a loop through Cf's reset switches and gave a false operating point at ff_hot (REP at -0.56 V,
    a_db 16.6); with constant sources tt found no operating point. Fix: REP is read at a first ``op`` of the
    bench's own etv_bias and etv_rect and then set as a constant, with ``.nodeset`` guesses; the summing nodes sit
    at REP + 0.102 V, the largest rise over a frame of six 400 mV gates (0.101 / 0.098 / 0.101 V at tt / ss_cold /
    ff_hot, a channel frame on the extracted core). Stability then reads 74.4 / 75.1 / 68.5 degrees and the
    common-mode margin 62.1 / 67.5 / 62.5 degrees (was 77.1 / 70.8 / 71.9 and 62.7 / 66.4 / 65.3 from an ideal
    10 uA). blk_ota's DC gain at ss_cold is 69.8 dB with the channel's bias (the plan states 70 dB at ff_hot, where
    it reads 74.7).
56. **The residual bench's cost** (L7, P4). A 2 ns largest step in the normal frame saved 18 % but moved the held
    output by 0.048 mV, and 4 ns moved it 0.22 mV: kept at 1 ns. The test frame at 10 ns saved nothing (its steps
    follow the clocks' edges). A first search that scanned 20 codes in a second test frame cost 25.5 s; the search
    in the hold (ten decisions) replaced it, and the step at the corner now comes from the normal frame's hold (the
    code stepped to 0 and 31) instead of a frame of its own: one run at tt fell from 73 to 49 CPU-seconds.
57. **KCMFB first read 0.147** in the model bench, because the CMFB's own -8.5 mV offset was counted as error. Fix:
    the error less its value before the VOCM step: 0.214 at tt.
58. **The model bench's new block runs cost 296 s at tt** inside the integrator's circuit. Fix: a separate small
    circuit (OTA, Cf, bias, buffer and the comparator copies, benches/inc/model_lim.inc): the block runs 148 -> 64 s.
59. **The model's VOH (1.7 V) lay above a 1.62 V supply** (L19). Measured with the outputs driven apart at DC, VOH
    equals VDD at every corner (the pfet loads pull the high output to the rail) and VOL is 0.054 / 0.055 / 0.070 V
    (0.341 / 0.359 / 0.334 V with the OTA's degenerated second stage of item 69, model bench in the whole run);
    the model now takes VOH = VDD and VOL, KCMFB and the comparator's window (decisions at +/-0.5 mV through 1 kOhm
    and 2 pF at common modes 0.2 to 1.2 V: 0.2 to 1.1 V at tt, 0.2 to 0.7 V at ss_cold, 0.2 to 1.2 V at ff_hot;
    0.2 V, the lowest level tried, decides at every corner) from the model bench's block runs.
60. **The logic bench's cost rose from 65 to about 210 s** with the cases of finding L17 (four rows and three runs,
    each with the 18.3 us warm-up). Not cut.

Bias flat over temperature, power, and the noise under bursts (findings L1, L5, L8, P5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

61. **The bias lines were PTAT** (8.2 / 10.9 / 15.0 uA at ss_cold / tt / ff_hot): power at ff_hot 1.37 mW and the
    rectifier's follower starved at ss_cold. Fix: each line is a CTAT current (VGS/R3: two stacked weak-inversion
    nfet diodes, W 24 / L 1, copied onto R3 by a follower) plus a PTAT share of the core's current, about two parts
    to one, through one pfet that all three lines copy: 10.81 / 10.94 / 11.09 uA at -20 / 27 / 85 C at tt, 9.53 to
    9.71 uA at ss, 12.68 to 13.11 uA at ff (blk_bias at each temperature, schematic): within 3.4 % at each process.
    Three tries failed first: a pfet diode in the string's current copy left its source device in triode (VTH - VTL
    0.128 V at ss_cold); equal weights of a strong-inversion CTAT (w 12, l 2) stayed PTAT (+18 % over temperature at
    tt, a VGS at a PTAT current is nearly flat); the CTAT follower into a plain pfet diode put the follower in triode
    at ss_cold (+17 %). The level-shifted diode (RSH) gives the follower 0.14 V at ss_cold.
62. **RECT's output impedance moved by 42 to 54 Ohm over the swing** with the flat lines and the follower's source at
    W 39 (blk_rect's new rect_rout_swing_ohm: 41.6 / 53.7 / 43.0 Ohm at tt / ss_cold / ff_hot against R/500 =
    42 Ohm): the shunt falls from 32 to 12 uA while RECT sources Ra's 21 uA. W 52 gave 17 to 20 Ohm but the max pair,
    nearer moderate inversion, rounded its corner more (nonlinearity 2.76 % at ff_hot against 2.47 %, extracted
    core). Fix: W 45: 26.0 / 28.7 / 27.8 Ohm, nonlinearity 2.59 % at ff_hot.
63. **The noise row was taken at rest** (L1): 381 uV at ff_hot, where the max pair averages the gain stage's two
    sides. The noise bench now takes .noise at six steered levels through a quarter cycle on each side (a noiseless
    DC current between the pair's gates), weights each by the time the carrier spends there, assumes a full-scale
    burst in every gate, and adds the OTA's input noise in the gates: on the committed circuit before the mends below
    it read 458.5 uV at tt and 582.5 uV at ff_hot under bursts.
64. **The OTA in the gates was first referred to RECT - REP**, which counted the OTA noise's direct feed-through to
    the output (not held) and read 588 uV at ff_hot for that term alone. Fix: referred to the OTA's own input and
    integrated through R like RECT - REP: 246 uV.
65. **Two tails put their noise into one side each**: under a burst that side carries RECT, so the tails' current
    noise into RL reached RECT - REP (steered density 61.5 nV/rtHz at 14 MHz, rectifier term 435 uV, ff_hot). Fix:
    one tail shared by both sides at the midpoint of a split RS: its noise is common mode and REP's replica on M
    cancels it: 47.1 nV/rtHz and 350 uV at ff_hot.
66. **A capacitive common-mode sense** (2 x 500 kOhm with 2 x 40 fF) to cut the sense resistors' noise at M only
    moved the steered density from 45.5 to 44.0 nV/rtHz at ff_hot and cut the gain stage's bandwidth to 60.3 /
    43.8 MHz (ff_hot / ss_cold) against the row's 65 MHz. Not kept.

Stretch rows (nonlinearity 1.5 %, residual 1.5 mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempts toward the stretch rows, which gate nothing; each with its figure (extracted core).

67. **Nonlinearity**, before these mends 1.78 / 1.07 / 2.63 % (tt / ss_cold / ff_hot). The main term is the max
    pair's rounded corner over about n.UT, divided by the gain ahead of it. Attempt 1, the follower's source at W 39
    with the flat bias lines: 2.47 % at ff_hot. Attempt 2, W 52 (the max pair nearer moderate inversion): 2.76 %.
    Attempt 3, W 45 with the shared tail (kept for rect_rout_swing): 1.84 / 1.25 / 2.59 %. Met at ss_cold only. A
    larger gain ahead of the pair (g from 2.3 to about 3.5) would divide the corner further, at the gain stage's
    headroom at ss_cold (+/-0.45 V a side at 400 mV today) and bandwidth; not tried.
68. **Residual**, before these mends 1.24 / 0.60 / 1.92 mV worst over 10 samples (tt / ss_cold / ff_hot). Attempt 1,
    the centred search (items 49 to 54): at ff_hot 0.20 to 1.76 mV over 10 samples, one above 1.5 mV (``signoff sim
    signoff/etavel.toml residual --corner ff_hot``, the tree of 13:45 with the flat bias lines, before the noise
    mends). The rest at ff_hot is the drift of the channel's offset from 27 C and 1.8 V (the nominal channel's
    kept code holds 1.37 mV at ff_hot). Attempt 2 was the OTA's 30 uA tail (item 77): 3.47 mV at ss_cold, the
    specification's row missed, not kept. On the final circuits (the whole run, 30 samples): 0.01 to 1.10 mV at tt,
    0.06 to 1.98 mV at ss_cold (one sample above 1.5 mV), 0.46 to 1.47 mV at ff_hot. The rest is the drift of the
    offset found at 27 C and 1.8 V to the corner, which the OTA's first stage sets (item 77); not attempted further.

The OTA's noise, and the noise bench's bias (findings L1, P5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

69. **The OTA's first-stage loads carried 84 % of its input noise** (per-device .noise in the noise bench's
    circuit, tt, 2 MHz: 24.1 nV/rtHz input-referred for each nfet load, thermal 20 and flicker 13.4, against 10.0 for
    each pfet of the pair). Their drain noise current is set by their current, not their gm/ID or length (a 9/1 and
    an 18/2 load at the same current gave the same thermal term); a larger area only cuts the flicker part. Fix: the
    loads source-degenerated by 0.1 V (9.7 kOhm at 10 uA, gm R about 1.6), and the second stage's common source by
    the same drop, so that the loads still set its current (differentially that node is a virtual ground, so gm2
    stays); the tail, the Miller capacitors and the nulling resistors as before. The differential margin is 66.8 /
    71.6 / 66.4 deg at ss_cold / tt / ff_hot, the common-mode margin 92 to 106 deg (stability bench, schematic), and
    the OTA's terms at ff_hot 105.8 uV in the gates and 201 uV in the hold (noise bench). Attempts that failed on
    the way: the tail x1.8 with 18/2 loads and a 75/2 second stage (margin 36 deg at tt: Rz had not followed Cc, and
    the longer second stage loads the Miller node); 40/2 loads with a 150/2 second stage (40 deg, common mode
    38.6 deg); 0.4 V of degeneration (x1 at 1.14 V, the output chopper nearly off: 37 deg); 0.2 V with a standard
    5/0.15 chopper (36.2 deg at ss_cold: VT 0.91 V with body effect, 0.55 MOhm). A low-threshold output chopper
    allowed 0.15 V (about 13-fold less load noise power) but is not one of the specification's devices (nfet_01v8,
    pfet_01v8, cap_mim_m3_1, res_high_po), and with it the warm-up at ss_cold took 19.3 us (row warmup, 15 us): the
    chopper stays nfet_01v8 at W 10 and the degeneration at 0.1 V. A 30 uA tail (Miller capacitors 0.97 pF, nulling
    resistors 4.5 kOhm) cut the OTA's terms to 89 and 180 uV at ff_hot but failed the residual at ss_cold (item 77).
70. **The noise bench ran its two OTAs, and its two buffers, from one bias line each.** The hold circuit's and the
    gate circuit's OTAs shared IBO1 (each got about half its current: a 10.7 uA tail where the channel has 20.7 uA),
    so the OTA's terms were estimated at half bias. Fix: each of those circuits has its own etv_bias, as each channel
    has; the unused lines end in noiseless resistors. On the same circuit the OTA-in-the-gates term fell from 169 to
    89 uV and the total from 407 to 378 uV at ff_hot (noise bench, schematic).

Power at every corner (finding L8)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

71. **Power at ff_hot was 1.243 mW with the flat lines** (power bench, schematic; 1.37 mW with the PTAT lines): the
    1.98 V supply alone adds 10 %, the lines ran 20 % above tt (the res corner: at the ff process and 27 C they are
    10.4 uA with typical res_high_po and 12.4 uA at the low corner; the fet corner alone gives -4 %), and the bias
    block drew 81.5 uA at tt (104 uA at ff_hot) against the plan's 50 uA. Fix: the bias block's own current halved
    (R1 124 um, IREF 2.6 uA, every mirror and the temperature-flat sum at half current with the densities kept) and
    IBB half a line (5.5 uA) into the buffer's 1:4 sinks (22 uA a side at tt): 0.761 / 0.566 / 1.037 mW at tt /
    ss_cold / ff_hot (power bench, schematic), the bias block 51.1 uA at tt with its lines. The lines stay flat within
    1.6 / 0.9 / 2.3 % over -20 to 85 C at the tt / ss / ff process, VTH - VTL 0.2273 V at tt. The buffer then
    settles a 0.5 V step into 2 pF to 0.5 mV in 71 ns at ss_cold (38 ns before), its gain unchanged (buf_gain 0.832
    to 0.843). Three tries on the way: the buffer's sinks at 1:2 (the same current, 6.4 uA more at ff_hot than half a
    line); R1 alone (IREF fell to 0.475 of its value, MN1 deeper in weak inversion: VREF -9 mV, the step -1.2 %,
    VOCM +17 mV, VBC +20 mV); the sum's pfet at W 5 (the lines 17 % low: the width fell in another of the kit's model
    bins; kept at W 10 with the copies doubled). The lines' spread over process was left: the rectifier's gain
    follows 1/R and rect_gain keeps only about 2.7 % of room at ff_hot.
72. **The warm-up at ss_cold grew to 19.3 us** (startup bench; row warmup 15 us) with the OTA's degeneration at
    0.15 V and a low-threshold output chopper. With 0.1 V and the nfet_01v8 chopper (item 69) it is 11.9 us (startup
    bench, ss_cold, with the halved bias and the 30 uA tail), and 11.6 us on the final circuits (the whole run).

The rectifier's noise under bursts (findings L1, P5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

73. **The rectifier's term is set between 0.2 and 5 MHz, not at 14 MHz.** The frame's signed 71 ns gates weigh RECT -
    REP most there: split into bands, the term at ff_hot (350 uV with the shared tail) was 37 uV below 0.2 MHz, 203
    from 0.2 to 1 MHz, 214 from 1 to 5 MHz and 167 above (noise bench's spectra). Below 3 MHz the largest term was
    the gain pair's gate bias resistors RB (200 kOhm with 1 pF of coupling: a 0.8 MHz corner); above it RB's noise at
    the gate falls as 1/(RB.Cc^2). Fix: RB 2.0 MOhm and Cc 1.5 pF (RS halves 4.5 um to bring the gain back to the
    middle of its window: rect_gain 0.582 at tt with 4.4 um).
74. **Lowering the sense resistors' noise needs current.** Each side's current must cover its swing current,
    0.435 V/(RL || RC), so at a fixed 0.4.VDD drop RC >= 3.RL, and the sense resistors' noise falls only as the gain
    stage's current rises: a 33 uA tail with 2 x 40 kOhm sense resistors gave 48.1 nV/rtHz and cut RECT - REP at the
    top from 332 to 273 mV. Fix: PMOS bleeds (W 9.24, L 1, about 9.3 uA a side at tt, gates filtered through
    1.07 MOhm and 1 pF: unfiltered, the bias line's noise on them did not cancel once the pair was steered, 335 uV)
    carry part of each side's DC, so RL is 37.1 kOhm and RC 2 x 50.7 kOhm with RL || RC about 21.4 kOhm as before.
    The rectifier's term under bursts is 199 / 150 / 271 uV at tt / ss_cold / ff_hot (plan budget 280 uV), its
    current 136.4 / 110.3 / 169.4 uA (139.9 / 112.6 / 174.9 before), the 14 MHz steered density 39.9 nV/rtHz at
    ff_hot (noise bench, blk_rect, schematic). Tried and not kept: a capacitive copy of M for the replica's gates
    (2 x 20 fF: 42.4 nV/rtHz, of which its own 2 MOhm bias 16.7; bandwidth 56.4 MHz at ss_cold; at 2 x 10 fF the
    tail's common-mode noise stopped cancelling, 54.7 nV/rtHz); REP's gates filtered from M (72.6 nV/rtHz, the tail and
    RF stop cancelling, as in item 5); a larger level-shift bypass (1 pF) or 3.5 pF on the tail node (under 1 %).
75. **The noise bench over-steered the gain stage** once RB was 1 to 2 MOhm: its 1 uA probe of the steering gain put
    2 to 4 V on the gates, the test-mode switch's junctions clamped them, and the gain read low, so RECT - REP at the
    top reached 375 and 494 mV instead of about 339 (those runs' 313 and 250 uV were wrong). Fix: the probe at 10 nA
    and each steered point checked against the gate voltage the burst would put there
    (``etavel.noise.check_steering``, with known-answer tests); on the cell before the change the mended bench reads
    351.1 uV (350.3 before).
76. **blk_rect's bandwidth sweep started above the gain stage's high-pass corner** once Cc and RB grew (53 kHz):
    it now starts at 10 kHz.

77. **The residual at ss_cold reached 3.47 mV in one sample of ten** (row residual, 3 mV; ``signoff run
    signoff/etavel.toml`` inside ``.ci/run``, 2026-12-20, with the OTA's tail at 30 uA and 0.1 V of load
    degeneration; six of ten samples above 1.5 mV, 0.60 mV worst before these mends). The kept code was the best code
    found at 27 C and 1.8 V; the normal frame at -20 C and 1.62 V had moved by about three codes. The same ten
    samples with one block at a time put back to its state before these mends (``signoff sim ... residual --corner
    ss_cold``): the earlier OTA 0.87 mV worst, the earlier bias and buffer 3.12 mV, the earlier rectifier 3.03 mV: the
    OTA. With the tail back at 20 uA, the first cut's Miller capacitors and nulling resistors and the degeneration
    kept, the worst sample is 1.98 mV; with the 30 uA tail and no degeneration it was 1.31 mV in the six samples run.
    Cause, as far as these runs show: at ss_cold the 30 uA tail leaves the pair's tail 0.23 V, and the degeneration
    lowers the output chopper's drive, so the offset found at 27 C and 1.8 V drifts with mismatch. Kept: the 20 uA
    tail with the degeneration (noise 391.8 uV at ff_hot, the row's 400 uV met with 2 % left).

Rules of use: SGN through the reset, and the tester's supply
------------------------------------------------------------

Figures in items 78 and 79 come from runs outside the committed benches, on the signed-off circuits (extracted core)
and not rerun for these notes: the datasheet's normal frame repeated back to back (RST 0 to 200 ns, TRIMEN at 250 ns,
1 us from the hold's start to the next frame), 300 mV background and echo in every frame from the specification's
transducer model (14 MHz, Q 4, 5 kOhm), every control pin driven through a sky130_fd_sc_hd__buf_2, 2 pF on VOP and
VON; one mismatch sample, at the code that the trim logic found for it in test mode, except where an item names more
samples.

78. **The residual at ss_cold reached 4.69 mV with SGN high through the reset.** The frame rules as they stood (SGN
    changes only while GATE is low, stays high from the sixth cycle to the end of the hold; cycle 1, SGN = 0, starts
    at 300 ns) allow a column timing that lowers SGN at the start of cycle 1, so SGN stays high through the next
    frame's reset. At ss_cold, with code 15 (found at 27 C and 1.8 V), the first frame after a reset with SGN low
    held -2.28 mV, the second and third +4.59 and +4.69 mV, and a frame after a quiet frame and 5 us of hold
    4.42 mV; at tt the same sample held 1.80 mV. With SGN lowered at each RST's rise the same frames held -2.20 mV;
    ten samples at ss_cold stayed within 2.20 mV, three at tt within 0.90 mV and three at ff_hot within 0.40 mV.
    Cause: at ss_cold the reset does not remove the OTA's first-stage offset, so the residue that Cf keeps at RST's
    fall follows SGN through the output chopper: V(OUTP) - V(OUTN) at RST's fall was -3.5 mV with SGN low and
    +3.6 mV with SGN high (about 0.1 mV at tt and ff_hot). The test frame resets with SGN low, so the kept code
    cancels only that residue; the residual and trim benches start every frame from an operating point with RST
    high and SGN low, so none of them resets a normal frame with SGN high. Fix, a rule of use with no change to the
    circuit: SGN falls when RST rises and stays low while RST is high (datasheet: frame rules and the SGN pin; README:
    the channel's SGN row). The plan's column timing (etv_col_ctrl, plan: Column) must follow it.
79. **A code found at 1.98 V missed the residual row at ss_cold.** At the ss process and 27 C the trim logic kept
    code 14 at 1.98 V, 15 at 1.8 V and 16 at 1.62 V for the sample of item 78. Held at ss_cold in a normal frame
    (the first after a reset with SGN low), code 14 gave 3.36 mV against the row's 3 mV; code 16 gave 1.29 mV at
    ss_cold and 1.69 mV at ss, 1.98 V, 85 C. Cause: the reset residue of item 78 moves with the supply, so the code
    depends on the supply of the test; the residual bench finds every code at 1.8 V. Fix, a rule of use: the tester
    procedure's step 1 runs the whole test at 1.8 V and 27 C (datasheet: tester procedure).
