// Self-checking bench of the trim logic around the channel model (plan: Trim logic; findings K1, K4, K5, R7, L17;
// case S2). A row of channels, each the trim logic driving one real-number channel (model/etv_chan.sv) with its own
// offset and comparator offset, runs one tester sequence in step: reset, normal mode, a test run and its shift-out,
// normal mode again, a test run cut by a reset in search A and the whole run after it, a reset after that result, a
// run whose TEST falls mid-frame, normal mode, a run cut by a reset in search B and the whole run after it, normal
// mode. Each row checks the sequence's timing rules, the searches against their own
// decisions and against the rule of etavel/trim.py, the result and the shift-out, and prints one PASS or FAIL line a
// rule and run; it counts the output bits unknown after each reset. At each result the bench drops the channel's TM
// for a moment (the half unit returns: the normal mode's held output at the kept code, the residual). In the long
// record (NOISY) each row adds the test frame's frozen noise (a test-mode-only offset, through the model's QTM) and
// one comparator noise draw a decision. benches/logic.py writes the rows' cases (logic_cases.svh) and sums the counts.
`timescale 1ns/1ps

module logic_row #(
  parameter int  ID = 0,
  parameter real OS = 0.0,          // the channel's offset with the arrays balanced (code 15.5), V at VOP - VON
  parameter real STEP = 1.0e-3,     // trim step, V a code
  parameter real VCMP = 0.0,        // comparator offset, V
  // the rule of etavel/trim.py for this row (searches and best); -1: not judged (a trip point within the model's
  // margin of a code's held output)
  parameter int  EXP_A = -1,
  parameter int  EXP_B = -1,
  parameter int  EXP_KEPT = -1,
  parameter int  EXP_FLAG = -1,
  parameter int  BEST_LO = 0,       // the best codes by the model's linear law (two where the margin would move it)
  parameter int  BEST_HI = 31,
  parameter real QTM = 0.25,        // the test mode's quarter step (the model's), steps
  // the long record: the test frame's frozen noise (V at VOP - VON, in the test frame only) and the comparator's
  // noise at each of the ten decisions (V, added to VCMP)
  parameter bit  NOISY = 0,
  parameter real FROZEN = 0.0,
  parameter real CN0 = 0.0, CN1 = 0.0, CN2 = 0.0, CN3 = 0.0, CN4 = 0.0,
  parameter real CN5 = 0.0, CN6 = 0.0, CN7 = 0.0, CN8 = 0.0, CN9 = 0.0
) (
  input  logic       clk, rst_n, test, sen,
  input  logic [4:0] fuse,
  input  logic       rst_c, trimen_c, gate_c, sgn_c, ph1_c, ph2_c,
  input  int         cmd, arg,
  input  logic       strobe,
  input  logic       tmdrop,        // 1: the channel's TM low whatever the logic drives (the normal mode's output)
  output logic       cmpclk, done, gate_out,
  output int         fails, xbits
);
  localparam realtime TCLK = 17.857;

  localparam int C_NORMAL = 1;      // normal mode: the pins pass through, t follows the fuse
  localparam int C_RESETQ = 2;      // in reset: normal mode, all test outputs 0
  localparam int C_SOUT = 3;        // sout shows bit arg (0..6) of the shift-out; 7: print its line
  localparam int C_ENDRUN = 4;      // the run's last checks, before test falls
  localparam int C_RESULT = 5;      // print the row's result
  localparam int C_END = 6;         // end of the sequence
  localparam int C_CUTB = 7;        // the last run was cut by a reset in search B
  localparam int C_TESTDROP = 8;    // TEST fell mid-frame a few clocks ago

  // ---- the row: trim logic and channel model --------------------------------------------------------------------
  logic       rst, trimen, gate, sgn, ph1, ph2, tm, swap, flag, sout, cmpout, cmp_model, tm_ch;
  logic [4:0] t;
  real        vop, von;
  real        vin = 0.9;

  etv_trim_ctrl dut (.clk, .rst_n, .test, .sen, .cmpout, .fuse, .rst_c, .trimen_c, .gate_c, .sgn_c, .ph1_c, .ph2_c,
                     .rst, .trimen, .gate, .sgn, .ph1, .ph2, .tm, .swap, .cmpclk, .t, .done, .flag, .sout);
  // the frozen noise is an offset of the test frame alone: the model's test-mode shift carries it
  assign tm_ch = tm & ~tmdrop;
  etv_chan #(.VOS(OS - 15.5 * STEP), .STEP(STEP), .QTM(QTM - FROZEN / STEP), .VCMP(VCMP))
    chan (.inp(vin), .inn(vin), .rst, .gate, .sgn, .trimen, .ph1, .ph2, .tm(tm_ch), .swap, .cmpclk, .t, .vop, .von,
          .cmpout(cmp_model));
  assign gate_out = gate;

  // the long record's comparator: the model's equation (V(IA) - V(IB) > VCMP at CMPCLK's rising edge) with one noise
  // draw a decision, counted from TM's rise
  int   ndec = 0;
  real  cn_now;
  logic cmp_noisy = 1'bx;
  always @(posedge tm) ndec = 0;
  always @(posedge cmpclk) begin
    case (ndec)
      0: cn_now = CN0;  1: cn_now = CN1;  2: cn_now = CN2;  3: cn_now = CN3;  4: cn_now = CN4;
      5: cn_now = CN5;  6: cn_now = CN6;  7: cn_now = CN7;  8: cn_now = CN8;  default: cn_now = CN9;
    endcase
    ndec++;
    if (swap === 1'b0) cmp_noisy <= (vop - von > VCMP + cn_now) ? 1'b1 : 1'b0;
    else if (swap === 1'b1) cmp_noisy <= (von - vop > VCMP + cn_now) ? 1'b1 : 1'b0;
    else cmp_noisy <= 1'bx;
  end
  assign cmpout = NOISY ? cmp_noisy : cmp_model;

  // ---- reporting ---------------------------------------------------------------------------------------------------
  int run = 0;
  initial begin fails = 0; xbits = 0; end

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS row %0d run %0d: %s", ID, run, what);
    else begin
      $display("FAIL row %0d run %0d: %s", ID, run, what);
      fails++;
    end
  endtask

  // ---- reset test: every output known from the reset on (counted per reset) ------------------------------------------
  logic [16:0] outs, xseen;
  int          nreset = 0;
  bit          watching = 0;
  assign outs = {rst, trimen, gate, sgn, ph1, ph2, tm, swap, cmpclk, t, done, flag, sout};

  task automatic end_watch();
    int n = 0;
    if (!watching) return;
    for (int k = 0; k < 17; k++) n += xseen[k];
    xbits += n;
    if (n == 0) $display("PASS reset %0d row %0d: every output known from the reset on", nreset, ID);
    else $display("FAIL reset %0d row %0d: %0d output bits unknown after the reset (mask %b: rst trimen gate sgn ph1 ph2 tm swap cmpclk t4..t0 done flag sout)",
                  nreset, ID, n, xseen);
    watching = 0;
  endtask

  task automatic sample_x();
    for (int k = 0; k < 17; k++) if (outs[k] !== 1'b0 && outs[k] !== 1'b1) xseen[k] = 1'b1;
  endtask

  always @(negedge rst_n) begin
    end_watch();
    nreset++;
    xseen = '0;
    watching = 1;
    #1 sample_x();
  end
  always @(negedge clk) if (watching) sample_x();

  // ---- one test run's monitor ---------------------------------------------------------------------------------------
  bit        in_run = 0, have_result = 0;
  realtime   t_start, t_ph_first, t_rst_fall, t_trimen_rise, t_last_ph, t_last_sgn, t_last_gate_edge;
  realtime   t_gate_rise[1:6];
  realtime   t_gate_close, t_code, t_swap_rise, t_first_cmp;
  int        n_ph_edges, n_ph2_before, n_rst_fall, n_trimen_fall, ngate, ncmp, n_ph_late, n_sgn_late;
  int        bad_overlap, bad_width, bad_period, bad_pattern, bad_sgn_gate, bad_hold, bad_code, bad_swap, bad_trial;
  int        bad_dec, bad_trimen_cmp, bad_sout, bad_gate_early;
  bit        rest_ok, sgn_last_ok;
  logic [4:0] code_ref, trial_now, a_obs, b_obs, kept_obs;
  logic       flag_obs;
  realtime   t_done;

  task automatic start_run();
    run++;
    in_run = 1; have_result = 0;
    t_start = $realtime; t_ph_first = -1; t_rst_fall = -1; t_trimen_rise = -1; t_last_ph = -1; t_last_sgn = -1;
    t_last_gate_edge = -1; t_gate_close = -1; t_code = $realtime; t_swap_rise = -1; t_first_cmp = -1;
    n_ph_edges = 0; n_ph2_before = 0; n_rst_fall = 0; n_trimen_fall = 0; ngate = 0; ncmp = 0; n_ph_late = 0;
    n_sgn_late = 0; bad_overlap = 0; bad_width = 0; bad_period = 0; bad_pattern = 0; bad_sgn_gate = 0; bad_hold = 0;
    bad_code = 0; bad_swap = 0; bad_trial = 0; bad_dec = 0; bad_trimen_cmp = 0; bad_sout = 0; bad_gate_early = 0;
    rest_ok = 0; sgn_last_ok = 0; code_ref = 0; a_obs = 0; b_obs = 0; kept_obs = 0; flag_obs = 0;
  endtask

  always @(posedge tm) if (rst_n === 1'b1) start_run();

  int ncmp_cut = -1;
  always @(negedge rst_n) if (in_run) begin
    $display("INFO row %0d run %0d: cut by a reset after %0d comparisons", ID, run, ncmp);
    ncmp_cut = ncmp;
    in_run = 0;
  end

  // the normal mode's held output at the kept code: sampled where the bench drops the channel's TM, after the
  // test mode's held output just before it
  real held_tm = 0.0;
  always @(posedge tmdrop) held_tm = vop - von;

  // PH1/PH2: running from the start (K5), never high together, at rest from before the last gate (K1)
  always @(ph1 or ph2) if (in_run) begin
    if (t_ph_first < 0) t_ph_first = $realtime;
    t_last_ph = $realtime;
    n_ph_edges++;
    if (ngate >= 6) n_ph_late++;
    if (ph1 === 1'b1 && ph2 === 1'b1) bad_overlap++;
  end
  always @(posedge ph2) if (in_run && t_rst_fall < 0) n_ph2_before++;

  always @(negedge rst) if (in_run && tm === 1'b1) begin
    n_rst_fall++;
    t_rst_fall = $realtime;
  end
  always @(posedge trimen) if (in_run && tm === 1'b1) t_trimen_rise = $realtime;
  always @(negedge trimen) if (in_run && tm === 1'b1) n_trimen_fall++;

  // GATE: six gates of one carrier cycle, 11 clocks apart; SGN low in 1, 3, 5, high in 2, 4, 6, its edges 2 clocks or
  // more from GATE's
  always @(posedge gate) if (in_run) begin
    ngate++;
    if (t_trimen_rise < 0 || t_rst_fall < 0) bad_gate_early++;
    if (ngate <= 6) begin
      t_gate_rise[ngate] = $realtime;
      if (ngate > 1 && ($realtime - t_gate_rise[ngate - 1] < 11 * TCLK - 0.5 || $realtime - t_gate_rise[ngate - 1] > 11 * TCLK + 0.5))
        bad_period++;
      if (sgn !== ((ngate % 2 == 0) ? 1'b1 : 1'b0)) bad_pattern++;
    end
    if (t_last_sgn >= 0 && $realtime - t_last_sgn < 2 * TCLK - 0.5) bad_sgn_gate++;
    t_last_gate_edge = $realtime;
    if (ngate == 6) begin
      // K1: at rest (PH1 high, PH2 low) from at least 20 ns before the last gate opens; S2: SGN high from here
      rest_ok = ph1 === 1'b1 && ph2 === 1'b0 && $realtime - t_last_ph >= 20.0;
      sgn_last_ok = sgn === 1'b1;
    end
  end
  always @(negedge gate) if (in_run) begin
    if ($realtime - t_last_gate_edge < 4 * TCLK - 0.5 || $realtime - t_last_gate_edge > 4 * TCLK + 0.5) bad_width++;
    if (t_last_sgn >= 0 && $realtime - t_last_sgn < 2 * TCLK - 0.5) bad_sgn_gate++;
    t_last_gate_edge = $realtime;
    if (ngate == 6) t_gate_close = $realtime;
  end
  always @(sgn) if (in_run) begin
    if (t_last_gate_edge >= 0 && $realtime - t_last_gate_edge < 2 * TCLK - 0.5) bad_sgn_gate++;
    t_last_sgn = $realtime;
    if (ngate >= 6) n_sgn_late++;
  end

  // code changes, SWAP, comparisons
  always @(t) if (in_run) t_code = $realtime;
  always @(posedge swap) if (in_run) t_swap_rise = $realtime;

  always @(posedge cmpclk) if (in_run) begin
    ncmp++;
    if (t_first_cmp < 0) t_first_cmp = $realtime;
    if (t_gate_close < 0 || $realtime - t_gate_close < 100.0) bad_hold++;
    if ($realtime - t_code < 100.0) bad_code++;
    if (trimen !== 1'b1) bad_trimen_cmp++;
    if (swap !== (ncmp > 5 ? 1'b1 : 1'b0)) bad_swap++;
    if (ncmp == 6 && (t_swap_rise < 0 || $realtime - t_swap_rise < 6 * TCLK - 0.5)) bad_swap++;
    if (ncmp == 1 || ncmp == 6) code_ref = 0;
    // the SAR's trial: the bits kept so far and the next bit, MSB first
    trial_now = code_ref | (5'b10000 >> ((ncmp - 1) % 5));
    if (t !== trial_now) bad_trial++;
  end
  always @(negedge cmpclk) if (in_run && ncmp >= 1 && ncmp <= 10) begin
    if (cmpout !== 1'b0 && cmpout !== 1'b1) bad_dec++;
    // keep the bit unless the output is too high: SWAP = 0 keeps it on CMPOUT = 0, SWAP = 1 on CMPOUT = 1
    if ((ncmp <= 5 && cmpout === 1'b0) || (ncmp > 5 && cmpout === 1'b1)) code_ref = trial_now;
    if (ncmp == 5) a_obs = code_ref;
    if (ncmp == 10) begin
      b_obs = code_ref;
      kept_obs = 5'((6'(a_obs) + 6'(b_obs) + 6'd1) >> 1);
      flag_obs = a_obs == 5'd0 || a_obs == 5'd31 || b_obs == 5'd0 || b_obs == 5'd31;
    end
  end

  // the result
  always @(posedge done) if (in_run) begin
    t_done = $realtime;
    have_result = 1;
    check(ncmp == 10, $sformatf("ten comparisons before the result (%0d)", ncmp));
    check(t_ph_first >= 0 && t_ph_first - t_start < 2 * TCLK,
          "PH1/PH2 start with test mode (K5)");
    check(t_first_cmp >= 0 && t_ph_first >= 0 && t_first_cmp - t_ph_first >= 15000.0,
          $sformatf("warm-up: no CMPCLK before 15 us of PH1/PH2 (first CMPCLK after %.2f us)",
                    (t_first_cmp - t_ph_first) / 1000.0));
    check(n_ph2_before >= 25, $sformatf("warm-up: 25 or more PH2 refreshes before RST falls (%0d)", n_ph2_before));
    check(bad_overlap == 0, "PH1 and PH2 never high together");
    check(n_rst_fall == 1 && t_rst_fall - t_start >= 15000.0, "RST falls once, after the warm-up");
    check(t_trimen_rise >= 0 && t_trimen_rise - t_rst_fall >= 50.0 && n_trimen_fall == 0,
          $sformatf("TRIMEN rises 50 ns or more after RST falls (%.1f ns) and stays high", t_trimen_rise - t_rst_fall));
    check(ngate == 6 && bad_width == 0 && bad_period == 0 && bad_gate_early == 0,
          $sformatf("six gates of 71.4 ns, 196.4 ns apart, after TRIMEN (%0d gates)", ngate));
    check(bad_pattern == 0, "SGN low at gates 1, 3, 5 and high at 2, 4, 6");
    check(bad_sgn_gate == 0, "every SGN edge 2 clocks or more from every GATE edge");
    check(rest_ok && n_ph_late == 0,
          "PH1 high and PH2 low from 20 ns before the last gate opens through every comparison (K1)");
    check(sgn_last_ok && n_sgn_late == 0, "SGN high from the last gate through every comparison (S2)");
    check(bad_hold == 0, "no CMPCLK within 100 ns after the last gate closes");
    check(bad_code == 0, "no CMPCLK within 100 ns after a code change");
    check(bad_trimen_cmp == 0, "TRIMEN high at every comparison");
    check(bad_swap == 0, "SWAP low in search A, high in search B and 6 clocks or more before its first CMPCLK");
    check(bad_trial == 0, "each trial code is the next of a 5-bit SAR from code 0 on the decisions taken");
    check(bad_dec == 0, "every decision known (CMPOUT 0 or 1 where CMPCLK falls)");
    #1;
    check(t === kept_obs, $sformatf("kept code %0d is (A %0d + B %0d + 1) >> 1, rounded half up", t, a_obs, b_obs));
    check(flag === flag_obs, $sformatf("flag %b rises where a search ends at 0 or 31", flag));
    check(swap === 1'b0 && cmpclk === 1'b0 && tm === 1'b1 && trimen === 1'b1, "at the result: SWAP and CMPCLK low, TM and TRIMEN high");
    if (EXP_A >= 0) check(a_obs == EXP_A, $sformatf("search A ends at %0d as the rule puts it (%0d)", a_obs, EXP_A));
    if (EXP_B >= 0) check(b_obs == EXP_B, $sformatf("search B ends at %0d as the rule puts it (%0d)", b_obs, EXP_B));
    if (EXP_KEPT >= 0) check(t === EXP_KEPT, $sformatf("kept code %0d as the rule puts it (%0d)", t, EXP_KEPT));
    if (EXP_FLAG >= 0) check(flag === EXP_FLAG[0], $sformatf("flag %b as the rule puts it (%0d)", flag, EXP_FLAG));
    if (EXP_FLAG == 0)
      check(t >= BEST_LO - 1 && t <= BEST_HI + 1,
            $sformatf("kept code %0d within one code of the best (%0d..%0d)", t, BEST_LO, BEST_HI));
  end

  // ---- checks at the tester's steps ---------------------------------------------------------------------------------
  int normal_n, normal_bad;
  initial begin normal_n = 0; normal_bad = 0; end

  function automatic logic expected_bit(input int k);
    if (k == 0) return flag_obs;
    if (k <= 5) return kept_obs[5 - k];
    return 1'b0;
  endfunction

  always @(posedge strobe) begin
    case (cmd)
      C_NORMAL: begin
        normal_n++;
        if (!(rst === rst_c && trimen === trimen_c && gate === gate_c && sgn === sgn_c && ph1 === ph1_c &&
              ph2 === ph2_c && t === fuse && tm === 1'b0 && swap === 1'b0 && cmpclk === 1'b0 && done === 1'b0 &&
              flag === 1'b0 && sout === 1'b0)) normal_bad++;
        if (arg == 1) begin
          check(normal_bad == 0, $sformatf("normal mode: the six pins pass through, t follows the fuse, TM SWAP CMPCLK DONE FLAG SOUT low (%0d patterns)", normal_n));
          normal_n = 0; normal_bad = 0;
        end
      end
      C_RESETQ:
        check(rst === rst_c && trimen === trimen_c && gate === gate_c && sgn === sgn_c && ph1 === ph1_c &&
              ph2 === ph2_c && t === fuse && tm === 1'b0 && swap === 1'b0 && cmpclk === 1'b0 && done === 1'b0 &&
              flag === 1'b0 && sout === 1'b0, "in reset: normal mode, every test output low");
      C_SOUT:
        if (arg <= 6) begin
          if (sout !== expected_bit(arg)) bad_sout++;
        end else check(bad_sout == 0 && have_result,
                       $sformatf("shift-out: flag %b, kept %05b, then 0, one bit a clock with SEN high", flag_obs, kept_obs));
      C_ENDRUN: begin
        check(have_result, "the run ends with a result");
        if (have_result) begin
          check(t === kept_obs && done === 1'b1 && trimen === 1'b1 && sgn === 1'b1 && ph1 === 1'b1 && ph2 === 1'b0,
                "after the result: t holds the kept code, DONE, TRIMEN and SGN high, PH1/PH2 at rest");
          check(n_ph_late == 0 && n_sgn_late == 0, "no PH or SGN edge from the last gate to the end of the run");
        end
        in_run = 0;
      end
      C_RESULT:
        if (have_result) begin
          check(tm_ch === 1'b0 && tm === 1'b1 && (vop - von) - held_tm > (QTM - FROZEN / STEP) * STEP - 0.02e-3 &&
                (vop - von) - held_tm < (QTM - FROZEN / STEP) * STEP + 0.02e-3,
                $sformatf("TM dropped at the result: the held output rises by the test mode's shift (%.4f mV)",
                          ((vop - von) - held_tm) * 1e3));
          $display("INFO row %0d run %0d: offset %.3f mV comparator %.3f mV frozen %.4f mV A %0d B %0d test_mv %.4f kept %0d flag %b best %0d..%0d residual_mv %.4f",
                   ID, run, OS * 1e3, VCMP * 1e3, FROZEN * 1e3, a_obs, b_obs, held_tm * 1e3, t, flag, BEST_LO,
                   BEST_HI, (vop - von) * 1e3);
        end
      C_CUTB:
        check(ncmp_cut >= 6 && ncmp_cut <= 9, $sformatf("the reset fell in search B (after %0d comparisons)", ncmp_cut));
      C_TESTDROP: begin
        check(in_run && ngate >= 1 && ngate < 6 && ncmp == 0,
              $sformatf("TEST fell mid-frame (after %0d gates, %0d comparisons)", ngate, ncmp));
        check(tm === 1'b0 && swap === 1'b0 && cmpclk === 1'b0 && done === 1'b0 && flag === 1'b0 && sout === 1'b0 &&
              t === fuse && rst === rst_c && trimen === trimen_c && gate === gate_c && sgn === sgn_c &&
              ph1 === ph1_c && ph2 === ph2_c,
              "TEST dropped: back to normal mode, every test output low, no result, the pins pass through");
        $display("INFO row %0d run %0d: TEST dropped after %0d gates", ID, run, ngate);
        in_run = 0;
      end
      C_END: end_watch();
      default: ;
    endcase
  end
endmodule

module logic_tb #(
  parameter bit FULL = 1,           // 1: the whole sequence; 0: reset and one test run a row (the long search record)
  parameter int ROW0 = 0,           // the first row's number (the long record runs its rows in batches)
  parameter bit NOISY = 0           // 1: the rows' frozen and comparator noise (the long record)
);
`include "logic_cases.svh"          // NROW and the rows' cases, written by benches/logic.py

  localparam realtime TCLK = 17.857;  // 56 MHz
  localparam int C_NORMAL = 1, C_RESETQ = 2, C_SOUT = 3, C_ENDRUN = 4, C_RESULT = 5, C_END = 6, C_CUTB = 7;
  localparam int C_TESTDROP = 8;

  logic       clk = 1'b0, rst_n, test = 1'b0, sen = 1'b0, strobe = 1'b0, tmdrop = 1'b0;
  logic [4:0] fuse = 5'd0;
  logic       rst_c = 1'b0, trimen_c = 1'b0, gate_c = 1'b0, sgn_c = 1'b0, ph1_c = 1'b0, ph2_c = 1'b0;
  int         cmd = 0, arg = 0;
  logic [NROW-1:0] cmpclk_v, done_v, gate_v;
  int         nfail [NROW];
  int         nx [NROW];

  always #(TCLK / 2) clk = ~clk;

  genvar i;
  for (i = 0; i < NROW; i++) begin : row
    logic_row #(.ID(ROW0 + i), .OS(os_of(i)), .STEP(1.0e-3), .VCMP(vcmp_of(i)), .EXP_A(exp_a_of(i)), .EXP_B(exp_b_of(i)),
                .EXP_KEPT(exp_kept_of(i)), .EXP_FLAG(exp_flag_of(i)), .BEST_LO(best_lo_of(i)), .BEST_HI(best_hi_of(i)),
                .NOISY(NOISY), .FROZEN(frozen_of(i)), .CN0(cn_of(10 * i)), .CN1(cn_of(10 * i + 1)),
                .CN2(cn_of(10 * i + 2)), .CN3(cn_of(10 * i + 3)), .CN4(cn_of(10 * i + 4)), .CN5(cn_of(10 * i + 5)),
                .CN6(cn_of(10 * i + 6)), .CN7(cn_of(10 * i + 7)), .CN8(cn_of(10 * i + 8)), .CN9(cn_of(10 * i + 9)))
      u (.clk, .rst_n, .test, .sen, .fuse, .rst_c, .trimen_c, .gate_c, .sgn_c, .ph1_c, .ph2_c, .cmd, .arg, .strobe,
         .tmdrop, .cmpclk(cmpclk_v[i]), .done(done_v[i]), .gate_out(gate_v[i]), .fails(nfail[i]), .xbits(nx[i]));
  end

  task automatic tell(input int c, input int a);
    cmd = c; arg = a;
    #0.1 strobe = 1'b1;
    #0.1 strobe = 1'b0;
  endtask

  task automatic clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  // normal mode: a few patterns of the column timing's pins and the fuse
  task automatic normal_patterns();
    logic [10:0] pats [6];
    pats[0] = 11'b000000_00000; pats[1] = 11'b111111_11111; pats[2] = 11'b101010_10101;
    pats[3] = 11'b010101_01010; pats[4] = 11'b100001_10000; pats[5] = 11'b011110_00111;
    for (int p = 0; p < 6; p++) begin
      @(negedge clk);
      {rst_c, trimen_c, gate_c, sgn_c, ph1_c, ph2_c, fuse} = pats[p];
      #2 tell(C_NORMAL, p == 5);
    end
    @(negedge clk);
    {rst_c, trimen_c, gate_c, sgn_c, ph1_c, ph2_c, fuse} = '0;
  endtask

  // wait for every row's result, at most 30 us; then drop the channels' TM for 100 ns and read the normal mode's
  // held output at the kept code
  task automatic wait_done();
    fork : w
      wait (&done_v);
      #30000;
    join_any
    disable w;
    #100 tmdrop = 1'b1;
    #100 tell(C_RESULT, 0);
    tmdrop = 1'b0;
    #100;
  endtask

  task automatic shift_out();
    for (int k = 0; k <= 6; k++) begin
      @(negedge clk) tell(C_SOUT, k);
      @(negedge clk) tell(C_SOUT, k);       // SEN low: no shift
      sen = 1'b1;
      @(negedge clk) sen = 1'b0;
    end
    tell(C_SOUT, 7);                        // the shift-out's line
  endtask

  int total_fail, total_x;
  initial begin
    // power-up: every register unknown, the inputs known, reset asserted before the first clock edge
    rst_n = 1'bx;
    #2 rst_n = 1'b0;
    #2 tell(C_RESETQ, 0);
    clocks(4);
    rst_n = 1'b1;
    clocks(4);
    if (FULL) normal_patterns();
    // test run 1
    #3 test = 1'b1;
    wait_done();
    if (FULL) shift_out();
    tell(C_ENDRUN, 0);
    if (FULL) begin
      test = 1'b0;
      clocks(4);
      normal_patterns();
      // test run 2, cut by a reset in search A, then a whole run with test still high
      #3 test = 1'b1;
      repeat (3) @(posedge cmpclk_v[0]);
      #30 rst_n = 1'b0;
      #2 tell(C_RESETQ, 0);
      clocks(3);
      rst_n = 1'b1;
      wait_done();
      shift_out();
      tell(C_ENDRUN, 0);
      // a reset after the result, TEST still high: every output known and low in reset. The run that follows has its
      // TEST dropped mid-frame (after the third gate): back to normal mode within a few clocks, no result
      #30 rst_n = 1'b0;
      #2 tell(C_RESETQ, 0);
      clocks(3);
      rst_n = 1'b1;
      repeat (3) @(negedge gate_v[0]);
      #20 test = 1'b0;
      clocks(6);
      tell(C_TESTDROP, 0);
      normal_patterns();
      // a run cut by a reset in search B (after seven comparisons), then the whole run after it
      #3 test = 1'b1;
      repeat (7) @(posedge cmpclk_v[0]);
      #30 rst_n = 1'b0;
      #2 tell(C_RESETQ, 0);
      tell(C_CUTB, 0);
      clocks(3);
      rst_n = 1'b1;
      wait_done();
      shift_out();
      tell(C_ENDRUN, 0);
      test = 1'b0;
      clocks(4);
      normal_patterns();
    end
    tell(C_END, 0);
    #1;
    total_fail = 0; total_x = 0;
    for (int k = 0; k < NROW; k++) begin total_fail += nfail[k]; total_x += nx[k]; end
    $display("RESULT rows %0d failed_checks %0d unknown_bits %0d", NROW, total_fail, total_x);
    $finish;
  end
endmodule
