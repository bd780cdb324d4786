Etavel: per-row echo demodulator and hold, SKY130
=================================================

What it does
------------

Etavel is one row of a pulse-echo ultrasonic fingerprint readout on SKY130 (``sky130A``). It takes the differential
14 MHz echo of a row of PMUTs, rectifies it, integrates exactly one carrier cycle (71.4 ns) per gate at a set delay,
subtracts three background gates from three echo gates on one pair of 4 pF capacitors, and holds the difference at
its outputs VOP/VON for the column's shared ADC. Fifty-six rows sit side by side, so any offset between rows shows as
stripes: each row carries a 5-bit trim (1 mV a code at the output, -15.5 to +15.5 codes), a StrongARM comparator and
a small trim logic that finds the code in test mode and shifts it out for the tester to fuse.

Devices: nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po; supply 1.62 to 1.98 V; -20 to 85 C. The analog channel is
hand-written transistor SPICE (``cells/``); the gate switches with the input resistors, the feedback capacitors and
the trim arrays are drawn and extracted (``layout/``); the trim logic is synthesisable SystemVerilog
(``rtl/etv_trim_ctrl.sv``) with a routed sky130hd implementation (``flow/``); ``model/etv_chan.sv`` is a real-number
model of the channel.

Every figure below names its source: *extracted core* (the gate block, Cf and trim arrays from their extracted
layouts, capacitance only, the other blocks from their schematics), *schematic*, or *model*, and the run that made
it. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high), ff_hot (ff, 1.98 V, 85 C, res and
cap low).

Block diagram
-------------

::

           TM                        GATE  SGN                  RST    TRIMEN T4..T0
           |                          |     |                    |        |
 INP --+--[etv_rect]--RECT--[boot sw]--Ra--+--[commutator]--+--SUMP--+--[etv_trim: 2 x 31 x 10 fF]--[etv_trimsw]
 INN --+  gain 2.3, max pair       |       |   SGN=1: Ra>SUMP|       |
          + replica                REP--[boot sw]--Rb--+   Rb>SUMN +--SUMN--+   [etv_cf: 2 x 4 pF, reset]
                                       etv_gate                       |        |
                                          [etv_ota: two-stage Miller, chopped by SGN, SC CMFB]
                                                         OUTP / OUTN
                                                              |
                                          [etv_buf: nfet followers] -- VOP / VON --> column ADC (2 pF each)
                                                              |
                                 SWAP, CMPCLK --[etv_cmp: StrongARM + SR latch] -- CMPOUT
                                                              |
   CLK, RST_N, TEST, SEN, FUSE[4:0], column timing --[etv_trim_ctrl]-- RST GATE SGN TRIMEN PH1 PH2 TM SWAP
                                                                        CMPCLK T4..T0 to the channel; DONE FLAG SOUT
 [etv_bias]: self-biased reference with start-up; bias lines flat over temperature, VOCM = VDD - 0.5 V, trim levels
             VTL/VTH (0.23 V apart); etv_trim also holds a 5 fF half unit on each summing node for test mode's
             quarter step

Pins
----

The channel (``cells/etv_chan.spice``) and its trim logic (``rtl/etv_trim_ctrl.sv``). Digital pins swing 0 to VDD.
In normal mode the logic passes the column timing's pins through to the channel and drives the code from the fuses;
in test mode it sequences the test frame itself from CLK (it takes no strobe from the column timing).

**Analog channel**

========  =====  ===================================================  ============================================
Pin       Dir    Level                                                Function
========  =====  ===================================================  ============================================
VDD       sup    1.62 to 1.98 V                                       0.72 mW at tt over a frame
VSS       gnd    0 V
INP, INN  in     common mode 0.9 V; 40 to 400 mV peak differential    the echo burst, from the transducer through
                 at 14 MHz                                            5 kOhm; AC-coupled inside
RST       in     0 / VDD                                              high 0 to 200 ns of a frame: Cf reset, trim
                                                                      bottom plates to VTL
TRIMEN    in     0 / VDD                                              rises once a frame (250 ns): the trim charge
                                                                      goes onto Cf; a code change while it is high
                                                                      moves the held output at once
GATE      in     0 / VDD                                              high 71.4 ns, centred on the echo delay
SGN       in     0 / VDD                                              0 background cycle, 1 echo cycle; changes only
                                                                      while GATE is low, at least 10 ns from its
                                                                      edges; high from the sixth cycle to the end
                                                                      of the hold; low while RST is high: it falls
                                                                      when RST rises, as in the test frame. With
                                                                      SGN high through the reset, the residual at
                                                                      ss_cold exceeds the specification's 3 mV
