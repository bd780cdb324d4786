`timescale 1ns/1ps
// The trim bench's tester around the trim logic, for ngspice's d_cosim (Icarus): one input vector, one output vector.
// It clocks the logic at 56 MHz with test mode on from power-up, reads the kept code and flag through the shift-out
// as a tester would, then drops TM for 8 clocks at the kept code (the half unit returns to VTL: the held output
// moves up by the test mode's quarter step and becomes the normal mode's), then takes the channel's code pins and,
// with TM still low, sweeps codes 0 to 31 in the same hold, one every 8 clocks (143 ns), so that the bench finds the
// best code of the normal mode without a second frame.
module etv_trim_tester (
  input  logic [1:0]  din,    // {rst_n, cmpout}: the first node of the ngspice vector is the most significant bit
  output logic [22:0] dout    // see the assign below
);
  localparam real TCLK = 17.857;   // ns: 56 MHz, four clocks a 14 MHz carrier cycle
  localparam int SHIFT = 6;        // shift-out: flag, then the kept code MSB first
  localparam int DWELL = 8;        // clocks a swept code is held

  logic clk = 1'b0;
  always #(TCLK / 2) clk = ~clk;

  logic rst_n, cmpout;
  assign {rst_n, cmpout} = din;

  logic rst, trimen, gate, sgn, ph1, ph2, tm, swap, cmpclk, done, flag, sout;
  logic [4:0] t;
  logic sen;
  etv_trim_ctrl dut (
    .clk, .rst_n, .test(1'b1), .sen, .cmpout, .fuse(5'd0),
    .rst_c(1'b0), .trimen_c(1'b0), .gate_c(1'b0), .sgn_c(1'b0), .ph1_c(1'b0), .ph2_c(1'b0),
    .rst, .trimen, .gate, .sgn, .ph1, .ph2, .tm, .swap, .cmpclk, .t, .done, .flag, .sout);

  // the tester: once done, sample sout, then shift; SHIFT bits in all; then sweep the code pins
  logic [5:0] shifted;              // {flag, kept[4:0]} as read through sout
  logic [3:0] nshift;
  logic tmoff, sweep;
  logic [4:0] code;
  logic [3:0] dwell;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sen <= 1'b0; shifted <= '0; nshift <= '0; tmoff <= 1'b0; sweep <= 1'b0; code <= '0; dwell <= '0;
    end else if (done && nshift < SHIFT) begin
      sen <= 1'b1;
      if (sen) begin
        shifted <= {shifted[4:0], sout};
        nshift <= nshift + 1'b1;
        if (nshift == SHIFT - 1) sen <= 1'b0;
      end
    end else if (done && !tmoff) begin
      tmoff <= 1'b1;                // TM low at the kept code for DWELL clocks
    end else if (tmoff && !sweep) begin
      dwell <= dwell + 1'b1;
      if (dwell == DWELL - 1) begin
        dwell <= '0;
        sweep <= 1'b1;              // code 0 from here, for DWELL clocks
      end
    end else if (sweep) begin
      dwell <= dwell + 1'b1;
      if (dwell == DWELL - 1) begin
        dwell <= '0;
        if (code != 5'd31) code <= code + 1'b1;
      end
    end

  // dout, most significant first as the ngspice instance lists it:
  // rst trimen gate sgn ph1 ph2 tm swap cmpclk t4..t0 done tmoff sweep shifted[5:0]
  assign dout = {rst, trimen, gate, sgn, ph1, ph2, tm & ~tmoff, swap, cmpclk, (sweep ? code : t), done, tmoff, sweep,
                 shifted};
endmodule
