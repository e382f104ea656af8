// tb_logic.sv -- self-checking bench of the lane logic closed around the real-number model.
//
// Chiplet A's tobra_logic drives lane_model's transmitter (its TX side); chiplet B's takes the
// receiver (its RX side). Each is started by its own register write. A's RX side and B's TX
// side, whose links are not modelled here, run on bench clocks. One case a run, chosen by
// +case=NAME; the model's own options (skews, offsets, parameters) come as its plusargs.
// Each run ends with one line "CASE <name> pass" or "CASE <name> FAIL", after "check ..." lines
// for each check made; tobra/logic_bench.py runs the cases and counts them.
// From the model it reads its count of mask violations on trained decisions
// (u_lane.mask_viol_trained), bit 0's CKd (the reset cases) and its delay table
// (lane_pkg::ck_dly_at); case c3 sets the model's CKd-to-CKdb spacing (lane_pkg::ck_spacing_ps)
// between two trainings. Every case ends with the model's own cross-checks as checks, before
// $finish (its counts by assertion and cover property against its plain counts).
// Test hooks: +launch_scale=X scales the model's two launch levels (the eye at the RX pad
// scales with them); B's forwarded clocks pass a gate (rx_clock_on) that the clock cases
// close. Each chiplet's register bus runs on its own TX word clock (A: the model's, B: the
// bench's). +dsk_mv=N writes DESKEW's move (pad mV) before the start (case deskew_no_move).
`timescale 1ps/1fs
module tb_logic;
  import tobra_pkg::*;
  import "DPI-C" function void tb_cov_file(input string name);

  localparam int NB = 8;
  localparam real WORD_PS = 8000.0;

  // ---- the link ------------------------------------------------------------------------------
  logic                  tx_ck250, tx_ck125, rx_ck250, rx_ck125;
  logic [NB-1:0][7:0]    a_tx_d, line_d, inj, rx_q;
  logic                  a_tx_en;
  logic                  model_rx_rst;
  logic [NB-1:0][5:0]    trim_e, trim_o, dly;
  logic                  settle, align, judge;

  // Between A's tx_d and the model: inj flips bits (the checker and error-path cases), and a bit
  // may take its d 1 to 4 ck250 periods late, as if its ser4 divider had started that much later
  // (each bit has its own divider pair): 2 periods put its words a word late (C2).
  logic [4:0][NB-1:0][7:0] d_late;
  int                      late_ck250 [NB];
  always_comb d_late[0] = a_tx_d;
  for (genvar k = 1; k <= 4; k++) begin : g_late
    always @(posedge tx_ck250) d_late[k] <= #(1000ps) d_late[k-1];
  end
  always_comb begin
    for (int b = 0; b < NB; b++) line_d[b] = d_late[late_ck250[b]][b] ^ inj[b];
  end

  // B's forwarded clocks, through the bench's gate (closed only while both are low)
  logic rx_clock_on = 1'b1;
  logic b_rx_ck250, b_rx_ck125;
  assign b_rx_ck250 = rx_ck250 & rx_clock_on;
  assign b_rx_ck125 = rx_ck125 & rx_clock_on;

  lane_model #(.NB(NB)) u_lane (
    .tx_ck250_o (tx_ck250),
    .tx_ck125_o (tx_ck125),
    .tx_d_i     (line_d),
    .tx_en_i    (a_tx_en),
    .rx_ck250_o (rx_ck250),
    .rx_ck125_o (rx_ck125),
    .rx_rst_i   (model_rx_rst),
    .trim_e_i   (trim_e),
    .trim_o_i   (trim_o),
    .dly_i      (dly),
    .settle_i   (settle),
    .align_i    (align),
    .rx_q_o     (rx_q),
    .judge_i    (judge)
  );

  // ---- bench clocks for the sides that are not in the link ------------------------------------
  logic bk250 = 1'b0, bk125 = 1'b0;
  always #(2000ps) bk250 = ~bk250;
  always @(posedge bk250) bk125 <= ~bk125;

  // ---- chiplet A ---------------------------------------------------------------------------------
  logic                a_tx_rst_n, a_rx_rst_n;
  logic [NB-1:0][15:0] a_word, a_rx_word_unused;
  logic [7:0]          a_addr;
  logic [31:0]         a_wdata, a_rdata;
  logic                a_we;
  logic [NB-1:0][5:0]  a_trim_e_unused, a_trim_o_unused, a_dly_unused;
  logic                a_settle_unused, a_align_unused, a_trained_unused;
  logic [3:0]          a_state_unused;
  int unsigned         tx_n;

  // A's data: bit b sends {b ^ 0xA, 1237 n mod 4096} in word n, so the receiver can check each
  // bit's identity, that all bits carry the same n, and that n steps by one
  always @(posedge tx_ck125) tx_n <= tx_n + 1;
  always_comb begin
    for (int b = 0; b < NB; b++) a_word[b] = {4'(b) ^ 4'hA, 12'(tx_n * 1237)};
  end

  tobra_logic #(.NB(NB)) u_a (
    .tx_ck250_i (tx_ck250),  .tx_ck125_i (tx_ck125),  .tx_rst_ni (a_tx_rst_n),
    .tx_word_i  (a_word),    .tx_d_o     (a_tx_d),    .tx_en_o   (a_tx_en),
    .rx_ck250_i (bk250),     .rx_ck125_i (bk125),     .rx_rst_ni (a_rx_rst_n),
    .rx_q_i     ('0),
    .trim_e_o   (a_trim_e_unused), .trim_o_o (a_trim_o_unused), .dly_o (a_dly_unused),
    .settle_o   (a_settle_unused), .align_o  (a_align_unused),
    .rx_word_o  (a_rx_word_unused), .rx_trained_o (a_trained_unused), .rx_state_o (a_state_unused),
    .reg_addr_i (a_addr), .reg_wdata_i (a_wdata), .reg_we_i (a_we), .reg_rdata_o (a_rdata)
  );

  // ---- chiplet B ---------------------------------------------------------------------------------
  logic                b_tx_rst_n, b_rx_rst_n;
  logic [NB-1:0][7:0]  b_tx_d_unused;
  logic                b_tx_en;
  logic [NB-1:0][15:0] b_word;
  logic                b_trained;
  logic [3:0]          b_state;
  logic [7:0]          b_addr;
  logic [31:0]         b_wdata, b_rdata;
  logic                b_we;

  tobra_logic #(.NB(NB)) u_b (
    .tx_ck250_i (bk250),     .tx_ck125_i (bk125),     .tx_rst_ni (b_tx_rst_n),
    .tx_word_i  ('0),        .tx_d_o     (b_tx_d_unused), .tx_en_o (b_tx_en),
    .rx_ck250_i (b_rx_ck250), .rx_ck125_i (b_rx_ck125), .rx_rst_ni (b_rx_rst_n),
    .rx_q_i     (rx_q),
    .trim_e_o   (trim_e),    .trim_o_o   (trim_o),    .dly_o     (dly),
    .settle_o   (settle),    .align_o    (align),
    .rx_word_o  (b_word),    .rx_trained_o (b_trained), .rx_state_o (b_state),
    .reg_addr_i (b_addr), .reg_wdata_i (b_wdata), .reg_we_i (b_we), .reg_rdata_o (b_rdata)
  );

  assign judge = b_trained;

  // +launch_scale=X: both launch levels of the model's driver scaled by X once its parameters
  // are loaded, so that the eye at the RX pad is X times the typical one (the F1 cases)
  real launch_scale = 1.0;
  initial begin
    if ($value$plusargs("launch_scale=%f", launch_scale)) begin
      if (launch_scale <= 0.0) $fatal(1, "tb_logic: +launch_scale must be positive");
      wait (u_lane.go);
      lane_pkg::drv_v1_v = lane_pkg::drv_v1_v * launch_scale;
      lane_pkg::drv_v0_v = lane_pkg::drv_v0_v * launch_scale;
      $display("launch scaled by %.4f: drv_v1 %.2f mV, drv_v0 %.2f mV", launch_scale,
               lane_pkg::drv_v1_v * 1e3, lane_pkg::drv_v0_v * 1e3);
    end
  end

  // B's state as its register block reports it (TX word clock: NO_CLOCK, or the receiver's)
  train_state_e link_state;
  logic         link_trained;
  assign link_state   = u_b.status_state;
  assign link_trained = u_b.status_trained;
  always @(link_state) $display("%0.3f us: B link state %0d", $realtime * 1.0e-6, link_state);

  // B's training, state by state, with the last DESKEW sweep's passing codes as its window
  // search takes them (a sweep starts again at code 0)
  logic [NB-1:0][63:0] pass_map = '0;
  always @(posedge rx_ck125) begin
    if (u_b.u_train_seq.jv_q) begin
      if (u_b.u_train_seq.jc_q == 6'd0) pass_map = '0;
      for (int b = 0; b < NB; b++)
        pass_map[b][u_b.u_train_seq.jc_q] = u_b.u_train_seq.jp_q[b];
    end
  end
  always @(b_state) begin
    $display("%0.3f us: B state %0d", $realtime * 1.0e-6, b_state);
    if (b_state == StAlign || b_state == StDeskewTimeout)
      for (int b = 0; b < NB; b++)
        $display("deskew bit %0d: passing codes %016h (bit c = code c)", b, pass_map[b]);
  end

  // Words from the edge where OFFSET moves every trim from code 0 to code 63 to the first edge at
  // which every slicer's ones-count in train_seq is wholly at the new code (8 a word, or 0 if
  // code 0 gave ones). OFFSET counts from its 7th edge after a move, DESKEW charges errors
  // PipeWords + 3 edges after a move, less one word for the checker's register and one for its
  // history: the RTL needs pipe_words <= PipeWords + 1.
  int pipe_words = -1, pipe_k = 0;
  always @(posedge rx_ck125) begin
    if (u_b.u_train_seq.state_q == StOffset && u_b.u_train_seq.ostep_q == 4'd1) begin
      bit all_new;
      pipe_k++;
      all_new = 1'b1;
      for (int sl = 0; sl < 2 * NB; sl++)
        if (u_b.ones[sl] != (u_b.u_train_seq.n0z_q[sl] ? 4'd8 : 4'd0)) all_new = 1'b0;
      if (all_new && pipe_words < 0) pipe_words = pipe_k;
    end
  end

  // ---- register bus tasks: drive 1 ns after a rise, read 1 ns after the next ------------------
  // A's bus is on A's TX word clock (the model's), B's on B's (the bench's)
  task automatic a_write(input logic [7:0] ad, input logic [31:0] d);
    @(posedge tx_ck125); #1000ps; a_addr = ad; a_wdata = d; a_we = 1'b1;
    @(posedge tx_ck125); #1000ps; a_we = 1'b0;
  endtask

  task automatic b_write(input logic [7:0] ad, input logic [31:0] d);
    @(posedge bk125); #1000ps; b_addr = ad; b_wdata = d; b_we = 1'b1;
    @(posedge bk125); #1000ps; b_we = 1'b0;
  endtask

  task automatic b_read(input logic [7:0] ad, output logic [31:0] d);
    @(posedge bk125); #1000ps; b_addr = ad; b_we = 1'b0;
    @(posedge bk125); #1000ps; d = b_rdata;
  endtask

  // close or open the gate of B's forwarded clocks after a ck250 fall with ck125 low: both are
  // low then until the next ck250 rise, so neither gets a short pulse
  task automatic set_rx_clock(input bit on);
    do @(negedge rx_ck250); while (rx_ck125 != 1'b0);
    rx_clock_on = on;
    if (on) $display("%0.3f us: B's forwarded clock runs", $realtime * 1.0e-6);
    else    $display("%0.3f us: B's forwarded clock stopped", $realtime * 1.0e-6);
  endtask

  // ---- checks ------------------------------------------------------------------------------------
  string case_name;
  int    n_checks, n_failed;

  task automatic check(input string what, input bit ok);
    n_checks++;
    if (!ok) n_failed++;
    $display("check %s %s", what, ok ? "pass" : "FAIL");
  endtask

  task automatic finish_case();
    check_model();
    $display("checks = %0d", n_checks);
    $display("CASE %s %s", case_name, (n_failed == 0 && n_checks > 0) ? "pass" : "FAIL");
    $finish;
  endtask

  // the model's own cross-checks (lane_model's final block makes them only after $finish)
  task automatic check_model();
    $display("model: mask violations with data %0d (assertion) %0d (plain), trained %0d / %0d",
             u_lane.mask_viol_data, u_lane.mask_viol_data_chk, u_lane.mask_viol_trained,
             u_lane.mask_viol_trained_chk);
    $display("model: trained decisions %0d (cover property) %0d (plain), %0d mask windows %s",
             u_lane.trained_covered, u_lane.trained_decisions, u_lane.hist_misses,
             "before the kept segments");
    check("model_assertion_counts", u_lane.mask_viol_data == u_lane.mask_viol_data_chk &&
                                    u_lane.mask_viol_trained == u_lane.mask_viol_trained_chk);
    check("model_cover_count", u_lane.trained_covered == u_lane.trained_decisions);
    check("model_kept_segments", u_lane.hist_misses == 0);
  endtask

  // the model's count of mask violations on decisions made while judge_i is high
  function automatic longint mask_violations();
    return longint'(u_lane.mask_viol_trained);
  endfunction

  bit rel_go = 1'b0;
  real t_tx125;

  // bit 0's CKd in the model, for the reset cases (R1)
  function automatic logic ckd0();
    return u_lane.g_bit[0].u_bit.ckd;
  endfunction

  // reset everything; release the model's RX reset (deser_ld, clk_div) and B's RX reset
  // hold_ps after the TX resets, or, for hold_ps < 0, when a case sets rel_go
  task automatic reset_all(input real hold_ps);
    // the resets start high and fall, so that every asynchronous reset sees its edge
    a_tx_rst_n = 1'b1; a_rx_rst_n = 1'b1; b_tx_rst_n = 1'b1; b_rx_rst_n = 1'b1;
    #(1000ps);
    a_tx_rst_n = 1'b0; a_rx_rst_n = 1'b0; b_tx_rst_n = 1'b0; b_rx_rst_n = 1'b0;
    model_rx_rst = 1'b1;
    a_we = 1'b0; b_we = 1'b0; a_addr = '0; b_addr = '0; a_wdata = '0; b_wdata = '0;
    inj = '0;
    for (int b = 0; b < NB; b++) late_ck250[b] = 0;
    #(20000ps);
    a_tx_rst_n = 1'b1; a_rx_rst_n = 1'b1; b_tx_rst_n = 1'b1;
    if (hold_ps >= 0.0) #(hold_ps * 1ps);
    else wait (rel_go);                // a case picks the instant
    model_rx_rst = 1'b0;
    b_rx_rst_n = 1'b1;
  endtask

  // write train_start on both chiplets, B dt_ps after A (negative: before)
  task automatic start_both(input real dt_ps);
    int ofs;
    // +dsk_mv=N: DESKEW's move written before the start (the reset value otherwise)
    if ($value$plusargs("dsk_mv=%d", ofs)) b_write(RegDskMv, 32'(ofs));
    fork
      begin
        if (dt_ps < 0) #((-dt_ps) * 1ps);
        a_write(RegCtrl, 32'h1);
      end
      begin
        if (dt_ps > 0) #(dt_ps * 1ps);
        b_write(RegCtrl, 32'h1);
      end
    join
  endtask

  // wait until B's register block reports TRAINED or an error state, at most max_us (on B's TX
  // word clock, which runs whether or not the forwarded clock does)
  task automatic wait_done(input real max_us, output bit done);
    real t_end;
    t_end = $realtime + max_us * 1.0e6;
    done = 1'b0;
    while ($realtime < t_end && !done) begin
      @(posedge bk125);
      if (link_state == StTrained || link_state >= StOffsetTimeout) done = 1'b1;
    end
  endtask

  // compare nw received words of all bits with what A sent; returns the words in error
  task automatic check_data(input int nw, output int bad);
    logic [11:0] prev;
    bit          have_prev;
    bad = 0;
    have_prev = 1'b0;
    repeat (nw) begin
      bit ok;
      @(posedge rx_ck125); #1ps;
      ok = 1'b1;
      for (int b = 0; b < NB; b++) begin
        if (b_word[b][15:12] != (4'(b) ^ 4'hA)) ok = 1'b0;
        if (b_word[b][11:0] != b_word[0][11:0]) ok = 1'b0;
      end
      if (have_prev && b_word[0][11:0] != 12'(prev + 12'd1237)) ok = 1'b0;
      prev = b_word[0][11:0];
      have_prev = 1'b1;
      if (!ok) bad++;
    end
  endtask

  // the whole of one training: reset, start both, wait, report
  real train_us;
  task automatic train(input real start_dt_ps, input real hold_ps, output bit trained);
    bit         done;
    logic [31:0] t;
    reset_all(hold_ps);
    #(200000ps);
    start_both(start_dt_ps);
    wait_done(60.0, done);
    trained = done && (b_state == StTrained) && (link_state == StTrained);
    b_read(RegTime, t);
    train_us = real'(t) * WORD_PS * 1.0e-6;
    $display("state = %0d (receiver), %0d (register block)", b_state, link_state);
    $display("train_time_us = %.3f", train_us);
    for (int b = 0; b < NB; b++)
      $display("codes bit %0d: trim_e %0d trim_o %0d dly %0d slip %0d wdelay %0d cut %0d",
               b, trim_e[b], trim_o[b], dly[b], u_b.slip[b], u_b.wdelay[b], u_b.cut[b]);
  endtask

  // trained, then data and mask over nw words
  task automatic check_link(input string tag, input int nw);
    int          bad;
    longint      v1;
    repeat (8) @(posedge rx_ck125);
    check_data(nw, bad);
    v1 = mask_violations();
    $display("%s: words in error %0d of %0d, mask violations %0d", tag, bad, nw, v1);
    check($sformatf("%s_data", tag), bad == 0);
    check($sformatf("%s_mask", tag), v1 == 0);
  endtask

  // ---- the cases ---------------------------------------------------------------------------------
  initial begin
    bit trained;
    logic [31:0] r;
    n_checks = 0;
    n_failed = 0;
    tx_n = 0;
    // the cover property's database is not kept: check_model reads its count
    tb_cov_file("/dev/null");
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("no +case= given");
      $display("CASE none FAIL");
      $finish;
    end

    case (case_name)
      // training to TRAINED, time within the 40 us limit, data and mask after it
      "train": begin
        train(0.0, 80000.0, trained);
        check("trained", trained);
        check("train_time_under_40us", trained && train_us < 40.0);
        check_link("link", 400);
      end
      // the pipeline from a code to the counts that judge it (see pipe_words), measured in
      // OFFSET: the case ends when DESKEW begins
      "pipe": begin
        reset_all(80000.0);
        #(200000ps);
        start_both(0.0);
        wait (b_state == StDeskew || b_state >= StOffsetTimeout);
        $display("state = %0d", b_state);
        check("offset_done", b_state == StDeskew);
        $display("pipe_words = %0d (PipeWords = %0d)", pipe_words, PipeWords);
        check("pipe_measured", pipe_words > 0);
        check("pipe_within_rtl", pipe_words > 0 && pipe_words <= int'(PipeWords) + 1);
      end
      // a slicer's offset beyond its trim range, either side: OFFSET_TIMEOUT, never TRAINED
      "offset_high", "offset_low": begin
        train(0.0, 80000.0, trained);
        check("offset_timeout", b_state == StOffsetTimeout);
        repeat (500) @(posedge rx_ck125);
        check("stays_in_error", b_state == StOffsetTimeout && !b_trained);
      end
      // data on the line during OFFSET: B starts alone while A is sending data
      "line_error": begin
        bit done;
        train(0.0, 80000.0, trained);
        check("first_training", trained);
        b_write(RegCtrl, 32'h1);
        repeat (4) @(posedge rx_ck125);
        wait_done(60.0, done);
        check("line_error", b_state == StLineError);
        repeat (500) @(posedge rx_ck125);
        check("stays_in_error", b_state == StLineError && !b_trained);
      end
      // skews (model plusargs) or start skew: trained, data and mask
      "skews", "slip": begin
        train(0.0, 80000.0, trained);
        check("trained", trained);
        if (case_name == "slip") check("slips_differ", u_b.slip[1] != u_b.slip[0]);
        check_link("link", 400);
      end
      // even and odd windows that disagree (C3): a reference training, then the odd slicer
      // sampling 150 ps late on every bit (the model's CKd-to-CKdb spacing, set by the bench):
      // its window moves 150 ps earlier in CKd, and the centre of the windows' overlap moves
      // 75 ps earlier. A code taken from one slicer alone would not move, or move 150 ps.
      "c3": begin
        logic [NB-1:0][5:0] ref_dly;
        real step_ps, shift_ps;
        train(0.0, 80000.0, trained);
        check("reference_trained", trained);
        ref_dly = dly;
        step_ps = (lane_pkg::ck_dly_at(63) - lane_pkg::ck_dly_at(0)) / 63.0;
        lane_pkg::ck_spacing_ps = lane_pkg::ck_spacing_ps + 150.0;
        train(0.0, 80000.0, trained);
        check("trained", trained);
        for (int b = 0; b < NB; b++) begin
          shift_ps = lane_pkg::ck_dly_at(int'(ref_dly[b])) - lane_pkg::ck_dly_at(int'(dly[b]));
          $display("bit %0d: code %0d -> %0d, %.1f ps earlier (step %.1f ps)", b, ref_dly[b],
                   dly[b], shift_ps, step_ps);
          check($sformatf("overlap_centre_bit%0d", b),
                shift_ps > 75.0 - 2.0 * step_ps && shift_ps < 75.0 + 2.0 * step_ps);
        end
        check_link("link", 400);
      end
      // bit 3's words a word late (its d two ck250 periods late): its marker arrives a word
      // after the others', which take a word of delay (C2)
      "marker": begin
        fork
          begin
            #(10000ps);
            late_ck250[3] = 2;
          end
        join_none
        train(0.0, 80000.0, trained);
        check("trained", trained);
        check("wdelay_on_all_but_bit3", u_b.wdelay == 8'hF7);
        check_link("link", 400);
      end
      // bit 3's words two words late: markers not aligned -> MARKER_TIMEOUT
      "marker_timeout": begin
        fork
          begin
            #(10000ps);
            late_ck250[3] = 4;
          end
        join_none
        train(0.0, 80000.0, trained);
        check("marker_timeout", b_state == StMarkerTimeout);
        repeat (500) @(posedge rx_ck125);
        check("stays_in_error", b_state == StMarkerTimeout && !b_trained);
      end
      // bit 3 inverted while A sends the training word: it never matches -> SLIP_TIMEOUT
      "slip_timeout": begin
        fork
          forever begin
            @(posedge tx_ck125);
            inj[3] = (u_a.tx_mode == TxTrain) ? 8'hFF : 8'h00;
          end
        join_none
        train(0.0, 80000.0, trained);
        check("slip_timeout", b_state == StSlipTimeout);
        repeat (500) @(posedge rx_ck125);
        check("stays_in_error", b_state == StSlipTimeout && !b_trained);
      end
      // bit 3 inverted throughout: its PRBS7 fails at every code -> DESKEW_TIMEOUT
      "deskew_timeout": begin
        fork
          begin
            #(30000ps);
            inj[3] = 8'hFF;
          end
        join_none
        train(0.0, 80000.0, trained);
        check("deskew_timeout", b_state == StDeskewTimeout);
        repeat (500) @(posedge rx_ck125);
        check("stays_in_error", b_state == StDeskewTimeout && !b_trained);
      end
      "start_skew_plus", "start_skew_minus": begin
        real s_ps;
        s_ps = real'(SkewWords) * WORD_PS;
        train(case_name == "start_skew_plus" ? s_ps : -s_ps, 80000.0, trained);
        check("trained", trained);
        check_link("link", 400);
      end
      // the model's RX reset (deser_ld, clk_div) released while CKd is high, or while it is low (R1)
      "rst_ckd_high", "rst_ckd_low": begin
        bit want, lvl;
        want = (case_name == "rst_ckd_high");
        fork
          begin
            // find an edge of CKd after 99 ns, then release 250 ps into the wanted half
            #(99000ps);
            if (want) @(posedge ckd0()); else @(negedge ckd0());
            #(250ps);
            lvl = ckd0();
            rel_go = 1'b1;
            $display("released at %0.1f ps with CKd = %0d", $realtime, lvl);
          end
        join_none
        #(1ps);
        train(0.0, -1.0, trained);
        check("released_in_wanted_half", lvl == want);
        check("trained", trained);
        check_link("link", 400);
      end
      // every phase of the RX dividers against the words: the RX reset released 0 to 7 ns after a
      // TX ck125 rise (the dividers start from reset at the next ck1g rise), a training at each,
      // data compared across all bits (C2, R1)
      "div_phases": begin
        int ph_ns [8];
        bit distinct;
        for (int k = 0; k < 8; k++) begin
          rel_go = 1'b0;
          fork
            begin
              #(25000ps);                  // past reset_all's 21 ns, where it waits
              @(posedge tx_ck125);
              #(k * 1000ps + 250ps);
              rel_go = 1'b1;
            end
          join_none
          train(0.0, -1.0, trained);
          check($sformatf("trained_phase%0d", k), trained);
          check_link($sformatf("phase%0d", k), 128);
          // the RX ck125 rise against the TX ck125 rise before it
          @(posedge tx_ck125);
          t_tx125 = $realtime;
          @(posedge rx_ck125);
          ph_ns[k] = int'(($realtime - t_tx125) / 1000.0) % 8;
          $display("phase %0d: RX ck125 rises %0.1f ps after TX ck125", k, $realtime - t_tx125);
        end
        distinct = 1'b1;
        for (int i = 0; i < 8; i++)
          for (int j = 0; j < i; j++) if (ph_ns[i] == ph_ns[j]) distinct = 1'b0;
        check("eight_distinct_phases", distinct);
      end
      // PRBS7 or PRBS15 from A's generators to B's 16 checkers: no error, then one bit flipped on
      // the line counts 3 (the bit and the two predictions it feeds) in one checker of that bit
      "prbs7", "prbs15": begin
        logic [31:0] mode, cnt;
        int          sum_bit, sum_other;
        mode = (case_name == "prbs15") ? 32'h2 : 32'h0;
        train(0.0, 80000.0, trained);
        check("trained", trained);
        a_write(RegCtrl, 32'h4 | mode);              // A: data phase sends PRBS
        b_write(RegCtrl, mode);                      // B: checkers in that mode
        repeat (20) @(posedge rx_ck125);
        b_write(RegCtrl, 32'h10 | mode);             // clear the counts
        repeat (200) @(posedge rx_ck125);
        sum_other = 0;
        for (int sl = 0; sl < 2 * NB; sl++) begin
          b_read(RegErrBase + 8'(sl), cnt);
          sum_other += int'(cnt);
        end
        $display("errors before injection: %0d", sum_other);
        check("no_errors", sum_other == 0);
        // flip bit 3's sixth bit of one ck250 period: set after the ck250 fall that launches it,
        // clear after the next fall
        @(negedge tx_ck250); #(100ps); inj[3][5] = 1'b1;
        @(negedge tx_ck250); #(100ps); inj[3][5] = 1'b0;
        repeat (50) @(posedge rx_ck125);
        sum_bit = 0;
        sum_other = 0;
        for (int sl = 0; sl < 2 * NB; sl++) begin
          b_read(RegErrBase + 8'(sl), cnt);
          if (sl / 2 == 3) sum_bit += int'(cnt);
          else             sum_other += int'(cnt);
          if (cnt != 0) $display("checker %0d counts %0d", sl, cnt);
        end
        check("injected_counted_3", sum_bit == 3);
        check("others_0", sum_other == 0);
      end
      // the register block: defaults read back, write and read back, codes read, override
      "regs": begin
        logic [31:0] r, w;
        logic [NB-1:0][31:0] codes;
        train(0.0, 80000.0, trained);
        check("trained", trained);
        b_read(RegSettle, r);   check("settle_default", r == 32'(DefSettle));
        b_read(RegIdle, r);     check("idle_default", r == 32'(DefIdle));
        b_read(RegPrbs, r);     check("prbs_default", r == 32'(DefPrbs));
        b_read(RegTrain, r);    check("train_default", r == 32'(DefTrain));
        b_read(RegGuard, r);    check("guard_default", r == 32'(DefGuard));
        b_read(RegMarkWait, r); check("markwait_default", r == 32'(DefMarkWait));
        b_read(RegDskMv, r);    check("dskmv_default", r == 32'(DefDskMv));
        b_read(RegTrimStep, r); check("trimstep_default", r == 32'(DefTrimStep));
        b_read(RegStatus, r);
        check("status_trained", r[3:0] == 4'(StTrained) && r[4] && !r[5]);
        b_write(RegSettle, 32'h0000_5A5A); b_read(RegSettle, r); check("settle_rw", r == 32'h5A5A);
        b_write(RegGuard, 32'h0000_00A5);  b_read(RegGuard, r);  check("guard_rw", r == 32'hA5);
        b_write(RegSettle, 32'(DefSettle)); b_write(RegGuard, 32'(DefGuard));
        b_write(RegCtrl, 32'h6);           b_read(RegCtrl, r);   check("ctrl_rw", r == 32'h6);
        b_write(RegCtrl, 32'h0);
        for (int b = 0; b < NB; b++) begin
          b_read(RegCodeBase + 8'(b), codes[b]);
          check($sformatf("codes_read_bit%0d", b),
                codes[b][5:0] == trim_e[b] && codes[b][13:8] == trim_o[b] &&
                codes[b][21:16] == dly[b] && codes[b][27:24] == u_b.slip[b] &&
                codes[b][28] == u_b.wdelay[b]);
        end
        // override: every bit's found codes written back, bit 4's delay code moved by 32
        for (int b = 0; b < NB; b++) begin
          w = codes[b];
          if (b == 4) w[21:16] = codes[b][21:16] + 6'd32;
          b_write(RegCodeBase + 8'(b), w);
        end
        b_write(RegCtrl, 32'h8);
        repeat (16) @(posedge rx_ck125);           // the controls' crossing to the receiver
        check("override_dly", dly[4] == 6'(codes[4][21:16] + 6'd32));
        check("override_others", trim_e[4] == codes[4][5:0] && trim_o[4] == codes[4][13:8] &&
                                 dly[3] == codes[3][21:16]);
        repeat (16) @(posedge bk125);              // and the status's back
        b_read(RegCodeBase + 8'd4, r);
        check("override_read", r[21:16] == 6'(codes[4][21:16] + 6'd32));
        b_write(RegCtrl, 32'h0);
        repeat (16) @(posedge rx_ck125);
        check("override_released", dly[4] == codes[4][21:16]);
      end
      // F1: the eye at the RX pad made small by +launch_scale (the bench sets it from the model's
      // typical eye). eye_limit, an eye near the specification's 80 mV: trained on the first
      // sweep (no bit at half the move), data and mask clean. eye_retry, an eye the first sweep
      // finds no window in: trained by the sweep at half the move on every bit, data clean (the
      // mask is not asked of an eye under its 40 mV). eye_too_small: no window at either move,
      // DESKEW_TIMEOUT after both sweeps, never TRAINED. deskew_no_move (+dsk_mv=0): a move of
      // 0 mV passes every code, a run longer than a UI, which is no window: DESKEW_TIMEOUT.
      "eye_limit", "eye_retry": begin
        train(0.0, 80000.0, trained);
        check("trained", trained);
        check("train_time_under_40us", trained && train_us < 40.0);
        b_read(RegStatus, r);
        $display("status %08h: windows at half the move %02h", r, r[31:24]);
        if (case_name == "eye_limit") begin
          check("first_sweep", r[31:24] == 8'h00);
          check_link("link", 400);
        end else begin
          int bad;
          check("second_sweep", r[31:24] == 8'hFF);
          repeat (8) @(posedge rx_ck125);
          check_data(400, bad);
          $display("link: words in error %0d of 400, mask violations %0d (not judged)", bad,
                   mask_violations());
          check("link_data", bad == 0);
        end
      end
      "eye_too_small", "deskew_no_move": begin
        bit ever_trained;
        ever_trained = 1'b0;
        fork
          forever begin
            @(posedge bk125);
            if (link_trained || b_trained) ever_trained = 1'b1;
          end
        join_none
        train(0.0, 80000.0, trained);
        check("deskew_timeout", b_state == StDeskewTimeout && link_state == StDeskewTimeout);
        check("swept_twice", u_b.u_train_seq.dretry_q == 1'b1);
        repeat (500) @(posedge rx_ck125);
        b_read(RegStatus, r);
        check("status_error", r[3:0] == 4'(StDeskewTimeout) && r[5] && !r[4]);
        check("never_trained", !ever_trained && !b_trained);
      end
      // F4: B's forwarded clock never runs. B's register block still answers (on B's TX word
      // clock), the watchdog ends SETTLE in NO_CLOCK, and B's own TX still runs its schedule.
      "no_clock": begin
        bit done, tx_started;
        logic [31:0] t;
        rx_clock_on = 1'b0;
        reset_all(80000.0);
        #(200000ps);
        start_both(0.0);
        wait_done(20.0, done);
        check("ends", done);
        b_read(RegStatus, r);
        $display("status %08h", r);
        check("status_no_clock", r[3:0] == 4'(StNoClock) && r[5] && !r[4]);
        b_read(RegTime, t);
        $display("no_clock after %0d words", t);
        check("judged_at_settle_end", t == 32'(DefSettle));
        b_read(RegSettle, r);                    check("settle_read", r == 32'(DefSettle));
        b_write(RegGuard, 32'h0000_00A5);
        b_read(RegGuard, r);                     check("guard_rw", r == 32'hA5);
        b_write(RegGuard, 32'(DefGuard));
        // B's TX leaves IDLE for PRBS7 idle_len words after its start
        tx_started = 1'b0;
        repeat (int'(DefIdle) + 16) begin
          @(posedge bk125);
          if (b_tx_en) tx_started = 1'b1;
        end
        check("tx_started", tx_started);
        repeat (500) @(posedge bk125);
        check("stays_no_clock", link_state == StNoClock && !link_trained);
      end
      // F4: B's forwarded clock stops during DESKEW and comes back 2 us later. The register block
      // reports NO_CLOCK while it is stopped; once it runs again the receiver, still in DESKEW,
      // ends in NO_CLOCK too. Never TRAINED.
      "clock_stops": begin
        bit ever_trained;
        real t_stop;
        ever_trained = 1'b0;
        fork
          begin
            wait (b_state == StDeskew && u_b.u_train_seq.dstart_q);
            repeat (200) @(posedge rx_ck125);
            set_rx_clock(1'b0);
            t_stop = $realtime;
          end
          forever begin
            @(posedge bk125);
            if (link_trained || b_trained) ever_trained = 1'b1;
          end
        join_none
        train(0.0, 80000.0, trained);
        check("not_trained", !trained);
        b_read(RegStatus, r);
        $display("status %08h, %.3f us after the stop", r, ($realtime - t_stop) * 1.0e-6);
        check("status_no_clock", r[3:0] == 4'(StNoClock) && r[5] && !r[4]);
        check("receiver_frozen_in_deskew", b_state == StDeskew);
        #(2000000ps);
        set_rx_clock(1'b1);
        repeat (100) @(posedge rx_ck125);
        check("receiver_no_clock", b_state == StNoClock);
        repeat (500) @(posedge rx_ck125);
        b_read(RegStatus, r);
        check("status_still_no_clock", r[3:0] == 4'(StNoClock) && r[5] && !r[4]);
        check("never_trained", !ever_trained && !b_trained);
      end
      default: begin
        $display("unknown case %s", case_name);
        check("known_case", 1'b0);
      end
    endcase
    finish_case();
  end

  // watchdog: no case may run past 300 us of simulated time
  initial begin
    #(300us);
    $display("watchdog: case %s did not finish", case_name);
    check("finished", 1'b0);
    finish_case();
  end

endmodule