PH1, PH2  in     0 / VDD, 3.5 MHz, non-overlapping (10 ns gaps)       CMFB clocks; see the frame rules
TM        in     0 / VDD                                              test mode: shorts INP to INN
SWAP      in     0 / VDD                                              crosses the comparator's inputs
CMPCLK    in     0 / VDD                                              comparator decides on the rising edge
T4..T0    in     0 / VDD                                              trim code; one code moves V(VOP) - V(VON) by
                                                                      about +1 mV
VOP, VON  out    0.3 to 1.1 V over corners; 2 pF column bus each      held output V(VOP) - V(VON)
CMPOUT    out    0 / VDD                                              1 when V(VOP) > V(VON) (SWAP low); held by an
                                                                      SR latch until the next CMPCLK
========  =====  ===================================================  ============================================

**Trim logic** (every register on CLK's rising edge)

======================================  =====  ============================================================================
Pin                                     Dir    Function
======================================  =====  ============================================================================
CLK                                     in     56 MHz (17.857 ns): four clocks a 14 MHz carrier cycle
RST_N                                   in     asynchronous reset, active low: clears every register at once (normal mode,
                                               all test outputs 0); released on the second rising CLK edge after it rises.
                                               Every output is known after it
TEST                                    in     1: test mode (warm-up, one test frame, two searches, result, shift-out);
                                               0: normal mode. Taken through two flops: TM follows TEST on the second or
                                               third rising CLK edge. Lowering TEST returns the logic to idle; raising it
                                               again starts a new warm-up
SEN                                     in     shift enable: once DONE is high, each rising edge with SEN = 1 moves SOUT to
                                               the next bit
CMPOUT                                  in     the channel's comparator output, taken on the CLK edge where CMPCLK falls
                                               (35.7 ns after CMPCLK rises)
FUSE[4:0]                               in     the fused trim code, driven on T4..T0 in normal mode
RST_C, TRIMEN_C, GATE_C, SGN_C,         in     the column timing's pins, passed to the channel in normal mode
PH1_C, PH2_C                                   (combinational: a 2:1 mux each)
RST, TRIMEN, GATE, SGN, PH1, PH2        out    to the channel's pins of the same names: the \*_C inputs in normal mode,
                                               the sequencer's registers in test mode
TM, SWAP, CMPCLK                        out    to the channel's TM, SWAP, CMPCLK: 0 in normal mode
T4..T0                                  out    to the channel's code pins: FUSE in normal mode; the trial code, then the
                                               kept code in test mode
DONE                                    out    1 once the kept code is on T4..T0 (test mode); 0 in normal mode
FLAG                                    out    1 when search A or B ended at code 0 or 31 (the offset may lie outside the
                                               trim's range); 0 in normal mode
SOUT                                    out    shift-out: FLAG, then the kept code bit 4 down to bit 0, then 0; 0 in
                                               normal mode
======================================  =====  ============================================================================

Frames and timing rules
-----------------------

**Normal frame** (the column timing; times from the frame start):

=========================================  ====================================================================
Time                                       Event
=========================================  ====================================================================
0 to 200 ns                                RST high, SGN low (frame rules)
250 ns                                     TRIMEN rises (once a frame)
300 ns + (k - 1) x 1 us, k = 1 .. 6        cycle k starts: odd k background (SGN = 0), even k echo (SGN = 1)
cycle start + td -/+ 35.7 ns               GATE high (td = 750 ns or 870 ns: the echo delay)
last gate's close + 100 ns                 hold starts (6.19 us at td = 750 ns); the ADC may sample from here
=========================================  ====================================================================

Rules:

- **PH1/PH2 rest in the hold** (design review K1): they run through the reset and the gates, PH2's last pulse ends at
  least 20 ns before the last gate opens, then PH1 stays high and PH2 low through the whole hold and any comparison.
  A PH2 edge in the hold would move the held output by about 5 mV at tt and up to 16 mV over corners for 10 to
  15 ns (blk_ota; design review K1).
- **The ADC samples in the hold**, from 100 ns after the last gate's close, at any time: the hold is free of clock
  kicks (largest change between neighbouring 5 ns means: 0.005 mV, extracted core, ff_hot) and droops at most
  0.013 mV over 5 us.
- **SGN** changes only while GATE is low and stays high from the sixth cycle to the end of the hold. It falls when
  RST rises and stays low while RST is high, as in the test frame: the kept code cancels the offset of a reset
  taken with SGN low. With SGN high through the reset (lowered only at the start of cycle 1), the residual at
  ss_cold exceeds the specification's 3 mV.
- **Warm-up after power-up** (design review K5): the switched-capacitor CMFB has no DC path; give the channel at least
  15 us of PH1/PH2 clocks after the supply is up before its first frame (the outputs' common mode is within 1 mV
  after 9.9 to 11.6 us, extracted core). The trim logic does this itself in test mode (18.3 us).

**Test mode** (sequenced by the trim logic; clock counts from the CLK edge where TM rises, at 56 MHz; the
tester holds the \*_C pins low; each output changes on a rising CLK edge):

=========================  ==================  ==========================================================================
Clock                      Time                Event
=========================  ==================  ==========================================================================
0                          0                   TM and RST rise, code 0, TRIMEN, GATE, SGN low; PH1/PH2 start: a 16-clock
                                               period (3.5 MHz), PH1 high 7 clocks, one low, PH2 high 7, one low (the
                                               warm-up: 64 refreshes of the SC CMFB before RST falls, K5)
1036                       18.50 us            RST falls (1024 clocks of warm-up, then RST held 12 clocks, 214 ns)
1040                       18.57 us            TRIMEN rises at code 0 (71 ns after RST falls)
1044 + 11 (k - 1)          18.64 us + 196.4    test cycle k = 1..6 starts; SGN low in cycles 1, 3, 5 and high in 2, 4, 6,
                           ns x (k - 1)        changing at the cycle start
1048 + 11 (k - 1)                              GATE high for 4 clocks (71.4 ns)
1088                       19.43 us            PH1 rises for the last time and stays high, PH2 stays low: no PH edge from
                                               here to the end of test mode (268 ns before the last gate opens, K1)
1103, 1107                 19.70, 19.77 us     the sixth gate opens and closes; SGN stays high from the sixth cycle to
                                               the end of test mode (S2)
1110 + 8 j                                     search A (SWAP = 0), trial j = 0..4: T set to the trial code, MSB first
                                               from code 0
1116 + 8 j                 first at 19.93 us   CMPCLK high for 2 clocks (107 ns after the code; the first 160 ns after
                                               the last gate closes); CMPOUT taken where it falls: the bit stays when
                                               CMPOUT = 0
1150                       20.54 us            SWAP rises, T = 0 for 2 clocks
1152 + 8 j, 1158 + 8 j                         search B (SWAP = 1), trial j: code, then CMPCLK; the bit stays when
                                               CMPOUT = 1
1192                       21.29 us            DONE rises; T = kept code = (A + B + 1) / 2 rounded down (the mean rounded
                                               half up); SWAP low; FLAG valid; SOUT = FLAG. TRIMEN and SGN stay high and
                                               PH1/PH2 at rest, so V(VOP) - V(VON) shows the offset after trim
=========================  ==================  ==========================================================================

TM rises 2 to 3 clocks after TEST, so a test run takes 21.3 us from TEST to DONE, then 6 clocks of shift-out. All ten
decisions run in the one test frame's hold: a code step moves the held output at once while TRIMEN is high (K4).

Electrical characteristics
--------------------------

Least, typical (tt) and greatest over the corners and mismatch samples where each row runs. Run: ``signoff run
signoff/etavel.toml`` inside ``make check`` (``.ci/run`` in a fresh clone, 2026-12-20), the table generated from its
figures by ``make plots``. Rows that the specification states at one corner run there alone. The model's parameters,
the logic and the flow: see the README's results.

.. include:: datasheet_table.rst

Transfer and intercept
----------------------

.. image:: curve_transfer.png

Above about 60 mV the held output is a straight line in the echo's peak, but the line does not pass through zero:
it crosses zero at 29 to 38 mV of input (design review K3). The rectifier's weak-inversion max pair gives the soft
maximum n.UT.ln(exp(x1/n.UT) + exp(x2/n.UT)) of its two inputs, which sits n.UT.ln 2 above the larger one when they
are equal and falls onto it as they part; its replica rests at that n.UT.ln 2, so a small burst loses about 25 mV at
the max pair that a large one does not. Referred to the input through the gain stage and one carrier cycle, that is
the intercept. Background subtraction cancels it when the background and the echo both lie above the knee; a frame
with no background holds gain x (A - intercept). The real-number model reproduces it with the same soft maximum.

Held output and hold
--------------------

.. image:: curve_hold.png

Trim and residual
-----------------

The trim bench (``signoff run signoff/etavel.toml``, bench trim, tt, 5 samples, extracted core): the logic runs in
ngspice's d_cosim from power-up, keeps its code, and a tester model then drops TM (the quarter step returns) and
sweeps codes 0 to 31 in the same hold, so the best code is the normal mode's. The kept code equals the best code in
four samples and lies one below it in one; at the ss and ff process (27 C, 1.8 V, nominal) it lies one below in both,
where the nominal channel's zero sits a quarter code from a boundary (design notes, item 52).

.. image:: curve_trim.png

The residual bench (extracted core, 10 samples a corner): the offset before trim and the residual after it, with the
code found at 27 C and 1.8 V by the search's rule.

.. image:: curve_residual.png

Noise
-----

.. image:: curve_noise.png

The noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the
terms come from .noise densities at the frame's operating points, weighted by the gates, plus sampled kT/C
(schematic). The figure is the worse of the channel at rest and under full-scale bursts: under a burst one side of
the rectifier's gain stage carries RECT, so its own noise reaches RECT - REP, while at rest the max pair averages the
two sides. The bench takes .noise at six steered levels through a quarter of a carrier cycle on each side (the gain
stage steered by a noiseless DC current, each point checked against the burst's level), weights each by the time the
carrier spends there, assumes a full-scale burst in every gate, and adds the OTA's own input noise integrated
through R in the gates. The rectifier's term lies mostly between 0.2 and 5 MHz, where the frame's signed 71 ns gates
weigh it most.

Tester procedure
----------------

1. Power up: VDD 1.8 V and 27 C for the whole test, CLK running at 56 MHz; hold RST_N low until the supply is up,
   then release it. The offset that the reset leaves moves with the supply, and so does the code found: a code
   found at 1.98 V fails the specification's residual row (3 mV) at ss_cold.
2. Enter test mode: TEST = 1, the \*_C pins low, the PMUT transmitter off. The logic gives the channel 1024 clocks
   (18.3 us) of PH1/PH2 (the warm-up, K5), runs one test frame with the inputs shorted (TM), and runs both searches
   in that frame's hold.
3. Wait for DONE: 21.3 us after TEST rises (1192 clocks after TM rises).
4. Read the result: read SOUT (FLAG), then six times: one CLK with SEN = 1, read SOUT. The reads give FLAG, T4, T3,
   T2, T1, T0, then 0; a seventh read that is not 0 marks a bad read.
5. Reject the row if FLAG = 1: a search ended at code 0 or 31, so the offset may lie outside the trim's range (about
   +/-15.5 mV at the output). Also reject a kept code of 0 or 31.
6. Check the offset after trim: with DONE high the channel holds the test frame at the kept code (TRIMEN high, PH1/PH2
   at rest); sample V(VOP) - V(VON) with the column ADC. This is the test mode's output, which carries the searches'
   quarter step: add a quarter of a step (about 0.26 mV) to it; step 7's normal frame at the fused code reads the
   residual itself. Reject the row beyond +/-3 mV (the specification's residual).
7. Fuse the code into FUSE[4:0], set TEST = 0 (normal mode: T4..T0 = FUSE) and run a normal frame with the
   transmitter off: the held output is the offset after trim in the normal frame.

**Why the test mode's output sits a quarter step low.** Each search ends on the highest code below its trip point,
so the mean of the two (rounded half up, the specification's rule) would lean a quarter code low on average. In test
mode a 5 fF half unit on SUMN moves to VTH with TRIMEN (a quarter of a step, since a code moves one 10 fF unit on
each array), so the searches end a quarter step high and the kept code is centred on the best code: about an eighth
of the rows keep a code one below the best and an eighth one above, the worst rounding 0.75 step (Records, the trim
search over 200 seeded offsets). In normal mode the half unit rests at VTL and a matching half unit on SUMP keeps both
summing nodes equal.

**Noise beside the residual.** No transient shows noise: the test frame's own noise, frozen into the held output
that the searches read (about 0.3 mV rms at the output at 27 C), and the comparator's noise at each decision (about
0.26 mV rms, an estimate) move the kept code in silicon. The model-search record draws both and judges the residual
at the kept code: sigma 0.48 mV and worst 1.26 mV over 200 rows, within the 3 mV row (model, Records).

The code is found at 27 C and 1.8 V (step 1) and holds over supply and temperature because the trim step is a resistor
ratio of a PTAT plus CTAT reference: the step stays within 0.85 to 1.15 mV over corners and samples (extracted core),
and the residual after trim within the 3 mV row at every corner.

Layout of the drawn core
------------------------

.. image:: layout_etv_gate.png

.. image:: layout_etv_cf.png

.. image:: layout_etv_trim.png

Open points
-----------

Listed in the design notes: the stretch rows missed (nonlinearity at tt and ff_hot, 1.81 and 2.52 %; residual at
ss_cold, one sample of ten at 1.98 mV, the drift of the offset found at 27 C and 1.8 V, items 68 and 77; noise_margin
at ff_hot, 392 uV against 320), the rectifier's bandwidth (66.5 to 83.4 MHz against the plan's 100 MHz), the
comparator's common-mode window (0.2 to 0.7 V at ss_cold, 1.1 V at tt), the trim logic's clock power (0.35 mW while
its 56 MHz clock runs, outside the power rows; its clock may stop in normal mode), the extraction of the MIM
capacitors (item 33). The block benches were also run once at ten crossed corners outside the locked three (Records,
the crossed corners), before the mends of the signed-off channel's review; that record was not rerun on the final
circuits.
