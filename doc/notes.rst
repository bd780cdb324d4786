Design notes
============

Each design failure met while building the channel: what failed, the cause, the fix. Figures name the bench and
corner that showed them; all come from the schematic (no layout is drawn yet).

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
   second review's case 1 (the input pair now keeps VDS - VDSAT = 0.255 V at 400 mV at ff_hot, blk_rect).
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
14. **Trim step follows the capacitor corner.** The MIM edge bias weighs more on 2.09 um units than on the 0.5 pF
    units of Cf: the step is about +20% at ss_cold and -18% at ff_hot with an ideal Cf (blk_trim). In the channel
    the residual bench prints the step at each corner; the range shrinks to about +/-13 mV at ff_hot. Open.
15. **Comparator at 1.1 V common mode.** The pfet pair is off at tt and ss_cold there; the buffer reaches 1.1 V only
    at ff_hot, so the test-mode levels (0.35 to 0.75 V) are clear. Open against the plan's 0.3..1.1 V.

Channel and benches
-------------------

16. **The SC CMFB had no operating point.** Its sense capacitors leave the control node with no DC path, so the
    operating point put it at 0 V and the outputs at the rail; the common mode then took about 5 us to settle and
    the first echo gates clipped (function, tt: 149 mV at the hold). Fix in the benches: frames repeat, so the
    bench seeds the settled state through 1 GOhm from a source at VBC + (output CM - VOCM); its time constant is
    about 0.3 ms, so it does nothing within a frame. Every channel bench does the same (benches/inc/frame.inc).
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

Rows by corner
--------------

The whole sign-off run (``signoff run signoff/etavel.toml``, schematic, 2026-12-19) met every row that has its part
built, at every corner it names: function (131.2 mV worst, ss_cold), nonlinearity (2.60 %, ff_hot), residual
(1.75 mV, ff_hot sample 6, 30 samples), settling (0.025 mV, ss_cold), droop (0.176 mV, ff_hot), noise estimate
(376 uV, ff_hot), power (0.90 mW, tt), stability (66.6 deg, ss_cold), cm_stability (60.0 deg, tt), startup
(1.57 us, ss_cold), and the project rows rect_pair_headroom (0.032 V, ss_cold), rect_follower_headroom
(0.378 V, ff_hot) and loops_stability (59.7 degrees estimated from the RECT follower's 9% overshoot, tt). Stretch rows missed: nonlinearity at tt (1.77 %) and ff_hot (2.60 %); residual at ff_hot (three
of ten samples above 1.5 mV).

Rows that the specification states at one corner, run at the others with ``signoff sim signoff/etavel.toml BENCH
--corner C`` on the same circuit (schematic), for the record:

- settling: tt 0.077 mV, ff_hot 0.109 mV (the row's ss_cold: 0.025 mV).
- droop: tt 0.120 mV, ss_cold 0.056 mV (the row's ff_hot: 0.176 mV).
- power: ss_cold 0.59 mW, ff_hot 1.37 mW (the row's tt: 0.90 mW). At ff_hot the supply is 1.98 V and the PTAT bias
  lines run about 38% above their 10 uA, so the channel would exceed 1.1 mW there; the specification states power at
  the typical corner only.

Lowest margins seen: the rectifier's input pair at ss_cold (VDS - VDSAT 0.032 V at 400 mV), the noise estimate at
ff_hot (376 of 400 uV), the function row at ss_cold (131 mV against a 100 mV floor), the common-mode phase margin
(60 degrees against 45).

Open timing rule
----------------

21. **CMFB kicks on the held output.** Each PH2 rising edge puts an 8 to 16 mV differential glitch on the OTA
    outputs, gone within 10 to 15 ns (blk_ota, all corners). The benches read the held output 37 ns after a PH2
    edge (normal frame, gate at 750 ns), 14 ns after a PH1 edge (gate at 870 ns; PH1 does not touch the outputs),
    and the comparator decides 10 ns into its own staircase steps. The column's ADC sampling and the comparator's
    clock must keep clear of PH2's edges by at least 20 ns; the trim logic and the column timing generator, which
    come later, must respect it. What a PH2 edge nearer than that costs has not been simulated.
