// Normal frames of the real-number model: NA channels side by side, each driven by its own transducer at one echo
// amplitude (ALO to AHI, evenly spaced), with the column timing of the transistor benches' frames (frame.inc). Prints
// amp_K (V), held_K (V(VOP) - V(VON), the 20 ns mean from the hold start, V) and ain_K (the burst's peak at the
// rectifier's input in the last echo cycle, V) for each channel.
`timescale 1ns/1ps

// The transducer of benches/inc/frame.inc: a 14 MHz tank of Q = QT on each side, driven through RS with bursts of NB
// carrier cycles ending at each echo's peak (AE at cycle start + TE in the even cycles, AB likewise in the odd ones),
// the drive raised by KLOAD as there. The rectifier's input admittance at 14 MHz (CIN, GIN a side, measured by the
// model bench) loads the tank as the transistors' input does. State: x = V(INP) - 0.9 V, the tank's inductor current;
// fourth-order Runge-Kutta on the DT grid.
module etv_xdcr #(
  parameter real DT = 0.1,        // ns
  parameter real AE = 0.1,        // echo amplitude, V differential
  parameter real AB = 0.0,        // background amplitude, V differential
  parameter real TE = 750.0,      // echo peak from the cycle start, ns
  parameter real TFIRST = 300.0,  // first cycle's start, ns
  parameter real TCYC = 1000.0,   // cycle, ns
  parameter real RS = 5.0e3,
  parameter real F0 = 14.0e6,
  parameter real QT = 4.0,
  parameter real NB = 4.0,
  parameter real KLOAD = 1.029,
  parameter real CIN = 61.5e-15,       // F a side
  parameter real GIN = 4.51e-6        // S a side
) (
  output real inp, inn
);
  localparam real PI = 3.14159265358979;
  real ct, lt, taut, kamp, h;
  real x = 0.0, il = 0.0;
  initial begin
    ct = QT / (RS * 2.0 * PI * F0);
    lt = 1.0 / ((2.0 * PI * F0) ** 2 * ct);
    taut = 2.0 * QT / (2.0 * PI * F0);
    kamp = KLOAD / (1.0 - $exp(-NB / (F0 * taut)));
    h = DT * 1e-9;
    inp = 0.9;
    inn = 0.9;
  end
  // one side's share of the drive (half the difference), at time t in s
  function automatic real drive(input real t);
    int k;
    real te;
    k = $rtoi($floor((t - (TFIRST + TE) * 1e-9 + NB / F0) / (TCYC * 1e-9))) + 1;
    te = (TFIRST + (k - 1) * TCYC + TE) * 1e-9;
    if (k < 1 || k > 6 || t < te - NB / F0 || t > te) return 0.0;
    return 0.5 * ((k % 2 == 0) ? AE : AB) * kamp * $sin(2.0 * PI * F0 * (t - te));
  endfunction
  function automatic real dx(input real t, input real xv, input real iv);
    return ((drive(t) - xv) / RS - iv - GIN * xv) / (ct + CIN);
  endfunction
  real t, k1x, k1i, k2x, k2i, k3x, k3i, k4x, k4i;
  always #(DT) begin
    t = $realtime * 1e-9 - h;
    k1x = dx(t, x, il);                                 k1i = x / lt;
    k2x = dx(t + h / 2, x + h / 2 * k1x, il + h / 2 * k1i); k2i = (x + h / 2 * k1x) / lt;
    k3x = dx(t + h / 2, x + h / 2 * k2x, il + h / 2 * k2i); k3i = (x + h / 2 * k2x) / lt;
    k4x = dx(t + h, x + h * k3x, il + h * k3i);         k4i = (x + h * k3x) / lt;
    x = x + h / 6 * (k1x + 2 * k2x + 2 * k3x + k4x);
    il = il + h / 6 * (k1i + 2 * k2i + 2 * k3i + k4i);
    inp = 0.9 + x;
    inn = 0.9 - x;
  end
endmodule

module etv_frame_tb #(
  parameter int  NA = 2,          // channels (amplitudes)
  parameter real ALO = 0.1,       // first echo amplitude, V
  parameter real AHI = 0.4,       // last echo amplitude, V
  parameter real AB = 0.0,        // background amplitude, V
  parameter int  NG = 6,          // gates in the frame (background first), as frame.inc's ngate
  parameter int  CODE = 16,       // trim code
  parameter real TD = 750.0,      // gate delay in each cycle, ns (echo peaks at 750 ns)
  parameter real CIN = 61.5e-15,  // the rectifier's input admittance a side at 14 MHz (model bench, tt)
  parameter real GIN = 4.51e-6,
  // the model's parameters (etv_chan), overridden per corner
  parameter real DT = 0.1,
  parameter real GR = 1.017,
  parameter real CSAT = 1.023,
  parameter real NUT = 0.0452,
  parameter real FR = 81.2e6,
  parameter real TWX = 0.243,
  parameter real RCF = 87.87e-9,
  parameter real CSF = 0.267,
  parameter real AOTA = 6637.0,
  parameter real FU = 41.5e6,
  parameter real ABUF = 0.838,
  parameter real VOB = 0.533,
  parameter real VOS = -15.44e-3,
  parameter real STEP = 0.996e-3,
  parameter real QTM = 0.25,      // the test mode's quarter step (no effect here: the normal frames run with TM low)
  parameter real VOCM = 1.297,
  parameter real VDD = 1.8,
  parameter real VOL = 0.054,
  parameter real VOH = VDD,
  parameter real KCMFB = 0.214,
  parameter real VCMLO = 0.2,
  parameter real VCMHI = 1.1
);
  // frame timing (benches/inc/frame.inc): RST high to 200 ns, TRIMEN from 250 ns, NG 1 us cycles from 300 ns, GATE
  // 71.4 ns centred on TD, SGN high in the even cycles and after the sixth, PH2 pulses of 132.86 ns every 285.71 ns
  // from 152.86 ns ending before the last gate opens; the hold starts 100 ns after the last gate closes
  localparam real TFIRST = 300.0, TCYC = 1000.0, TGATE = 71.4;
  localparam real THOLD = TFIRST + (NG - 1) * TCYC + TD + TGATE / 2 + 100.0;
  localparam real TEND = THOLD + 20.0;
  logic rst = 1'b1, gate = 1'b0, sgn = 1'b0, trimen = 1'b0, ph1 = 1'b0, ph2 = 1'b0;
  logic [4:0] t = CODE[4:0];
  real now, tc, topen;
  int k;
  initial topen = TFIRST + (NG - 1) * TCYC + TD - TGATE / 2;
  always #(DT) begin
    now = $realtime;
    rst = now < 200.0;
    trimen = now >= 250.0;
    k = now < TFIRST ? 0 : $rtoi((now - TFIRST) / TCYC) + 1;
    tc = now - TFIRST - (k - 1) * TCYC;
    gate = k >= 1 && k <= NG && tc >= TD - TGATE / 2 && tc < TD + TGATE / 2;
    sgn = k >= 2 && (k % 2 == 0 || k > 6);
    ph2 = now >= 152.86 && now - 152.86 - 285.71 * $floor((now - 152.86) / 285.71) < 132.86
          && 152.86 + 285.71 * $floor((now - 152.86) / 285.71) + 132.86 < topen - 20.0;
    ph1 = !ph2;
  end

  genvar g;
  generate
    for (g = 0; g < NA; g++) begin : ch
      localparam real A = NA == 1 ? ALO : ALO + (AHI - ALO) * g / (NA - 1);
      real inp, inn, vop, von, sum = 0.0, ain = 0.0;
      int n = 0;
      logic cmpout;
      etv_xdcr #(.DT(DT), .AE(A), .AB(AB), .CIN(CIN), .GIN(GIN)) xd (.inp(inp), .inn(inn));
      // the CMFB starts settled (ECM0 = 0), as the transistor benches seed it
      etv_chan #(.DT(DT), .GR(GR), .CSAT(CSAT), .NUT(NUT), .FR(FR), .TWX(TWX), .RCF(RCF), .CSF(CSF), .AOTA(AOTA),
                 .FU(FU), .ABUF(ABUF), .VOB(VOB), .VOS(VOS), .STEP(STEP), .QTM(QTM), .VOCM(VOCM), .VDD(VDD), .VOL(VOL),
                 .VOH(VOH), .KCMFB(KCMFB), .VCMLO(VCMLO), .VCMHI(VCMHI),
                 .ECM0(0.0))
        dut (.inp(inp), .inn(inn), .rst(rst), .gate(gate), .sgn(sgn), .trimen(trimen), .ph1(ph1), .ph2(ph2),
             .tm(1'b0), .swap(1'b0), .cmpclk(1'b0), .t(t), .vop(vop), .von(von), .cmpout(cmpout));
      always #(DT) begin
        if ($realtime >= THOLD && $realtime < TEND) begin
          sum = sum + (vop - von);
          n = n + 1;
        end
        // the burst's peak at the rectifier's input in the last echo cycle
        if ($realtime >= TFIRST + (NG - 1) * TCYC && (inp - inn > ain || inn - inp > ain))
          ain = inp > inn ? inp - inn : inn - inp;
      end
      initial begin
        #(TEND + DT);
        $display("amp_%0d = %.6e", g, A);
        $display("held_%0d = %.9e", g, sum / n);
        $display("ain_%0d = %.9e", g, ain);
      end
    end
  endgenerate
  initial begin
    #(TEND + 2 * DT);
    $display("frames = %0d", NA);
    $finish;
  end
endmodule
