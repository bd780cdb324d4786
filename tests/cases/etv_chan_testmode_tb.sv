// Test mode of the real-number model (etv_chan): after a CMFB warm-up and one test frame, the held output with TRIMEN
// high is VOS + STEP x code with TM low (held0, held20) and a quarter step lower with TM high (held0tm, held20tm: the
// half unit, QTM = 0.25), and the comparator trips at VCMP (SWAP low) and -VCMP (SWAP high). Prints name = value.
`timescale 1ns/1ps
module etv_chan_testmode_tb #(
  parameter int WARM = 30         // PH2 refreshes before the test frame
);
  real inp = 0.9, inn = 0.9, vop, von;
  logic rst = 1'b1, gate = 1'b0, sgn = 1'b0, trimen = 1'b0, ph1 = 1'b0, ph2 = 1'b0, tm = 1'b1, swap = 1'b0;
  logic cmpclk = 1'b0, cmpout;
  logic [4:0] t = 5'd0;
  etv_chan #(.VOS(-12e-3), .STEP(1.0e-3), .VCMP(0.5e-3), .VOB(0.54)) dut (.*);
  task automatic decide(input logic sw, input logic [4:0] code, output logic d);
    swap = sw;
    t = code;
    #120;
    cmpclk = 1'b1;
    #36;
    cmpclk = 1'b0;
    #1;
    d = cmpout;
  endtask
  logic d;
  initial begin
    // a decision before any refresh: the outputs sit at VSS, outside the comparator's common-mode range
    #10;
    cmpclk = 1'b1;
    #36;
    cmpclk = 1'b0;
    #1;
    $display("cold_x = %0d", cmpout === 1'bx);
    repeat (WARM) begin
      ph1 = 1'b1; #125; ph1 = 1'b0; #18; ph2 = 1'b1; #125; ph2 = 1'b0; #18;
    end
    ph1 = 1'b1;
    $display("cm_mv = %.4f", 1000.0 * (vop + von) / 2);
    #200 rst = 1'b0;
    #60 trimen = 1'b1;
    repeat (6) begin
      #62 gate = 1'b1;
      #71.4 gate = 1'b0;
      #62 sgn = ~sgn;
    end
    sgn = 1'b1;
    #200;
    $display("held0tm_mv = %.5f", 1000.0 * (vop - von));
    // TM falls in the hold (the gate is shut): the half unit returns, and the held output is the normal mode's
    tm = 1'b0;
    #50;
    $display("held0_mv = %.5f", 1000.0 * (vop - von));
    t = 5'd20;
    #50;
    $display("held20_mv = %.5f", 1000.0 * (vop - von));
    tm = 1'b1;
    #50;
    $display("held20tm_mv = %.5f", 1000.0 * (vop - von));
    // the decisions in test mode: code 12 holds -0.25 mV, code 13 0.75 mV, code 11 -1.25 mV
    // code 12: below VCMP = 0.5 mV (CMPOUT 0); code 13: above (1)
    decide(1'b0, 5'd12, d); $display("a12 = %0d", d);
    decide(1'b0, 5'd13, d); $display("a13 = %0d", d);
    // SWAP high: CMPOUT = 1 when VOP - VON < -VCMP: code 11 gives 1, code 12 gives 0
    decide(1'b1, 5'd11, d); $display("b11 = %0d", d);
    decide(1'b1, 5'd12, d); $display("b12 = %0d", d);
    $finish;
  end
endmodule
