// lane_model.sv -- the analog of one Tobra link between chiplet A's TX logic and chiplet B's RX
// logic, event-driven and real-number (doc/interfaces.rst, "Real-number model"): TX clocks and
// dividers, eight bits of ser4, driver, pads, channel, termination, level shifter, two slicers
// and deserialiser, and the clock lane (clk_amp, clk_div, spine, dly_line).
//
// Plusargs read here:
//   +params=FILE            the corner's parameter file (required)
//   +skew_ps=s0,...,s7      skew injected on each bit's CKd (ps); one value: all bits
//   +offset_mv=o0,...,o15   offset injected on each slicer, pad-referred (mV), in the order
//                           e0,o0,e1,o1,...,e7,o7; one value: all slicers
//   +seed=N                 noise seed (default 1)
// The mask and decision counters are each slicer's public variables (slicer.sv), gathered here
// per slicer (index 2 b even, 2 b + 1 odd) and summed over the link (mask_viol_trained, ...).
// settle_i is not used: clk_amp's clock is taken as settled (rx_clk.sv).
`timescale 1ps/1fs
module lane_model #(parameter int NB = 8) (
  output logic                  tx_ck250_o, tx_ck125_o,
  input  logic [NB-1:0][7:0]    tx_d_i,
  input  logic                  tx_en_i,
  output logic                  rx_ck250_o, rx_ck125_o,
  input  logic                  rx_rst_i,
  input  logic [NB-1:0][5:0]    trim_e_i, trim_o_i, dly_i,
  input  logic                  settle_i, align_i,
  output logic [NB-1:0][7:0]    rx_q_o,
  input  logic                  judge_i
);
  logic go = 0;
  logic ck1g;
  logic [2:0] ph;
  longint n_ui;
  real ck250_rise_t, ck250_fall_t;
  real skew_ps[NB];
  real off_e_v[NB];
  real off_o_v[NB];
  int seed = 1;

  // public counters (slicer.sv, deser.sv), read by the harness
  longint n_dec[2 * NB], n_meta[2 * NB], n_judged[2 * NB], n_viol_trained[2 * NB];
  longint n_viol_trained_chk[2 * NB], n_cover[2 * NB], n_data[2 * NB], n_viol_data[2 * NB];
  longint n_viol_data_chk[2 * NB];
  longint n_hist_miss[2 * NB], n_handoff_viol[NB], n_loads[NB];
  // their sums over the link
  longint mask_viol_trained;      // mask violations on trained decisions (immediate assertion)
  longint mask_viol_trained_chk;  // the same without the assertion (a cross-check)
  longint trained_decisions;      // trained decisions with data on the line (plain count)
  longint trained_covered;        // the same, counted by the cover property
  longint mask_viol_data;         // mask violations on all decisions with data on the line
                                  // (immediate assertion)
  longint mask_viol_data_chk;     // the same without the assertion (a cross-check)
  longint data_decisions;
  longint meta_decisions;
  longint hist_misses;            // a mask window older than the segments kept: must stay 0
  longint handoff_viol;           // deser words changing outside 1.0-3.2 ns after ck250 (R1)
  always_comb begin
    mask_viol_trained = 0;
    mask_viol_trained_chk = 0;
    trained_decisions = 0;
    trained_covered = 0;
    mask_viol_data = 0;
    mask_viol_data_chk = 0;
    data_decisions = 0;
    meta_decisions = 0;
    hist_misses = 0;
    handoff_viol = 0;
    for (int s = 0; s < 2 * NB; s++) begin
      mask_viol_trained += n_viol_trained[s];
      mask_viol_trained_chk += n_viol_trained_chk[s];
      trained_decisions += n_judged[s];
      trained_covered += n_cover[s];
      mask_viol_data += n_viol_data[s];
      mask_viol_data_chk += n_viol_data_chk[s];
      data_decisions += n_data[s];
      meta_decisions += n_meta[s];
      hist_misses += n_hist_miss[s];
    end
    for (int b = 0; b < NB; b++) handoff_viol += n_handoff_viol[b];
  end

  // comma-separated reals; one value stands for all n
  function automatic void spread(string s, int n, string what, output real v[NB * 2]);
    real vals[$];
    lane_pkg::parse_list(s, what, vals);
    if (vals.size() == 1) for (int i = 0; i < n; i++) v[i] = vals[0];
    else if (vals.size() == n) for (int i = 0; i < n; i++) v[i] = vals[i];
    else $fatal(1, "lane_model: +%s needs 1 or %0d values, got %0d", what, n, vals.size());
  endfunction

  initial begin
    string fname, s;
    real v[NB * 2];
    if (!$value$plusargs("params=%s", fname)) $fatal(1, "lane_model: +params=FILE is required");
    lane_pkg::load_params(fname);
    for (int b = 0; b < NB; b++) begin
      skew_ps[b] = 0.0;
      off_e_v[b] = 0.0;
      off_o_v[b] = 0.0;
    end
    if ($value$plusargs("skew_ps=%s", s)) begin
      spread(s, NB, "skew_ps", v);
      for (int b = 0; b < NB; b++) skew_ps[b] = v[b];
    end
    if ($value$plusargs("offset_mv=%s", s)) begin
      spread(s, 2 * NB, "offset_mv", v);
      for (int b = 0; b < NB; b++) begin
        off_e_v[b] = 1e-3 * v[2 * b];
        off_o_v[b] = 1e-3 * v[2 * b + 1];
      end
    end
    if ($value$plusargs("seed=%d", seed)) ;
    go = 1;
  end

  tx_clk u_tx_clk (.go_i(go), .ck1g_o(ck1g), .ph_o(ph), .n_o(n_ui), .ck250_o(tx_ck250_o),
                   .ck125_o(tx_ck125_o));
  rx_clk u_rx_clk (.go_i(go), .rst_i(rx_rst_i), .ck250_o(rx_ck250_o), .ck125_o(rx_ck125_o),
                   .ck250_rise_t_o(ck250_rise_t), .ck250_fall_t_o(ck250_fall_t));

  // A count that can't be trusted fails the run: the immediate assertion's count against the
  // plain one, the cover property's (Verilator counts it only when built with --coverage-user)
  // against the plain count of trained decisions, and every mask window within the kept
  // segments. Verilator runs a final block after $finish, prints its $fatal as %Fatal
  // and still exits 0: so each harness makes the same checks before its $finish (tb_link's
  // check_counters, tb_logic's check_model), and both benches fail a run whose output holds a
  // %Fatal or %Error line. This block stays for any other harness.
  final begin
    if (mask_viol_data != mask_viol_data_chk)
      $fatal(1, "lane_model: the assertion counted %0d mask violations with data, the plain count %0d",
             mask_viol_data, mask_viol_data_chk);
    if (mask_viol_trained != mask_viol_trained_chk)
      $fatal(1, "lane_model: the assertion counted %0d mask violations, the plain count %0d",
             mask_viol_trained, mask_viol_trained_chk);
    if (trained_covered != trained_decisions)
      $fatal(1, "lane_model: the cover property counted %0d trained decisions, the plain count %0d%s",
             trained_covered, trained_decisions,
             trained_covered == 0 ? " (build with --coverage-user)" : "");
    if (hist_misses != 0)
      $fatal(1, "lane_model: %0d mask windows reached before the net's kept segments", hist_misses);
  end

  for (genvar b = 0; b < NB; b++) begin : g_bit
    lane_bit #(.B(b)) u_bit (
      .go_i(go), .ck1g_i(ck1g), .ph_i(ph), .n_i(n_ui), .d_i(tx_d_i[b]), .en_i(tx_en_i),
      .trim_e_i(trim_e_i[b]), .trim_o_i(trim_o_i[b]), .dly_i(dly_i[b]), .skew_ps_i(skew_ps[b]),
      .off_e_v_i(off_e_v[b]), .off_o_v_i(off_o_v[b]), .seed_i(seed),
      .ck250_rise_t_i(ck250_rise_t), .ck250_fall_t_i(ck250_fall_t), .align_i, .rst_i(rx_rst_i),
      .judge_i, .rx_q_o(rx_q_o[b]));
    // the slicers' counters, index 2 b (even) and 2 b + 1 (odd), and the deserialiser's
    assign n_dec[2 * b] = u_bit.u_sl_e.n_dec;
    assign n_dec[2 * b + 1] = u_bit.u_sl_o.n_dec;
    assign n_meta[2 * b] = u_bit.u_sl_e.n_meta;
    assign n_meta[2 * b + 1] = u_bit.u_sl_o.n_meta;
    assign n_judged[2 * b] = u_bit.u_sl_e.n_judged;
    assign n_judged[2 * b + 1] = u_bit.u_sl_o.n_judged;
    assign n_viol_trained[2 * b] = u_bit.u_sl_e.n_viol_trained;
    assign n_viol_trained[2 * b + 1] = u_bit.u_sl_o.n_viol_trained;
    assign n_viol_trained_chk[2 * b] = u_bit.u_sl_e.n_viol_trained_chk;
    assign n_viol_trained_chk[2 * b + 1] = u_bit.u_sl_o.n_viol_trained_chk;
    assign n_cover[2 * b] = u_bit.u_sl_e.n_cover;
    assign n_cover[2 * b + 1] = u_bit.u_sl_o.n_cover;
    assign n_data[2 * b] = u_bit.u_sl_e.n_data;
    assign n_data[2 * b + 1] = u_bit.u_sl_o.n_data;
    assign n_viol_data[2 * b] = u_bit.u_sl_e.n_viol_data;
    assign n_viol_data[2 * b + 1] = u_bit.u_sl_o.n_viol_data;
    assign n_viol_data_chk[2 * b] = u_bit.u_sl_e.n_viol_data_chk;
    assign n_viol_data_chk[2 * b + 1] = u_bit.u_sl_o.n_viol_data_chk;
    assign n_hist_miss[2 * b] = u_bit.u_sl_e.n_hist_miss;
    assign n_hist_miss[2 * b + 1] = u_bit.u_sl_o.n_hist_miss;
    assign n_handoff_viol[b] = u_bit.u_deser.n_handoff_viol;
    assign n_loads[b] = u_bit.u_deser.n_loads;
  end
endmodule
