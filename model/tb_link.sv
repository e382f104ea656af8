// tb_link.sv -- the `model` bench's harness: lane_model between two tobra_logic instances,
// chiplet A's TX side and chiplet B's RX side (doc/interfaces.rst). A's RX side and B's TX side,
// whose links are not modelled, run on bench clocks.
//
// Plusargs (the model's own: +params=FILE, +skew_ps=, +offset_mv=, +seed=; lane_model.sv):
//   +case=NAME       train | skewed | out_of_range | eye | margin
//   +judge_words=N   words of trained decisions judged after TRAINED (train, skewed; 256)
//   +trim_e= +trim_o= +dly=   fixed codes for eye and margin (one value or eight)
//   +eye_file=FILE   eye: bit 0's RX pad voltage, 64 points a UI, `t_s v_V` a line
//   +eye_periods=K   eye, margin: PRBS7 periods recorded (127 K bits; 4)
//   +launch_scale=X  the model's two launch levels scaled by X (a test hook: the logic bench
//                    takes the typical eye at the RX pad, and an eye made smaller, from here)
// Cases and the `name = number` lines they print:
//   train         train_time_us (reset released to TRAINED), trained_decisions and
//                 mask_violations_trained over the judged words, trim_e_b trim_o_b dly_b for
//                 every bit, state when training ended and state_end after judging (train_seq's,
//                 7 = TRAINED), handoff_violations_trained (deser words changing outside
//                 1.0-3.2 ns after a ck250 rise while judged)
//   skewed        the same with skews injected (+skew_ps=, required) and
//                 mask_violations_skewed: the assertion's violations on decisions with data on
//                 the line before the first delay-code move (before deskew), decisions_skewed
//                 the decisions judged then
//   out_of_range  a slicer offset beyond the trim range (+offset_mv=, required):
//                 out_of_range_timeouts = 1 when training ends in OFFSET_TIMEOUT, else 0
//   eye           PRBS7 from this harness on every bit at the fixed codes; writes the eye file
//   margin        as eye, then margin_ui_1e12: the width of the phases where the estimated bit
//                 error rate of bit 0's even slicer is below 1e-12, with its Gaussian noise
//                 (margin_noise_mv) and jitter (margin_jitter_ps) printed beside it (stretch)
// The train case also prints a trace of the training, one line whenever train_seq's state or
// bit 0's codes change: `trace <us from the RX reset release> <state> <trim_e> <trim_o> <dly>`
// (not a figure: doc/datasheet.rst's training plot reads it, python -m tobra.datasheet).
// Every case prints cpu_s_per_bit (model CPU s per simulated bit) and sim_bits. A run that can't
// finish (no end of training within the count of words, a bad plusarg, a missing file, a model
// counter that disagrees with its cross-check) exits non-zero through $fatal.
`timescale 1ps/1fs
module tb_link;
  import tobra_pkg::*;
  import "DPI-C" function real tb_cpu_s();
  import "DPI-C" function void tb_cov_file(input string name);

  localparam int NB = 8;
  localparam real WORD_PS = 8000.0;
  localparam int MAX_TRAIN_WORDS = 7500;     // 60 us of words: a training that runs past it fails
  localparam int NPH = 64;                   // eye grid: points a UI

  // ---- the link ------------------------------------------------------------------------------
  logic                  tx_ck250, tx_ck125, rx_ck250, rx_ck125;
  logic [NB-1:0][7:0]    a_tx_d, h_tx_d, line_d, rx_q;
  logic                  a_tx_en, h_tx_en, line_en;
  logic                  model_rx_rst;
  logic [NB-1:0][5:0]    b_trim_e, b_trim_o, b_dly, h_trim_e, h_trim_o, h_dly;
  logic [NB-1:0][5:0]    trim_e, trim_o, dly;
  logic                  b_settle, b_align, h_settle, h_align, settle, align, judge;
  bit                    own = 0;            // 1: this harness drives the line and the codes

  assign line_d = own ? h_tx_d : a_tx_d;
  assign line_en = own ? h_tx_en : a_tx_en;
  assign trim_e = own ? h_trim_e : b_trim_e;
  assign trim_o = own ? h_trim_o : b_trim_o;
  assign dly = own ? h_dly : b_dly;
  assign settle = own ? h_settle : b_settle;
  assign align = own ? h_align : b_align;

  lane_model #(.NB(NB)) u_model (
    .tx_ck250_o(tx_ck250), .tx_ck125_o(tx_ck125), .tx_d_i(line_d), .tx_en_i(line_en),
    .rx_ck250_o(rx_ck250), .rx_ck125_o(rx_ck125), .rx_rst_i(model_rx_rst), .trim_e_i(trim_e),
    .trim_o_i(trim_o), .dly_i(dly), .settle_i(settle), .align_i(align), .rx_q_o(rx_q),
    .judge_i(judge));

  // ---- bench clocks for the sides that are not in the link ------------------------------------
  logic bk250 = 1'b0, bk125 = 1'b0;
  always #(2000) bk250 = ~bk250;
  always @(posedge bk250) bk125 <= ~bk125;

  // ---- chiplet A: its TX side drives the model --------------------------------------------------
  logic                a_tx_rst_n, a_rx_rst_n;
  logic [NB-1:0][15:0] a_word, a_rx_word_unused;
  logic [7:0]          a_addr;
  logic [31:0]         a_wdata, a_rdata;
  logic                a_we;
  logic [NB-1:0][5:0]  a_trim_e_unused, a_trim_o_unused, a_dly_unused;
  logic                a_settle_unused, a_align_unused, a_trained_unused;
  logic [3:0]          a_state_unused;
  logic [15:0]         a_cnt;

  // user data after training: a count, different on each bit
  always @(posedge tx_ck125) a_cnt <= a_cnt + 16'd1;
  always_comb for (int b = 0; b < NB; b++) a_word[b] = a_cnt ^ 16'(b * 16'h1111);

  tobra_logic #(.NB(NB)) u_a (
    .tx_ck250_i(tx_ck250), .tx_ck125_i(tx_ck125), .tx_rst_ni(a_tx_rst_n),
    .tx_word_i(a_word), .tx_d_o(a_tx_d), .tx_en_o(a_tx_en),
    .rx_ck250_i(bk250), .rx_ck125_i(bk125), .rx_rst_ni(a_rx_rst_n), .rx_q_i('0),
    .trim_e_o(a_trim_e_unused), .trim_o_o(a_trim_o_unused), .dly_o(a_dly_unused),
    .settle_o(a_settle_unused), .align_o(a_align_unused), .rx_word_o(a_rx_word_unused),
    .rx_trained_o(a_trained_unused), .rx_state_o(a_state_unused),
    .reg_addr_i(a_addr), .reg_wdata_i(a_wdata), .reg_we_i(a_we), .reg_rdata_o(a_rdata));

  // ---- chiplet B: its RX side takes the model ---------------------------------------------------
  logic                b_tx_rst_n, b_rx_rst_n;
  logic [NB-1:0][7:0]  b_tx_d_unused;
  logic                b_tx_en_unused;
  logic [NB-1:0][15:0] b_word;
  logic                b_trained;
  logic [3:0]          b_state;
  logic [7:0]          b_addr;
  logic [31:0]         b_wdata, b_rdata;
  logic                b_we;

  tobra_logic #(.NB(NB)) u_b (
    .tx_ck250_i(bk250), .tx_ck125_i(bk125), .tx_rst_ni(b_tx_rst_n),
    .tx_word_i('0), .tx_d_o(b_tx_d_unused), .tx_en_o(b_tx_en_unused),
    .rx_ck250_i(rx_ck250), .rx_ck125_i(rx_ck125), .rx_rst_ni(b_rx_rst_n), .rx_q_i(rx_q),
    .trim_e_o(b_trim_e), .trim_o_o(b_trim_o), .dly_o(b_dly),
    .settle_o(b_settle), .align_o(b_align), .rx_word_o(b_word),
    .rx_trained_o(b_trained), .rx_state_o(b_state),
    .reg_addr_i(b_addr), .reg_wdata_i(b_wdata), .reg_we_i(b_we), .reg_rdata_o(b_rdata));

  // judged: trained, and the bench has asked for it (after TRAINED, from judge_on)
  bit judge_on = 0;
  assign judge = judge_on && b_trained && !own;

  // ---- this harness's own PRBS7 for eye and margin: x^7 + x^6 + 1 as tobra.bits.prbs7 -----------
  logic [6:0] h_lfsr[NB];
  always @(negedge tx_ck250) begin
    for (int b = 0; b < NB; b++)
      for (int i = 0; i < 8; i++) begin
        logic nb;
        nb = h_lfsr[b][6] ^ h_lfsr[b][5];
        h_lfsr[b] = {h_lfsr[b][5:0], nb};
        h_tx_d[b][i] = nb;
      end
  end

  // ---- register bus: drive 1 ns after a rise; each chiplet's bus is on its TX word clock -------
  task automatic a_write(input logic [7:0] ad, input logic [31:0] d);
    @(posedge tx_ck125); #1000; a_addr = ad; a_wdata = d; a_we = 1'b1;
    @(posedge tx_ck125); #1000; a_we = 1'b0;
  endtask

  task automatic b_write(input logic [7:0] ad, input logic [31:0] d);
    @(posedge bk125); #1000; b_addr = ad; b_wdata = d; b_we = 1'b1;
    @(posedge bk125); #1000; b_we = 1'b0;
  endtask

  // ---- plusarg helpers --------------------------------------------------------------------------
  function automatic void codes(string name, output logic [NB-1:0][5:0] c, input int dflt);
    string s;
    real vals[$];
    int v[NB];
    for (int b = 0; b < NB; b++) v[b] = dflt;
    if ($value$plusargs({name, "=%s"}, s)) begin
      lane_pkg::parse_list(s, name, vals);
      if (vals.size() != 1 && vals.size() != NB) $fatal(1, "%s: +%s needs 1 or 8 codes", "tb_link", name);
      for (int b = 0; b < NB; b++) v[b] = int'(vals[vals.size() == 1 ? 0 : b]);
    end
    for (int b = 0; b < NB; b++) begin
      if (v[b] < 0 || v[b] > 63) $fatal(1, "%s: +%s code %0d out of 0..63", "tb_link", name, v[b]);
      c[b] = 6'(v[b]);
    end
  endfunction

  // ---- the model's counters must agree with their cross-checks ---------------------------------
  task automatic check_counters();
    if (u_model.mask_viol_data != u_model.mask_viol_data_chk)
      $fatal(1, "tb_link: the assertion counted %0d mask violations with data, the plain count %0d",
             u_model.mask_viol_data, u_model.mask_viol_data_chk);
    if (u_model.mask_viol_trained != u_model.mask_viol_trained_chk)
      $fatal(1, "tb_link: the assertion counted %0d mask violations, the plain count %0d",
             u_model.mask_viol_trained, u_model.mask_viol_trained_chk);
    if (u_model.trained_covered != u_model.trained_decisions)
      $fatal(1, "tb_link: the cover property counted %0d trained decisions, the plain count %0d",
             u_model.trained_covered, u_model.trained_decisions);
    if (u_model.hist_misses != 0)
      $fatal(1, "tb_link: %0d mask windows reached before the net's kept segments",
             u_model.hist_misses);
  endtask

  real t_release;
  task automatic finish_run();
    real cpu, bits;
    check_counters();
    cpu = tb_cpu_s();
    bits = $realtime / lane_pkg::UI_PS * real'(NB);
    $display("sim_bits = %0d", longint'(bits));
    $display("cpu_s = %.3f", cpu);
    $display("cpu_s_per_bit = %.3e", cpu / bits);
    $display("meta_decisions = %0d", u_model.meta_decisions);
    $display("handoff_violations = %0d", u_model.handoff_viol);
    $finish;
  endtask

  // ---- training on the RTL --------------------------------------------------------------------
  // resets high, then low (the logic's resets are active low); A's TX and B's RX start from the
  // release; B's RX reset (and the model's deser_ld and clk_div reset) is released at t_release
  task automatic reset_and_start();
    a_tx_rst_n = 1'b1; a_rx_rst_n = 1'b1; b_tx_rst_n = 1'b1; b_rx_rst_n = 1'b1;
    a_we = 1'b0; b_we = 1'b0; a_addr = '0; b_addr = '0; a_wdata = '0; b_wdata = '0;
    model_rx_rst = 1'b1;
    #1000;
    a_tx_rst_n = 1'b0; a_rx_rst_n = 1'b0; b_tx_rst_n = 1'b0; b_rx_rst_n = 1'b0;
    #20000;
    a_tx_rst_n = 1'b1; a_rx_rst_n = 1'b1; b_tx_rst_n = 1'b1;
    model_rx_rst = 1'b0;
    b_rx_rst_n = 1'b1;
    t_release = $realtime;
    fork
      a_write(RegCtrl, 32'h1);
      b_write(RegCtrl, 32'h1);
    join
  endtask

  // first delay-code move after the line carries data: deskew has begun
  bit deskew_begun = 0;
  longint viol_before_deskew = -1;
  longint data_before_deskew = 0;
  logic [NB-1:0][5:0] dly_seen;
  bit dly_seen_set = 0;
  always @(b_dly) begin
    if (!own && dly_seen_set && !deskew_begun && b_dly != dly_seen) begin
      deskew_begun = 1;
      viol_before_deskew = u_model.mask_viol_data;
      data_before_deskew = u_model.data_decisions;
    end
    dly_seen = b_dly;
    dly_seen_set = 1;
  end

  // ---- the training trace (train case): read on the RX word clock's fall, after train_seq's
  // flops have moved on its rise -----------------------------------------------------------------
  bit trace_on = 0, traced = 0;
  logic [3:0] tr_state;
  logic [5:0] tr_e, tr_o, tr_d;
  always @(negedge rx_ck125) begin
    if (trace_on && (!traced || b_state != tr_state || b_trim_e[0] != tr_e ||
                     b_trim_o[0] != tr_o || b_dly[0] != tr_d)) begin
      $display("trace %.4f %0d %0d %0d %0d", ($realtime - t_release) * 1e-6, b_state,
               b_trim_e[0], b_trim_o[0], b_dly[0]);
      tr_state = b_state;
      tr_e = b_trim_e[0];
      tr_o = b_trim_o[0];
      tr_d = b_dly[0];
      traced = 1;
    end
  end

  task automatic train_and_judge(input bit skewed);
    int words, judge_words;
    real t_trained;
    longint v0, d0, h0;
    if (!$value$plusargs("judge_words=%d", judge_words)) judge_words = 256;
    reset_and_start();
    trace_on = !skewed;
    words = 0;
    while (!(b_state == StTrained || b_state >= StOffsetTimeout)) begin
      @(posedge rx_ck125);
      words++;
      if (words > MAX_TRAIN_WORDS)
        $fatal(1, "tb_link: training did not end within %0d words (state %0d)", MAX_TRAIN_WORDS,
               b_state);
    end
    t_trained = $realtime;
    $display("state = %0d", b_state);
    for (int b = 0; b < NB; b++) begin
      $display("trim_e_%0d = %0d", b, b_trim_e[b]);
      $display("trim_o_%0d = %0d", b, b_trim_o[b]);
      $display("dly_%0d = %0d", b, b_dly[b]);
    end
    if (skewed) begin
      if (viol_before_deskew < 0) $fatal(1, "tb_link: no delay-code move seen: no deskew");
      $display("decisions_skewed = %0d", data_before_deskew);
      $display("mask_violations_skewed = %0d", viol_before_deskew);
    end
    if (b_state != StTrained) $fatal(1, "tb_link: training ended in state %0d", b_state);
    $display("train_time_us = %.3f", (t_trained - t_release) * 1e-6);
    // judge the trained link
    repeat (4) @(posedge rx_ck125);
    judge_on = 1;
    v0 = u_model.mask_viol_trained;
    d0 = u_model.trained_decisions;
    h0 = u_model.handoff_viol;
    repeat (judge_words) @(posedge rx_ck125);
    judge_on = 0;
    repeat (2) @(posedge rx_ck125);
    if (u_model.trained_decisions - d0 == 0) $fatal(1, "tb_link: no trained decision judged");
    $display("trained_decisions = %0d", u_model.trained_decisions - d0);
    $display("mask_violations_trained = %0d", u_model.mask_viol_trained - v0);
    $display("handoff_violations_trained = %0d", u_model.handoff_viol - h0);
    $display("state_end = %0d", b_state);
    if (b_state != StTrained) $fatal(1, "tb_link: the link left TRAINED while judged (state %0d)", b_state);
  endtask

  // ---- eye and margin: bit 0's pad and front-end nets on a grid ---------------------------------
  lane_pkg::net_t pad_h[8], fe_h[8];
  int unsigned n_pad = 0, n_fe = 0;
  always @(u_model.g_bit[0].u_bit.pad) begin
    pad_h[n_pad % 8] = u_model.g_bit[0].u_bit.pad;
    n_pad++;
  end
  always @(u_model.g_bit[0].u_bit.fe) begin
    fe_h[n_fe % 8] = u_model.g_bit[0].u_bit.fe;
    n_fe++;
  end

  // v(t) of a kept net: the newest segment with t_r <= t (fatal if t is older than all kept)
  function automatic real hist_v(lane_pkg::net_t h[8], int unsigned n, real t);
    int best;
    real tb, t_old;
    best = -1;
    tb = -1e30;
    t_old = 1e30;
    for (int i = 0; i < 8 && i < int'(n); i++) begin
      if (h[i].t_r < t_old) t_old = h[i].t_r;
      if (h[i].t_r <= t && h[i].t_r > tb) begin
        best = i;
        tb = h[i].t_r;
      end
    end
    if (best < 0 || (n > 8 && tb == t_old)) $fatal(1, "tb_link: eye point %f ps before the kept segments", t);
    return lane_pkg::net_v(h[best], t);
  endfunction

  task automatic eye_run(input bit margin);
    string fname, s;
    int fd, k, nbits;
    real t0, v_fe[$], thr, sig_n, sig_j, noise_mv;
    own = 1;
    for (int b = 0; b < NB; b++) h_lfsr[b] = 7'h7F;
    codes("trim_e", h_trim_e, 32);
    codes("trim_o", h_trim_o, 32);
    codes("dly", h_dly, 0);
    if (!$value$plusargs("eye_periods=%d", k)) k = 4;
    if (k < 1) $fatal(1, "tb_link: +eye_periods must be >= 1");
    fd = 0;
    if (!margin) begin
      if (!$value$plusargs("eye_file=%s", fname)) $fatal(1, "tb_link: eye needs +eye_file=FILE");
      fd = $fopen(fname, "w");
      if (fd == 0) $fatal(1, "tb_link: cannot write %s", fname);
      $fdisplay(fd, "# bit 0's RX pad voltage, real-number model, PRBS7 (x^7 + x^6 + 1) on every bit");
      $fdisplay(fd, "# codes trim_e %0d trim_o %0d dly %0d; %0d points a UI; t_s v_V",
                h_trim_e[0], h_trim_o[0], h_dly[0], NPH);
    end
    // as the product starts: RX reset, SETTLE with align high, then the line
    h_settle = 1; h_align = 1; h_tx_en = 0;
    a_tx_rst_n = 1'b0; a_rx_rst_n = 1'b0; b_tx_rst_n = 1'b0; b_rx_rst_n = 1'b0;
    a_we = 1'b0; b_we = 1'b0;
    model_rx_rst = 1'b1;
    #20000;
    model_rx_rst = 0;
    #40000;
    h_settle = 0;
    h_align = 0;
    h_tx_en = 1;
    #40000;
    // the grid starts on a UI boundary of the pad: TX ck1g edge + drv_delay + channel delay
    t0 = lane_pkg::TX0_PS + lane_pkg::drv_delay_ps + lane_pkg::ch_td_ps;
    t0 += lane_pkg::UI_PS * $ceil(($realtime - t0) / lane_pkg::UI_PS);
    nbits = 127 * k;
    thr = lane_pkg::sl_thr_at(int'(h_trim_e[0])) + u_model.off_e_v[0];
    for (int i = 0; i < nbits; i++) begin
      real tu;
      tu = t0 + real'(i) * lane_pkg::UI_PS;
      // read a UI once its last point and the segment after it are published
      #(longint'($floor(tu + lane_pkg::UI_PS)) + 2 - $time);
      for (int m = 0; m < NPH; m++) begin
        real t;
        t = tu + lane_pkg::UI_PS * real'(m) / real'(NPH);
        if (fd != 0) $fdisplay(fd, "%.6e %.6e", t * 1e-12, hist_v(pad_h, n_pad, t));
        if (margin) v_fe.push_back(hist_v(fe_h, n_fe, t) / lane_pkg::fe_gain - thr);
      end
    end
    if (fd != 0) begin
      $fclose(fd);
      $display("eye_points = %0d", nbits * NPH);
      $display("eye_bits = %0d", nbits);
    end
    if (margin) begin
      // bathtub of bit 0's even slicer against its threshold (lane_pkg::bathtub_ui)
      real m_ui, h_best;
      sig_n = lane_pkg::sl_noise_v;
      sig_j = lane_pkg::ck_jitter_ps;
      m_ui = lane_pkg::bathtub_ui(v_fe, nbits, NPH, sig_n, sig_j / (lane_pkg::UI_PS / real'(NPH)),
                                  h_best);
      $display("margin_ui_1e12 = %.3f", m_ui);
      noise_mv = sig_n * 1e3;
      $display("margin_noise_mv = %.3f", noise_mv);
      $display("margin_jitter_ps = %.3f", sig_j);
      $display("margin_bits = %0d", nbits);
      $display("margin_eye_height_mv = %.2f", 2.0 * h_best * 1e3);
    end
  endtask

  // ---- +launch_scale: both launch levels scaled once the parameters are loaded -----------------
  real launch_scale = 1.0;
  initial begin
    if ($value$plusargs("launch_scale=%f", launch_scale)) begin
      if (launch_scale <= 0.0) $fatal(1, "tb_link: +launch_scale must be positive");
      wait (u_model.go);
      lane_pkg::drv_v1_v = lane_pkg::drv_v1_v * launch_scale;
      lane_pkg::drv_v0_v = lane_pkg::drv_v0_v * launch_scale;
      $display("launch_scale = %.4f", launch_scale);
    end
  end

  // ---- the cases ---------------------------------------------------------------------------------
  initial begin
    string tcase, s;
    a_cnt = 0;
    h_tx_d = '0;
    h_tx_en = 0;
    h_trim_e = '0; h_trim_o = '0; h_dly = '0;
    h_settle = 0; h_align = 0;
    if (!$test$plusargs("verilator+coverage+file+")) tb_cov_file("/dev/null");
    if (!$value$plusargs("case=%s", tcase)) $fatal(1, "tb_link: +case=NAME is required");
    #1;
    case (tcase)
      "train": train_and_judge(0);
      "skewed": begin
        if (!$value$plusargs("skew_ps=%s", s))
          $fatal(1, "tb_link: skewed needs +skew_ps= (e.g. -250,-180,-110,-40,40,110,180,250)");
        train_and_judge(1);
      end
      "out_of_range": begin
        int words;
        if (!$value$plusargs("offset_mv=%s", s))
          $fatal(1, "tb_link: out_of_range needs +offset_mv= with a slicer beyond the trim range");
        reset_and_start();
        words = 0;
        while (!(b_state == StTrained || b_state >= StOffsetTimeout)) begin
          @(posedge rx_ck125);
          words++;
          if (words > MAX_TRAIN_WORDS)
            $fatal(1, "tb_link: training did not end within %0d words", MAX_TRAIN_WORDS);
        end
        $display("state = %0d", b_state);
        $display("out_of_range_timeouts = %0d", b_state == StOffsetTimeout ? 1 : 0);
      end
      "eye": eye_run(0);
      "margin": eye_run(1);
      default: $fatal(1, "tb_link: unknown case %s", tcase);
    endcase
    finish_run();
  end
endmodule
