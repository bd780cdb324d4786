// Real-number model of one Etavel channel: one module a block, each written as the block's equations, and the top
// module etv_chan with the channel's pins. Every block steps its real state on an explicit loop of DT = 0.1 ns, and
// the model runs in Icarus Verilog (-g2012). The parameters' defaults are the model bench's figures at tt; the bench
// measures them again at each corner from block runs.
`timescale 1ns/1ps

// ---- etv_rect: gain stage (compression, one pole) and weak-inversion max pair with its replica ------------------
// The gain stage gives tanh(CSAT.GR.v)/CSAT for v = V(INP) - V(INN) (GR.v below its compression, 1/CSAT at most),
// through one pole at FR: x. The max pair follows the larger of x and -x softly:
// RECT - REP = NUT.ln(exp(x/NUT) + exp(-x/NUT)) - NUT.ln 2, the soft maximum less the replica's rest value (the
// transfer's intercept, finding K3); for a large |x| it is |x| - NUT.ln 2. GR: V of RECT - REP per V of
// |INP - INN|; NUT: n.UT of the max pair at RECT, V. TM shorts the inputs.
module etv_rect #(
  parameter real DT = 0.1,        // time step, ns
  parameter real GR = 1.017,        // small-signal gain, V/V
  parameter real CSAT = 1.023,      // the gain stage's compression, 1/V (0: none)
  parameter real NUT = 0.0452,     // n.UT of the max pair, V
  parameter real FR = 81.2e6        // the gain stage's pole, Hz
) (
  input  real  inp, inn,
  input  logic tm,
  output real  vr                 // RECT - REP, V
);
  real v, xs, x = 0.0;
  real kpole;
  initial begin
    kpole = 1.0 - $exp(-2.0 * 3.14159265358979 * FR * DT * 1e-9);
    vr = 0.0;
  end
  always #(DT) begin
    v = tm === 1'b1 ? 0.0 : inp - inn;
    xs = CSAT > 0.0 ? $tanh(CSAT * GR * v) / CSAT : GR * v;
    x = x + kpole * (xs - x);
    vr = NUT * $ln($exp(x / NUT) + $exp(-x / NUT)) - NUT * $ln(2.0);
  end
endmodule

// ---- etv_gate: the gate window and the commutator ------------------------------------------------------------------
// While the window is open, RECT - REP drives Ra/Rb into the summing nodes with the commutator's sign (SGN high: +1,
// the echo cycles; SGN low: -1, the background cycles); while it is shut nothing flows. The window is GATE's high time
// stretched by TWX (ns) at its close: the charge in the resistors' own capacitance, which empties into the summing
// nodes after the switches open, adds to the signal's charge as a longer window would (a negative TWX opens it late).
// The output vg is the voltage across R; gon tells the integrator that R is connected.
module etv_gate #(
  parameter real DT = 0.1,        // time step, ns
  parameter real TWX = 0.243        // window stretch, ns
) (
  input  real  vr,
  input  logic gate, sgn,
  output real  vg,
  output logic gon
);
  real t_rise = -1e9, t_fall = -1e9;
  logic gate_last = 1'b0;
  initial begin
    vg = 0.0;
    gon = 1'b0;
  end
  always #(DT) begin
    if (gate === 1'b1 && gate_last !== 1'b1) t_rise = $realtime;
    if (gate !== 1'b1 && gate_last === 1'b1) t_fall = $realtime;
    gate_last = gate;
    gon = TWX >= 0.0 ? (gate === 1'b1 || $realtime - t_fall < TWX) : (gate === 1'b1 && $realtime - t_rise >= -TWX);
    vg = gon ? (sgn === 1'b1 ? vr : -vr) : 0.0;
  end
endmodule

// ---- etv_trim: the two capacitor arrays --------------------------------------------------------------------------
// With TRIMEN low every bottom plate sits at VTL and the arrays balance; with TRIMEN high the code's units of the
// P array and the others of the N array move to VTH, so the output moves by STEP.(code - 15.5) at VOP - VON. In test
// mode (TM high) the N array's half unit moves to VTH too: QTM.STEP less, a quarter step, which centres the searches
// (etavel/trim.py). The charge moves in when TRIMEN rises and at once on a code or TM change while TRIMEN is high.
module etv_trim #(
  parameter real STEP = 0.996e-3,   // the trim step at VOP - VON, V a code
  parameter real QTM = 0.25         // the test mode's shift, steps (the half unit over two units; blk_trim at tt 0.26)
) (
  input  logic       trimen, tm,
  input  logic [4:0] t,
  output real        vt           // the arrays' share of the held output at VOP - VON, V
);
  // an unknown TRIMEN, TM or code pin leaves the arrays' charge unknown: NaN, which the comparator turns into x
  always @* vt = ^{trimen, tm, t} === 1'bx ? $bitstoreal(64'h7ff8000000000000)
                 : trimen === 1'b1 ? STEP * ($itor(t) - 15.5 - (tm === 1'b1 ? QTM : 0.0)) : 0.0;
endmodule

// ---- etv_ota with etv_cf: the integrator, its reset and the SC CMFB ----------------------------------------------
// Differential quantities, each side alike: e the summing nodes, y = V(OUTP) - V(OUTN). The OTA has a DC gain AOTA
// and a unity-gain frequency FU (one pole): dy/dt = wu.e - (wu/AOTA).y. Charge at the summing nodes, divided by Cf
// (CSF = Cs/Cf, RCF = R.Cf):
//   (1 + CSF).de/dt = vg/RCF - e/RCF (only while the gate's window is open) - dy/dt.
// So while a gate integrates, e = u/(1 + wu.RCF) of the input is lost (3.5 % at 50 MHz, 88 ns). RST high: y = e = 0.
// The trim arrays' share lands on y at once on every change (TRIMEN rising, a code change); when RST falls the
// channel's own offset VOS + 15.5.STEP (the held output with the arrays balanced) lands on y. VOS and STEP are
// stated at VOP - VON, so they are divided by ABUF here. CMFB: the outputs' common mode starts ECM0 from VOCM (at VSS
// after power-up, finding K5); each rising edge of PH2 removes KCMFB of its error. Each output is clipped to VOL..VOH.
module etv_ota #(
  parameter real DT = 0.1,        // time step, ns
  parameter real RCF = 87.87e-9,     // R.Cf, s (Ra with its switch and commutator, Cf = 4 pF)
  parameter real CSF = 0.267,      // the summing nodes' capacitance to ground over Cf
  parameter real AOTA = 6637.0,   // the OTA's DC gain, V/V
  parameter real FU = 41.5e6,       // the OTA's unity-gain frequency with its loads, Hz
  parameter real ABUF = 0.838,     // the buffer's gain
  parameter real VOS = -15.44e-3,  // held VOP - VON at code 0 with TRIMEN high, V
  parameter real STEP = 0.996e-3,   // trim step at VOP - VON, V
  parameter real VOCM = 1.297,      // the CMFB's target common mode, V (VDD - 0.5 V)
  parameter real KCMFB = 0.214,   // share of the common-mode error removed by one PH2 refresh
  parameter real ECM0 = -1.3,     // the common-mode error at power-up, V (outputs at VSS: -VOCM)
  parameter real VOL = 0.054,     // lowest output, V (the model bench's OTA run at the corner)
  parameter real VOH = 1.8        // highest output, V (the same run: VDD, where the pfet loads pull it)
) (
  input  real  vg, vt,
  input  logic rst, gon, ph2,
  output real  outp, outn         // V
);
  real y = 0.0, e = 0.0, dy, de, h, wu;
  real ecm;                       // common-mode error, V
  real vt_last = 0.0;
  logic rst_last = 1'b1;
  logic ph2_last = 1'b0;
  initial begin
    ecm = ECM0;
    outp = 0.0;
    outn = 0.0;
    h = DT * 1e-9;
    wu = 2.0 * 3.14159265358979 * FU;
  end
  always #(DT) begin
    if (rst === 1'b1) begin
      y = 0.0;
      e = 0.0;
    end else begin
      if (rst_last === 1'b1) y = (VOS + 15.5 * STEP) / ABUF;
      dy = wu * e - wu / AOTA * y;
      de = ((gon === 1'b1 ? (vg - e) / RCF : 0.0) - dy) / (1.0 + CSF);
      y = y + h * dy;
      e = e + h * de;
      y = y + (vt - vt_last) / ABUF;
    end
    vt_last = vt;
    rst_last = rst;
    if (ph2 === 1'b1 && ph2_last !== 1'b1) ecm = ecm * (1.0 - KCMFB);
    ph2_last = ph2;
    outp = VOCM + ecm + 0.5 * y;
    outn = VOCM + ecm - 0.5 * y;
    if (outp > VOH) outp = VOH;
    if (outp < VOL) outp = VOL;
    if (outn > VOH) outn = VOH;
    if (outn < VOL) outn = VOL;
  end
endmodule

// ---- etv_buf: two source followers -------------------------------------------------------------------------------
// V(VOP) = VOB + ABUF.(V(OUTP) - VOCM), at or above VSS (the sink pulls a follower that is off to VSS).
module etv_buf #(
  parameter real ABUF = 0.838,     // gain, V(VOP) - V(VON) over V(OUTP) - V(OUTN) within +/-0.5 V, into 2 pF a side
  parameter real VOB = 0.533,      // the follower's output at OUTP = VOCM, V
  parameter real VOCM = 1.297
) (
  input  real outp, outn,
  output real vop, von
);
  always @* begin
    vop = VOB + ABUF * (outp - VOCM);
    von = VOB + ABUF * (outn - VOCM);
    if (vop < 0.0) vop = 0.0;
    if (von < 0.0) von = 0.0;
  end
endmodule

// ---- etv_cmp: input swap, clocked comparator and SR latch ----------------------------------------------------------
// At CMPCLK's rising edge: IA = VOP, IB = VON (SWAP low) or crossed (SWAP high); CMPOUT = 1 when V(IA) - V(IB) >
// VCMP, else 0, held until the next rising edge. The decision is unknown (x) while an input lies outside the
// pfet pair's common-mode range VCMLO..VCMHI or is unknown itself (NaN), or SWAP is unknown.
module etv_cmp #(
  parameter real VCMP = 0.0,      // input offset, V (trip point of V(IA) - V(IB))
  parameter real VCMLO = 0.2,     // common-mode range, V (the model bench's comparator copies)
  parameter real VCMHI = 1.1
) (
  input  real  vop, von,
  input  logic swap, cmpclk,
  output logic cmpout
);
  real ia, ib;
  initial cmpout = 1'bx;
  always @(posedge cmpclk) begin
    ia = swap === 1'b1 ? von : vop;
    ib = swap === 1'b1 ? vop : von;
    if (swap !== 1'b0 && swap !== 1'b1) cmpout <= 1'bx;
    else if (ia != ia || ib != ib || ia < VCMLO || ia > VCMHI || ib < VCMLO || ib > VCMHI) cmpout <= 1'bx;
    else cmpout <= (ia - ib > VCMP) ? 1'b1 : 1'b0;
  end
endmodule

// ---- etv_chan: the channel ---------------------------------------------------------------------------------------
// The defaults are the model bench's figures at tt (27 C, 1.8 V, extracted core); the bench sets them per corner.
// PH1 is taken and unused: the model's CMFB refreshes on PH2's rising edge alone.
module etv_chan #(
  parameter real DT = 0.1,        // time step, ns
  parameter real GR = 1.017,      // rectifier: small-signal gain, V of RECT - REP per V of |INP - INN|
  parameter real CSAT = 1.023,    // rectifier: the gain stage's compression, 1/V
  parameter real NUT = 0.0452,    // rectifier: n.UT of the max pair, V
  parameter real FR = 81.2e6,     // rectifier: the gain stage's pole, Hz
  parameter real TWX = 0.243,       // gate: window stretch, ns
  parameter real RCF = 87.87e-9,   // integrator: R.Cf, s
  parameter real CSF = 0.267,     // integrator: summing-node capacitance over Cf
  parameter real AOTA = 6637.0,   // integrator: the OTA's DC gain
  parameter real FU = 41.5e6,     // integrator: the OTA's unity-gain frequency, Hz
  parameter real ABUF = 0.838,    // buffer: gain
  parameter real VOB = 0.533,     // buffer: output at OUTP = VOCM, V
  parameter real VOS = -15.44e-3, // held V(VOP) - V(VON) at code 0 with TRIMEN high, V (-15.5 steps: no own offset)
  parameter real STEP = 0.996e-3, // trim step at V(VOP) - V(VON), V
  parameter real QTM = 0.25,      // trim: the test mode's shift of the held output, steps (held a quarter step low)
  parameter real VOCM = 1.297,    // CMFB: target common mode, V
  parameter real KCMFB = 0.214,   // CMFB: share of the common-mode error removed by one PH2 refresh (Cr/(Cr + Cs) is
                                  // 0.25; the OTA run, VOCM stepped, reads the loop's own share over two refreshes)
  parameter real ECM0 = -1.297,   // CMFB: outputs' common mode at power-up less VOCM, V (at VSS); 0: settled
  parameter real VDD = 1.8,       // supply, V: the OTA's highest output follows it
  parameter real VOL = 0.054,     // OTA: lowest output, V (the model bench drives the OTA's outputs apart)
  parameter real VOH = VDD,       // OTA: highest output, V (the same run: the pfet loads pull it to VDD at DC)
  parameter real VCMP = 0.0,      // comparator: input offset, V
  parameter real VCMLO = 0.2,     // comparator: common-mode range, V (right decisions at +/-0.5 mV, model bench,
  parameter real VCMHI = 1.1      // 0.2 to 1.2 V in 0.1 V steps)
) (
  input  real        inp, inn,
  input  logic       rst, gate, sgn, trimen, ph1, ph2, tm, swap, cmpclk,
  input  logic [4:0] t,
  output real        vop, von,
  output logic       cmpout
);
  real vr, vg, vt, outp, outn;
  logic gon;
  etv_rect #(.DT(DT), .GR(GR), .CSAT(CSAT), .NUT(NUT), .FR(FR)) xrect (.inp(inp), .inn(inn), .tm(tm), .vr(vr));
  etv_gate #(.DT(DT), .TWX(TWX)) xgate (.vr(vr), .gate(gate), .sgn(sgn), .vg(vg), .gon(gon));
  etv_trim #(.STEP(STEP), .QTM(QTM)) xtrim (.trimen(trimen), .tm(tm), .t(t), .vt(vt));
  etv_ota #(.DT(DT), .RCF(RCF), .CSF(CSF), .AOTA(AOTA), .FU(FU), .ABUF(ABUF), .VOS(VOS), .STEP(STEP), .VOCM(VOCM),
            .KCMFB(KCMFB), .ECM0(ECM0), .VOL(VOL), .VOH(VOH))
    xota (.vg(vg), .vt(vt), .rst(rst), .gon(gon), .ph2(ph2), .outp(outp), .outn(outn));
  etv_buf #(.ABUF(ABUF), .VOB(VOB), .VOCM(VOCM)) xbuf (.outp(outp), .outn(outn), .vop(vop), .von(von));
  etv_cmp #(.VCMP(VCMP), .VCMLO(VCMLO), .VCMHI(VCMHI))
    xcmp (.vop(vop), .von(von), .swap(swap), .cmpclk(cmpclk), .cmpout(cmpout));
endmodule
