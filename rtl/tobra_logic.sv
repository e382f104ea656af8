// tobra_logic.sv -- one chiplet's lane logic: the TX side of its outgoing link and the RX side
// of its incoming link (ports: doc/interfaces.rst, section "Logic").
//
// TX (TX ck125 / ck250): tx_sched picks the word of each bit (quiet, PRBS7, training word,
// marker, data), prbs_gen makes the PRBS (a seed a bit), tx_gear turns each word into two
// 8-bit halves on the ck250 fall. train_start comes from the register block in the RX clock
// domain and crosses as a toggle through two TX flops.
// RX (RX ck250 / ck125): rx_gear captures q on the ck250 rise after its change window (E1) and
// makes words with slip and word delay; 16 checkers (one a slicer, R7) and 16 ones-counts feed
// train_seq, which drives the trims, delay codes, settle and align; regs holds the bus.
//
// Timing, for the flow's constraints: four clocks, tx_ck250 (4 ns) with tx_ck125 = tx_ck250 / 2
// rising with it, and rx_ck250 with rx_ck125 likewise (mesochronous to TX: the forwarded clock).
// tx_d_o is launched on the tx_ck250 fall for the ser4 capture on the rise. rx_q_i changes 1.0 to
// 3.2 ns after an rx_ck250 rise and is taken on the next rise (E1). tx_gear and rx_gear read
// their ck125 as a level on the ck250 fall. Between the domains only train_start crosses as an
// event (a toggle and two TX flops); the schedule lengths and CTRL bits that the TX side reads
// are static while a schedule runs (written before train_start).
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
  // register bus (RX ck125 domain)
  input  logic [7:0]            reg_addr_i,
  input  logic [31:0]           reg_wdata_i,
  input  logic                  reg_we_i,
  output logic [31:0]           reg_rdata_o
);

  localparam int unsigned NS = 2 * NB;

  // ---- register block (RX domain) ------------------------------------------------------------
  logic                   start, prbs15, tx_data_prbs, override, clr;
  logic [15:0]            settle_len, idle_len, prbs_len, train_len, guard, mark_wait;
  logic [5:0]             dsk_ofs;
  logic [NB-1:0][5:0]     ovr_trim_e, ovr_trim_o, ovr_dly;
  logic [NB-1:0][3:0]     ovr_slip;
  logic [NB-1:0]          ovr_wdelay;
  train_state_e           state;
  logic                   trained, error;
  logic [NB-1:0]          cut;
  logic [NB-1:0][5:0]     seq_trim_e, seq_trim_o, seq_dly;
  logic [NB-1:0][3:0]     seq_slip, slip;
  logic [NB-1:0]          seq_wdelay, wdelay;
  logic [NS-1:0][15:0]    err_cnt;
  logic [17:0]            train_time;

  regs #(.NB(NB)) u_regs (
    .clk_i          (rx_ck125_i),
    .rst_ni         (rx_rst_ni),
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
    .dsk_ofs_o      (dsk_ofs),
    .ovr_trim_e_o   (ovr_trim_e),
    .ovr_trim_o_o   (ovr_trim_o),
    .ovr_dly_o      (ovr_dly),
    .ovr_slip_o     (ovr_slip),
    .ovr_wdelay_o   (ovr_wdelay),
    .state_i        (state),
    .trained_i      (trained),
    .error_i        (error),
    .cut_i          (cut),
    .trim_e_i       (trim_e_o),
    .trim_o_i       (trim_o_o),
    .dly_i          (dly_o),
    .slip_i         (slip),
    .wdelay_i       (wdelay),
    .err_cnt_i      (err_cnt),
    .time_i         (train_time)
  );

  // ---- TX side -------------------------------------------------------------------------------
  // train_start into the TX domain: a toggle in the RX domain, two TX flops, an edge
  logic       start_tog_q;
  logic [2:0] tx_tog_q;
  logic       tx_start;

  always_ff @(posedge rx_ck125_i or negedge rx_rst_ni) begin
    if (!rx_rst_ni)  start_tog_q <= 1'b0;
    else if (start)  start_tog_q <= ~start_tog_q;
  end

  always_ff @(posedge tx_ck125_i or negedge tx_rst_ni) begin
    if (!tx_rst_ni) tx_tog_q <= '0;
    else            tx_tog_q <= {tx_tog_q[1:0], start_tog_q};
  end
  assign tx_start = tx_tog_q[2] ^ tx_tog_q[1];

  tx_mode_e tx_mode;
  logic     tx_en_sched, tx_load;

  tx_sched u_tx_sched (
    .clk_i       (tx_ck125_i),
    .rst_ni      (tx_rst_ni),
    .start_i     (tx_start),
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
  logic [NB-1:0][15:0] raw, slipped;

  rx_gear #(.NB(NB)) u_rx_gear (
    .clk_i     (rx_ck250_i),
    .ck125_i   (rx_ck125_i),
    .rst_ni    (rx_rst_ni),
    .q_i       (rx_q_i),
    .slip_i    (slip),
    .wdelay_i  (wdelay),
    .raw_o     (raw),
    .slipped_o (slipped),
    .word_o    (rx_word_o)
  );

  // each slicer's 8 bits of the raw word: the even slicer's at even indices (e0 o0 e1 o1 ...)
  logic [NS-1:0][7:0] sl_bits;
  logic [NS-1:0][3:0] ones, errs;
  logic               chk_mode;

  logic [NB*16-1:0] raw_f;      // flat views: bit b's raw word at [16 b +: 16],
  logic [NS*8-1:0]  sl_f;       // slicer s's bits at [8 s +: 8]
  assign raw_f   = raw;
  assign sl_bits = sl_f;
  always_comb begin
    for (int b = 0; b < NB; b++) begin
      for (int i = 0; i < 8; i++) begin
        sl_f[16*b + i]     = raw_f[16*b + 2*i];
        sl_f[16*b + 8 + i] = raw_f[16*b + 2*i + 1];
      end
    end
    for (int s = 0; s < NS; s++) ones[s] = popcount8(sl_bits[s]);
  end

  // PRBS7 while training; once trained, the mode of the data phase
  assign chk_mode = trained && prbs15;

  for (genvar s = 0; s < NS; s++) begin : g_chk
    prbs_chk u_prbs_chk (
      .clk_i    (rx_ck125_i),
      .rst_ni   (rx_rst_ni),
      .bits_i   (sl_bits[s]),
      .mode_i   (chk_mode),
      .clr_i    (clr),
      .errors_o (errs[s]),
      .count_o  (err_cnt[s])
    );
  end

  train_seq #(.NB(NB)) u_train_seq (
    .clk_i        (rx_ck125_i),
    .rst_ni       (rx_rst_ni),
    .start_i      (start),
    .settle_len_i (settle_len),
    .idle_len_i   (idle_len),
    .prbs_len_i   (prbs_len),
    .train_len_i  (train_len),
    .guard_i      (guard),
    .mark_wait_i  (mark_wait),
    .dsk_ofs_i    (dsk_ofs),
    .ones_i       (ones),
    .err_i        (errs),
    .word_i       (slipped),
    .trim_e_o     (seq_trim_e),
    .trim_o_o     (seq_trim_o),
    .dly_o        (seq_dly),
    .slip_o       (seq_slip),
    .wdelay_o     (seq_wdelay),
    .cut_o        (cut),
    .settle_o     (settle_o),
    .align_o      (align_o),
    .state_o      (state),
    .error_o      (error),
    .trained_o    (trained),
    .time_o       (train_time)
  );

  // codes: the sequencer's, or the register block's while CTRL.override is set
  assign trim_e_o     = override ? ovr_trim_e : seq_trim_e;
  assign trim_o_o     = override ? ovr_trim_o : seq_trim_o;
  assign dly_o        = override ? ovr_dly    : seq_dly;
  assign slip         = override ? ovr_slip   : seq_slip;
  assign wdelay       = override ? ovr_wdelay : seq_wdelay;
  assign rx_trained_o = trained;
  assign rx_state_o   = state;

endmodule
