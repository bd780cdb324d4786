// Etavel trim logic (plan: Trim logic; K1, K4, K5, R7). In normal mode it passes the column timing's pins to the
// channel and drives the fused code. In test mode it warms the CMFB up, runs one test frame with the inputs shorted,
// and in that frame's hold runs two 5-bit successive-approximation searches, comparator straight then crossed; it
// keeps their mean rounded half up, flags a search that ends at 0 or 31, and shifts the flag and the code out.
`timescale 1ns/1ps

module etv_trim_ctrl #(
  parameter int WARM = 1024            // warm-up clocks of PH1/PH2 before the test frame: 18.3 us at 56 MHz (datasheet rule: at least 15 us)
) (
  input  logic       clk,              // 56 MHz (17.857 ns): four clocks a 14 MHz carrier cycle
  input  logic       rst_n,            // asynchronous reset, active low
  input  logic       test,             // 1: test mode (warm-up, one test frame, two searches, result, shift-out); 0: normal mode, and back to idle
  input  logic       sen,              // shift enable: once done, each clk with sen = 1 shifts one bit out on sout
  input  logic       cmpout,           // the channel's CMPOUT
  input  logic [4:0] fuse,             // the fused code, used in normal mode
  input  logic       rst_c, trimen_c, gate_c, sgn_c, ph1_c, ph2_c,   // the column timing's pins, passed through in normal mode
  output logic       rst, trimen, gate, sgn, ph1, ph2,               // to the channel's RST TRIMEN GATE SGN PH1 PH2
  output logic       tm, swap, cmpclk,                                // to the channel's TM SWAP CMPCLK (all 0 in normal mode)
  output logic [4:0] t,                                               // to the channel's T4..T0 (fuse in normal mode)
  output logic       done, flag, sout
);

  // ---- timing counts, in clocks of 17.857 ns ----------------------------------------------------------------------
  localparam int PH_HI1  = 6;   // PH1 high in phases 0..6, low in 7; PH2 high in 8..14, low in 15: 16 clocks, 3.5 MHz,
  localparam int PH_LO2  = 8;   // non-overlapping by one clock (K5: the SC CMFB needs about 25 refreshes, WARM gives 64)
  localparam int PH_HI2  = 14;
  localparam int N_RSTH  = 12;  // RST held 214 ns after the warm-up (frame rule: at least 200 ns)
  localparam int N_TRD   = 4;   // TRIMEN rises 71 ns after RST falls (frame rule: at least 50 ns)
  localparam int N_TRF   = 4;   // 71 ns from TRIMEN to the first cycle: the arrays' charge settles before the first gate
  localparam int N_CYC   = 11;  // one test cycle: 196 ns; SGN high from the sixth cycle's start through every comparison
                                // and the result (S2: a chopper swap in the hold would move the held output)
  localparam int G_ON    = 4;   // GATE high in clocks 4..7 of a cycle: 71.4 ns, one carrier cycle; SGN changes at clock 0,
  localparam int G_OFF   = 8;   // 4 clocks from GATE's rise and 3 from its fall in the cycle before
  localparam int C_STOP  = 4;   // PH1/PH2 come to rest from the fifth cycle on: PH1 stays high at its next high phase (at
                                // most 9 clocks later), so the last gate, which opens 15 clocks after this, and the hold
                                // see no PH edge (K1; frame rule: at rest at least 20 ns before the last gate opens)
  localparam int N_SET   = 6;   // a trial code is set 6 clocks (107 ns) before CMPCLK rises: a code step settles in about
                                // 30 ns, and no decision falls within 100 ns of a code change. The first trial starts when
                                // the sixth cycle ends, 3 clocks after the last gate closes: its decision comes 160 ns after
                                // the gate closes (hold rule: at least 100 ns)
  localparam int N_TRIAL = 8;   // CMPCLK high in clocks 6 and 7 of a trial; CMPOUT is taken where CMPCLK falls. Both
                                // searches' ten decisions fit in the test frame's one hold, 1.4 us (K4: a code step
                                // moves the held output at once, so no trial needs a frame of its own)
  localparam int N_SWAP  = 2;   // SWAP rises and the code returns to 0 for 2 clocks before search B's first trial, so SWAP
                                // settles 8 clocks (143 ns) before its first CMPCLK (rule: at least 6 clocks)
  localparam int CW = ($clog2(WARM) > 4) ? $clog2(WARM) : 4;   // holds WARM - 1 and every shorter count

  typedef enum logic [2:0] {
    S_IDLE,   // normal mode: the pins pass through
    S_WARM,   // RST and TM high, PH1/PH2 running, code 0 (K5)
    S_RSTH,   // RST still high after the warm-up
    S_TRD,    // RST low, TRIMEN low
    S_TRF,    // TRIMEN high at code 0, before the first cycle
    S_FRAME,  // six cycles, one gate each; SGN low in cycles 1, 3, 5
    S_SRCH,   // the two searches, trial by trial, and the swap between them (S2: SGN high, K4: all in one hold)
    S_DONE    // kept code on T, flag and shift-out
  } state_t;

  // ---- synchronisers: RST_N clears every register at once and is released on the second clock edge; TEST is taken
  // through two flops; SEN and CMPOUT are sampled on clk's rising edge. In test mode every output to the channel is a
  // register behind the mode mux alone, so it moves on the clock edge without glitches
  logic rsync_q, rst_nq;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_nq, rsync_q} <= 2'b00;
    else        {rst_nq, rsync_q} <= {rsync_q, 1'b1};

  logic test_m, test_s;
  always_ff @(posedge clk or negedge rst_nq)
    if (!rst_nq) {test_s, test_m} <= 2'b00;
    else         {test_s, test_m} <= {test_m, test};

  // ---- sequencer state -----------------------------------------------------------------------------------------------
  state_t      state_q, state_d;
  logic [CW-1:0] cnt_q, cnt_d;       // clocks in the state; in a cycle, its clock; in a trial, its clock
  logic [2:0]  cyc_q, cyc_d;         // cycle of the frame, 0..5
  logic [3:0]  phc_q, phc_d;         // PH phase, 0..15
  logic        srb_q, srb_d;         // 0: search A (SWAP = 0); 1: search B (SWAP = 1)
  logic        gap_q, gap_d;         // the swap's gap between the searches
  logic [2:0]  bit_q, bit_d;         // the bit on trial, 4 down to 0
  logic [4:0]  code_q, code_d;       // the bits kept so far in this search
  logic [4:0]  a_q, a_d;             // the end of search A
  logic [4:0]  kept_q, kept_d;       // (A + B + 1) >> 1
  logic        flg_q, flg_d;         // A or B at 0 or 31
  logic [5:0]  sh_q, sh_d;           // shift-out: flag, kept[4:0]; zeros follow

  logic        ph_rest;              // PH1/PH2 held at rest
  logic        keep;                 // the trial bit stays
  logic [4:0]  trial, b_end, mean;
  logic [5:0]  sh_next;

  assign trial = code_q | (5'b00001 << bit_q);
  // SWAP = 0: CMPOUT = 1 says the held output is above the trip point, too high; SWAP = 1 crosses the inputs, and
  // CMPOUT = 1 says it is below, so the bit stays (etavel/trim.py, sar and searches)
  assign keep  = srb_q ? cmpout : ~cmpout;
  assign b_end = keep ? trial : code_q;
  assign mean  = 5'((6'(a_q) + 6'(b_end) + 6'd1) >> 1);   // the mean of A and B, rounded half up
  assign sh_next = {sh_q[4:0], 1'b0};

  always_comb begin
    state_d = state_q;
    cnt_d   = cnt_q + 1'b1;
    cyc_d   = cyc_q;
    srb_d   = srb_q;
    gap_d   = gap_q;
    bit_d   = bit_q;
    code_d  = code_q;
    a_d     = a_q;
    kept_d  = kept_q;
    flg_d   = flg_q;
    sh_d    = sh_q;
    ph_rest = (state_q == S_FRAME && cyc_q >= 3'(C_STOP)) || state_q == S_SRCH || state_q == S_DONE;
    // at rest PH1 stays high: the phase stops once it reaches PH1's high phases
    phc_d   = (ph_rest && phc_q <= 4'(PH_HI1)) ? phc_q : phc_q + 1'b1;

    case (state_q)
      S_IDLE: begin
        cnt_d = '0;
        phc_d = '0;
        if (test_s) state_d = S_WARM;
      end
      S_WARM:
        if (cnt_q == CW'(WARM - 1)) begin state_d = S_RSTH; cnt_d = '0; end
      S_RSTH:
        if (cnt_q == CW'(N_RSTH - 1)) begin state_d = S_TRD; cnt_d = '0; end
      S_TRD:
        if (cnt_q == CW'(N_TRD - 1)) begin state_d = S_TRF; cnt_d = '0; end
      S_TRF:
        if (cnt_q == CW'(N_TRF - 1)) begin state_d = S_FRAME; cnt_d = '0; cyc_d = '0; end
      S_FRAME:
        if (cnt_q == CW'(N_CYC - 1)) begin
          cnt_d = '0;
          if (cyc_q == 3'd5) begin
            state_d = S_SRCH; srb_d = 1'b0; gap_d = 1'b0; bit_d = 3'd4; code_d = '0;
          end else cyc_d = cyc_q + 1'b1;
        end
      S_SRCH:
        if (gap_q) begin
          if (cnt_q == CW'(N_SWAP - 1)) begin cnt_d = '0; gap_d = 1'b0; end
        end else if (cnt_q == CW'(N_TRIAL - 1)) begin
          // CMPCLK falls at this edge: take the decision
          cnt_d  = '0;
          code_d = b_end;
          if (bit_q != 3'd0) bit_d = bit_q - 1'b1;
          else if (!srb_q) begin
            a_d = b_end; srb_d = 1'b1; gap_d = 1'b1; bit_d = 3'd4; code_d = '0;
          end else begin
            state_d = S_DONE;
            kept_d  = mean;
            flg_d   = (a_q == 5'd0) || (a_q == 5'd31) || (b_end == 5'd0) || (b_end == 5'd31);
            sh_d    = {flg_d, kept_d};
          end
        end
      S_DONE: begin
        cnt_d = '0;
        if (sen) sh_d = sh_next;
      end
      default: state_d = S_IDLE;
    endcase

    // normal mode, or back to it: idle, and every test-mode register cleared
    if (!test_s) begin
      state_d = S_IDLE;
      cnt_d   = '0;
      cyc_d   = '0;
      phc_d   = '0;
      srb_d   = 1'b0;
      gap_d   = 1'b0;
      bit_d   = '0;
      code_d  = '0;
      a_d     = '0;
      kept_d  = '0;
      flg_d   = 1'b0;
      sh_d    = '0;
    end
  end

  // ---- test-mode outputs: decoded from the next state and registered, so they change on the clock edge alone -------
  logic rst_q, trimen_q, gate_q, sgn_q, ph1_q, ph2_q, tm_q, swap_q, cmpclk_q, done_q;
  logic [4:0] t_q;

  always_ff @(posedge clk or negedge rst_nq)
    if (!rst_nq) begin
      state_q <= S_IDLE; cnt_q <= '0; cyc_q <= '0; phc_q <= '0; srb_q <= 1'b0; gap_q <= 1'b0; bit_q <= '0;
      code_q <= '0; a_q <= '0; kept_q <= '0; flg_q <= 1'b0; sh_q <= '0;
      rst_q <= 1'b0; trimen_q <= 1'b0; gate_q <= 1'b0; sgn_q <= 1'b0; ph1_q <= 1'b0; ph2_q <= 1'b0;
      tm_q <= 1'b0; swap_q <= 1'b0; cmpclk_q <= 1'b0; done_q <= 1'b0; t_q <= '0;
    end else begin
      state_q <= state_d; cnt_q <= cnt_d; cyc_q <= cyc_d; phc_q <= phc_d; srb_q <= srb_d; gap_q <= gap_d;
      bit_q <= bit_d; code_q <= code_d; a_q <= a_d; kept_q <= kept_d; flg_q <= flg_d; sh_q <= sh_d;

      tm_q     <= state_d != S_IDLE;
      rst_q    <= state_d == S_WARM || state_d == S_RSTH;
      trimen_q <= state_d == S_TRF || state_d == S_FRAME || state_d == S_SRCH || state_d == S_DONE;
      gate_q   <= state_d == S_FRAME && cnt_d >= CW'(G_ON) && cnt_d < CW'(G_OFF);
      // SGN high in cycles 2, 4, 6 and from the sixth on through every comparison and the result (S2)
      sgn_q    <= (state_d == S_FRAME && cyc_d[0]) || state_d == S_SRCH || state_d == S_DONE;
      ph1_q    <= state_d != S_IDLE && phc_d <= 4'(PH_HI1);
      ph2_q    <= state_d != S_IDLE && phc_d >= 4'(PH_LO2) && phc_d <= 4'(PH_HI2);
      swap_q   <= state_d == S_SRCH && srb_d;
      cmpclk_q <= state_d == S_SRCH && !gap_d && cnt_d >= CW'(N_SET);
      done_q   <= state_d == S_DONE;
      t_q      <= state_d == S_DONE ? kept_d
                : (state_d == S_SRCH && !gap_d) ? (code_d | (5'b00001 << bit_d)) : 5'd0;
    end

  // ---- pins: the column timing and the fuse in normal mode, the sequencer in test mode ---------------------------------
  assign rst    = tm_q ? rst_q    : rst_c;
  assign trimen = tm_q ? trimen_q : trimen_c;
  assign gate   = tm_q ? gate_q   : gate_c;
  assign sgn    = tm_q ? sgn_q    : sgn_c;
  assign ph1    = tm_q ? ph1_q    : ph1_c;
  assign ph2    = tm_q ? ph2_q    : ph2_c;
  assign t      = tm_q ? t_q      : fuse;
  assign tm     = tm_q;
  assign swap   = swap_q;
  assign cmpclk = cmpclk_q;
  assign done   = done_q;
  assign flag   = flg_q;
  assign sout   = sh_q[5];

endmodule
