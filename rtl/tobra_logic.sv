// tobra_logic.sv -- one chiplet's lane logic: the TX side of its outgoing link and the RX side
// of its incoming link (ports: doc/interfaces.rst, section "Logic").
//
// TX (TX ck125 / ck250, the local clock): the register block, the start of this side's
// schedule, tx_sched (the word of each bit: quiet, PRBS7, training word, marker, data), prbs_gen
// (a seed a bit), tx_gear (each word as two 8-bit halves on the ck250 fall), and clock_watch,
// the watchdog on the forwarded clock (F4). With no forwarded clock the registers still answer,
// this side's TX still runs its schedule, and STATUS ends in NO_CLOCK.
// RX (RX ck250 / ck125, from the forwarded clock): rx_gear captures q on the ck250 rise after
// its change window (E1) and makes words with slip and word delay; 16 checkers (one a slicer,
// R7) and 16 ones-counts feed train_seq, which drives the trims, delay codes, settle and align.
//
// Crossings between the TX and RX word clocks, each through a synchroniser:
//   TX -> RX  train_start with the schedule (sync_bundle, one transfer a start: the receiver
//             starts with the lengths written before it); CTRL's override, prbs15 and
//             clear-counts and the override codes (sync_bundle, carried again and again); the
//             watchdog's NO_CLOCK (sync_bit), which ends a training still running in NO_CLOCK.
//   RX -> TX  train_seq's state, codes, window flags, training time and the checkers' counts
//             (sync_bundle, carried again and again: STATUS and the counts lag by a few words);
//             the presence toggle, bit 1 of a word count (sync_bit in clock_watch).
// STATUS reads NO_CLOCK while the watchdog holds it, SETTLE from a start until the receiver's
// state taken after that start has come across, and the receiver's state otherwise.
//
// Timing, for the flow's constraints: four clocks, tx_ck250 (4 ns) with tx_ck125 = tx_ck250 / 2
// rising with it, and rx_ck250 with rx_ck125 likewise (mesochronous to TX: the forwarded clock),
// asynchronous groups but for the paths above. tx_d_o is launched on the tx_ck250 fall for the
// ser4 capture on the rise. rx_q_i changes 1.0 to 3.2 ns after an rx_ck250 rise and is taken on
// the next rise (E1). tx_gear and rx_gear read their ck125 as a level on the ck250 fall.
module tobra_logic
  import tobra_pkg::*;
#(
  parameter int unsigned NB = 8
) (
  // TX side: this chiplet's transmitter (TX clock domain)
  input  logic                  tx_ck250_i,
  input  logic                  tx_ck125_i,
  input  logic                  tx_rst_ni,
  input  logic [NB-1:0][15:0]   tx_word_i,
  output logic [NB-1:0][7:0]    tx_d_o,
  output logic                  tx_en_o,
  // RX side: this chiplet's receiver (RX clock domain, from the forwarded clock)
  input  logic                  rx_ck250_i,
  input  logic                  rx_ck125_i,
  input  logic                  rx_rst_ni,
  input  logic [NB-1:0][7:0]    rx_q_i,
  output logic [NB-1:0][5:0]    trim_e_o,
  output logic [NB-1:0][5:0]    trim_o_o,
  output logic [NB-1:0][5:0]    dly_o,
  output logic                  settle_o,
  output logic                  align_o,
  output logic [NB-1:0][15:0]   rx_word_o,
  output logic                  rx_trained_o,
  output logic [3:0]            rx_state_o,
  // register bus (TX ck125 domain: answers with no forwarded clock)
  input  logic [7:0]            reg_addr_i,
  input  logic [31:0]           reg_wdata_i,
  input  logic                  reg_we_i,
  output logic [31:0]           reg_rdata_o
);

  localparam int unsigned NS = 2 * NB;

  // ---- register block (TX domain) ------------------------------------------------------------
  logic                   start, prbs15, tx_data_prbs, override, clr;
  logic [15:0]            settle_len, idle_len, prbs_len, train_len, guard, mark_wait;
  logic [4:0]             dsk_mv;
  logic [11:0]            trim_step;
  logic [NB-1:0][5:0]     ovr_trim_e, ovr_trim_o, ovr_dly;
  logic [NB-1:0][3:0]     ovr_slip;
  logic [NB-1:0]          ovr_wdelay;
  train_state_e           status_state;
  logic                   status_trained, status_error;
  logic [17:0]            status_time;

  // the receiver's status as it has come across (RX -> TX)
  typedef struct packed {
    logic                   start_echo;   // start_tog of the start the receiver last took
    train_state_e           state;
    logic                   trained;
    logic                   error;
    logic [NB-1:0]          cut;
    logic [NB-1:0]          half;
    logic [NB-1:0][5:0]     trim_e;
    logic [NB-1:0][5:0]     trim_o;
    logic [NB-1:0][5:0]     dly;
    logic [NB-1:0][3:0]     slip;
    logic [NB-1:0]          wdelay;
    logic [2*NB-1:0][15:0]  err_cnt;
    logic [17:0]            time_words;
  } rx_status_t;
  rx_status_t rx_status, tx_status, tx_status_held;
  logic       tx_status_valid, tx_status_next;

  regs #(.NB(NB)) u_regs (
    .clk_i          (tx_ck125_i),
    .rst_ni         (tx_rst_ni),
    .addr_i         (reg_addr_i),
    .wdata_i        (reg_wdata_i),
    .we_i           (reg_we_i),
    .rdata_o        (reg_rdata_o),
    .start_o        (start),
    .prbs15_o       (prbs15),
    .tx_data_prbs_o (tx_data_prbs),
    .override_o     (override),
    .clr_o          (clr),
    .settle_len_o   (settle_len),
    .idle_len_o     (idle_len),
    .prbs_len_o     (prbs_len),
    .train_len_o    (train_len),
    .guard_o        (guard),
    .mark_wait_o    (mark_wait),
    .dsk_mv_o       (dsk_mv),
    .trim_step_o    (trim_step),
    .ovr_trim_e_o   (ovr_trim_e),
    .ovr_trim_o_o   (ovr_trim_o),
    .ovr_dly_o      (ovr_dly),
    .ovr_slip_o     (ovr_slip),
    .ovr_wdelay_o   (ovr_wdelay),
    .state_i        (status_state),
    .trained_i      (status_trained),
    .error_i        (status_error),
    .cut_i          (tx_status.cut),
    .half_i         (tx_status.half),
    .trim_e_i       (tx_status.trim_e),
    .trim_o_i       (tx_status.trim_o),
    .dly_i          (tx_status.dly),
    .slip_i         (tx_status.slip),
    .wdelay_i       (tx_status.wdelay),
    .err_cnt_i      (tx_status.err_cnt),
    .time_i         (status_time)
  );

  // ---- start, watchdog and STATUS (TX domain) -------------------------------------------------
  // start_tog flips with every train_start; the receiver echoes the one it last took
  logic        start_tog_q, tx_start_tog, no_clock;
  logic [17:0] watch_time;
  logic        presence;

  always_ff @(posedge tx_ck125_i or negedge tx_rst_ni) begin
    if (!tx_rst_ni)  start_tog_q <= 1'b0;
    else if (start)  start_tog_q <= ~start_tog_q;
  end
  assign tx_start_tog = start_tog_q ^ start;      // the value after this start

  clock_watch u_clock_watch (
    .clk_i        (tx_ck125_i),
    .rst_ni       (tx_rst_ni),
    .start_i      (start),
    .settle_len_i (settle_len),
    .guard_i      (guard),
    .presence_i   (presence),
    .no_clock_o   (no_clock),
    .time_o       (watch_time)
  );

  logic status_fresh;
  assign status_fresh   = (tx_status.start_echo == start_tog_q);
  always_comb begin
    if (no_clock)           status_state = StNoClock;
    else if (!status_fresh) status_state = StSettle;
    else                    status_state = tx_status.state;
  end
  assign status_trained = !no_clock && status_fresh && tx_status.trained;
  assign status_error   = no_clock || (status_fresh && tx_status.error);
  assign status_time    = no_clock ? watch_time : tx_status.time_words;

  // ---- TX -> RX: the start with its schedule, and the run-time controls ------------------------
  typedef struct packed {
    logic          go;                    // 1: a start (0 only in hold's reset value)
    logic          start_tog;
    logic [15:0]   settle_len;
    logic [15:0]   idle_len;
    logic [15:0]   prbs_len;
    logic [15:0]   train_len;
    logic [15:0]   guard;
    logic [15:0]   mark_wait;
    logic [4:0]    dsk_mv;
    logic [11:0]   trim_step;
  } start_cfg_t;
  start_cfg_t tx_cfg, rx_cfg, rx_cfg_held;
  logic       rx_cfg_valid, rx_cfg_next;

  always_comb begin
    tx_cfg.go         = 1'b1;
    tx_cfg.start_tog  = tx_start_tog;
    tx_cfg.settle_len = settle_len;
    tx_cfg.idle_len   = idle_len;
    tx_cfg.prbs_len   = prbs_len;
    tx_cfg.train_len  = train_len;
    tx_cfg.guard      = guard;
    tx_cfg.mark_wait  = mark_wait;
    tx_cfg.dsk_mv     = dsk_mv;
    tx_cfg.trim_step  = trim_step;
  end

  sync_bundle #(.W($bits(start_cfg_t))) u_start_sync (
    .src_clk_i  (tx_ck125_i),
    .src_rst_ni (tx_rst_ni),
    .send_i     (start),
    .data_i     (tx_cfg),
    .dst_clk_i  (rx_ck125_i),
    .dst_rst_ni (rx_rst_ni),
    .data_o       (rx_cfg),
    .valid_o      (rx_cfg_valid),
    .valid_next_o (rx_cfg_next),
    .data_next_o  (rx_cfg_held)
  );

  typedef struct packed {
    logic                override_on;
    logic                prbs15;
    logic                clr_tog;         // flips with every clear of the counts
    logic [NB-1:0][5:0]  trim_e;
    logic [NB-1:0][5:0]  trim_o;
    logic [NB-1:0][5:0]  dly;
    logic [NB-1:0][3:0]  slip;
    logic [NB-1:0]       wdelay;
  } rx_control_t;
  rx_control_t tx_ctl, rx_ctl, rx_ctl_held;
  logic        clr_tog_q, rx_ctl_valid, rx_ctl_next;

  always_ff @(posedge tx_ck125_i or negedge tx_rst_ni) begin
    if (!tx_rst_ni) clr_tog_q <= 1'b0;
    else if (clr)   clr_tog_q <= ~clr_tog_q;
  end

  always_comb begin
    tx_ctl.override_on = override;
    tx_ctl.prbs15      = prbs15;
    tx_ctl.clr_tog     = clr_tog_q;
    tx_ctl.trim_e      = ovr_trim_e;
    tx_ctl.trim_o      = ovr_trim_o;
    tx_ctl.dly         = ovr_dly;
    tx_ctl.slip        = ovr_slip;
    tx_ctl.wdelay      = ovr_wdelay;
  end

  sync_bundle #(.W($bits(rx_control_t))) u_control_sync (
    .src_clk_i  (tx_ck125_i),
    .src_rst_ni (tx_rst_ni),
    .send_i     (1'b1),
    .data_i     (tx_ctl),
    .dst_clk_i  (rx_ck125_i),
    .dst_rst_ni (rx_rst_ni),
    .data_o       (rx_ctl),
    .valid_o      (rx_ctl_valid),
    .valid_next_o (rx_ctl_next),
    .data_next_o  (rx_ctl_held)
  );

  // ---- TX side -------------------------------------------------------------------------------
  tx_mode_e tx_mode;
  logic     tx_en_sched, tx_load;

  tx_sched u_tx_sched (
    .clk_i       (tx_ck125_i),
    .rst_ni      (tx_rst_ni),
    .start_i     (start),
    .idle_len_i  (idle_len),
    .prbs_len_i  (prbs_len),
    .train_len_i (train_len),
    .mode_o      (tx_mode),
    .en_o        (tx_en_sched),
    .load_o      (tx_load)
  );

  logic                gen_mode;
  logic [NB-1:0][15:0] gen_bits, tx_word_q;

  assign gen_mode = (tx_mode == TxData) && prbs15;

  for (genvar b = 0; b < NB; b++) begin : g_gen
    // a different seed a bit, bit 14 set (prbs_gen: a 1 in the last seven bits)
    prbs_gen u_prbs_gen (
      .clk_i  (tx_ck125_i),
      .rst_ni (tx_rst_ni),
      .load_i (tx_load),
      .mode_i (gen_mode),
      .seed_i (15'h4000 | 15'(13'h1a5b * (b + 1))),
      .bits_o (gen_bits[b])
    );
  end

  always_ff @(posedge tx_ck125_i or negedge tx_rst_ni) begin
    if (!tx_rst_ni) begin
      tx_word_q <= '0;
      tx_en_o   <= 1'b0;
    end else begin
      tx_en_o <= tx_en_sched;
      for (int b = 0; b < NB; b++) begin
        unique case (tx_mode)
          TxPrbs7:  tx_word_q[b] <= gen_bits[b];
          TxTrain:  tx_word_q[b] <= TrainWord;
          TxMarker: tx_word_q[b] <= MarkerWord;
          TxData:   tx_word_q[b] <= tx_data_prbs ? gen_bits[b] : tx_word_i[b];
          default:  tx_word_q[b] <= '0;
        endcase
      end
    end
  end

  tx_gear #(.NB(NB)) u_tx_gear (
    .clk_i   (tx_ck250_i),
    .rst_ni  (tx_rst_ni),
    .ck125_i (tx_ck125_i),
    .word_i  (tx_word_q),
    .d_o     (tx_d_o)
  );

  // ---- RX side -------------------------------------------------------------------------------
  train_state_e           state;
  logic                   trained, error;
  logic [NB-1:0]          cut, half;
  logic [NB-1:0][5:0]     seq_trim_e, seq_trim_o, seq_dly;
  logic [NB-1:0][3:0]     seq_slip, slip;
  logic [NB-1:0]          seq_wdelay, wdelay;
  logic [NS-1:0][15:0]    err_cnt;
  logic [17:0]            train_time;
  logic                   rx_start, rx_clr, clr_seen_q, start_echo_q, abort;
  logic [1:0]             presence_q;

  // a start from the TX side, with its schedule held in rx_cfg until the next; train_seq
  // registers it itself from the word before (the wide enable from a register of its own)
  logic rx_start_next;
  assign rx_start      = rx_cfg_valid && rx_cfg.go;
  assign rx_start_next = rx_cfg_next && rx_cfg_held.go;

  always_ff @(posedge rx_ck125_i or negedge rx_rst_ni) begin
    if (!rx_rst_ni) begin
      start_echo_q <= 1'b0;
      clr_seen_q   <= 1'b0;
      presence_q   <= '0;
    end else begin
      if (rx_start) start_echo_q <= rx_cfg.start_tog;
      clr_seen_q <= rx_ctl.clr_tog;
      presence_q <= presence_q + 2'd1;          // bit 1 toggles every two words
    end
  end
  assign rx_clr   = (rx_ctl.clr_tog != clr_seen_q);
  assign presence = presence_q[1];

  sync_bit u_abort_sync (.clk_i(rx_ck125_i), .rst_ni(rx_rst_ni), .d_i(no_clock), .q_o(abort));

  logic [NB-1:0][15:0] raw, slipped;
  logic [NS-1:0][3:0]  ones, errs;

  rx_gear #(.NB(NB)) u_rx_gear (
    .clk_i     (rx_ck250_i),
    .ck125_i   (rx_ck125_i),
    .rst_ni    (rx_rst_ni),
    .q_i       (rx_q_i),
    .slip_i    (slip),
    .wdelay_i  (wdelay),
    .raw_o     (raw),
    .ones_o    (ones),
    .slipped_o (slipped),
    .word_o    (rx_word_o)
  );

  // each slicer's 8 bits of the raw word: the even slicer's at even indices (e0 o0 e1 o1 ...);
  // their ones come from rx_gear, registered with the word
  logic [NS-1:0][7:0] sl_bits;
  logic               chk_mode;

  always_comb begin
    for (int b = 0; b < NB; b++) {sl_bits[2*b + 1], sl_bits[2*b]} = by_slicer(raw[b]);
  end

  // PRBS7 while training; once trained, the mode of the data phase
  assign chk_mode = trained && rx_ctl.prbs15;

  for (genvar s = 0; s < NS; s++) begin : g_chk
    prbs_chk u_prbs_chk (
      .clk_i    (rx_ck125_i),
      .rst_ni   (rx_rst_ni),
      .bits_i   (sl_bits[s]),
      .mode_i   (chk_mode),
      .clr_i    (rx_clr),
      .errors_o (errs[s]),
      .count_o  (err_cnt[s])
    );
  end

  train_seq #(.NB(NB)) u_train_seq (
    .clk_i        (rx_ck125_i),
    .rst_ni       (rx_rst_ni),
    .start_ahead_i (rx_start_next),
    .settle_len_i (rx_cfg.settle_len),
    .idle_len_i   (rx_cfg.idle_len),
    .prbs_len_i   (rx_cfg.prbs_len),
    .train_len_i  (rx_cfg.train_len),
    .guard_i      (rx_cfg.guard),
    .mark_wait_i  (rx_cfg.mark_wait),
    .dsk_mv_i     (rx_cfg.dsk_mv),
    .trim_step_i  (rx_cfg.trim_step),
    .abort_i      (abort),
    .ones_i       (ones),
    .err_i        (errs),
    .word_i       (slipped),
    .trim_e_o     (seq_trim_e),
    .trim_o_o     (seq_trim_o),
    .dly_o        (seq_dly),
    .slip_o       (seq_slip),
    .wdelay_o     (seq_wdelay),
    .cut_o        (cut),
    .half_o       (half),
    .settle_o     (settle_o),
    .align_o      (align_o),
    .state_o      (state),
    .error_o      (error),
    .trained_o    (trained),
    .time_o       (train_time)
  );

  // codes: the sequencer's, or the register block's while CTRL.override is set
  assign trim_e_o     = rx_ctl.override_on ? rx_ctl.trim_e : seq_trim_e;
  assign trim_o_o     = rx_ctl.override_on ? rx_ctl.trim_o : seq_trim_o;
  assign dly_o        = rx_ctl.override_on ? rx_ctl.dly    : seq_dly;
  assign slip         = rx_ctl.override_on ? rx_ctl.slip   : seq_slip;
  assign wdelay       = rx_ctl.override_on ? rx_ctl.wdelay : seq_wdelay;
  assign rx_trained_o = trained;
  assign rx_state_o   = state;

  // ---- RX -> TX: the receiver's status -------------------------------------------------------
  always_comb begin
    rx_status.start_echo = start_echo_q;
    rx_status.state      = state;
    rx_status.trained    = trained;
    rx_status.error      = error;
    rx_status.cut        = cut;
    rx_status.half       = half;
    rx_status.trim_e     = trim_e_o;
    rx_status.trim_o     = trim_o_o;
    rx_status.dly        = dly_o;
    rx_status.slip       = slip;
    rx_status.wdelay     = wdelay;
    rx_status.err_cnt    = err_cnt;
    rx_status.time_words = train_time;
  end

  sync_bundle #(.W($bits(rx_status_t))) u_status_sync (
    .src_clk_i  (rx_ck125_i),
    .src_rst_ni (rx_rst_ni),
    .send_i     (1'b1),
    .data_i     (rx_status),
    .dst_clk_i  (tx_ck125_i),
    .dst_rst_ni (tx_rst_ni),
    .data_o       (tx_status),
    .valid_o      (tx_status_valid),
    .valid_next_o (tx_status_next),
    .data_next_o  (tx_status_held)
  );

endmodule
