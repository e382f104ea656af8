// tx_sched.sv -- the transmitter's training schedule, TX ck125.
//
// After reset, and until start_i, the line is quiet (IDLE, en_o = 0). From start_i:
//   IDLE idle_len_i words, PRBS7 prbs_len_i words, the training word train_len_i words,
//   one MARKER word on all bits (C2), then DATA until the next start_i.
// There is no back channel: the receiver follows the same schedule from its own train_start, up
// to S words earlier or later, and each of its phases keeps a guard inside the TX phase (C4).
// The mode of the next word w (nxt_q) follows three flags, w >= b1 = idle, w >= b2 = b1 + prbs
// and w >= b3 = b2 + train, each set once reached and held (past || hit). The sums are never
// formed: u_q counts the words since b1 and v_q those since b2, so each hit is an equality with
// a length as the register block holds it. The counts saturate, so DATA holds.
module tx_sched
  import tobra_pkg::*;
(
  input  logic        clk_i,        // TX ck125
  input  logic        rst_ni,
  input  logic        start_i,      // one-word pulse, TX domain
  input  logic [15:0] idle_len_i,
  input  logic [15:0] prbs_len_i,
  input  logic [15:0] train_len_i,
  output tx_mode_e    mode_o,
  output logic        en_o,         // driver enable
  output logic        load_o        // restart the PRBS generators from their seeds
);

  logic [17:0] nxt_q;               // w: the word whose mode is set next, counted from start_i
  logic [17:0] u_q, v_q;            // w - b1 once w >= b1, w - b2 once w >= b2 (else 0)
  logic        run_q;               // a schedule has started
  logic        p1_q, p2_q, p3_q;    // w - 1 >= b1, b2, b3
  logic        g1, g2, g3;          // w >= b1, b2, b3
  logic        z1, z2, z3;          // b1, b2, b3 are 0

  assign g1 = p1_q || (nxt_q == {2'b0, idle_len_i});
  assign g2 = p2_q || (g1 && u_q == {2'b0, prbs_len_i});
  assign g3 = p3_q || (g2 && v_q == {2'b0, train_len_i});
  assign z1 = (idle_len_i == '0);
  assign z2 = z1 && (prbs_len_i == '0);
  assign z3 = z2 && (train_len_i == '0);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      nxt_q  <= '0;
      u_q    <= '0;
      v_q    <= '0;
      p1_q   <= 1'b0;
      p2_q   <= 1'b0;
      p3_q   <= 1'b0;
      run_q  <= 1'b0;
      mode_o <= TxIdle;
      en_o   <= 1'b0;
      load_o <= 1'b0;
    end else begin
      load_o <= start_i;
      if (start_i) begin
        // word 0 is IDLE; the flags and counts for word 1
        nxt_q  <= 18'd1;
        u_q    <= z1 ? 18'd1 : 18'd0;
        v_q    <= z2 ? 18'd1 : 18'd0;
        p1_q   <= z1;
        p2_q   <= z2;
        p3_q   <= z3;
        run_q  <= 1'b1;
        mode_o <= TxIdle;
        en_o   <= 1'b0;
      end else if (run_q) begin
        if (nxt_q != '1) nxt_q <= nxt_q + 18'd1;
        if (!g1)              u_q <= '0;
        else if (u_q != '1)   u_q <= u_q + 18'd1;
        if (!g2)              v_q <= '0;
        else if (v_q != '1)   v_q <= v_q + 18'd1;
        p1_q <= g1;
        p2_q <= g2;
        p3_q <= g3;
        if (!g1) begin
          mode_o <= TxIdle;
          en_o   <= 1'b0;
        end else if (!g2) begin
          mode_o <= TxPrbs7;
          en_o   <= 1'b1;
        end else if (!g3) begin
          mode_o <= TxTrain;
          en_o   <= 1'b1;
        end else if (!p3_q) begin
          mode_o <= TxMarker;
          en_o   <= 1'b1;
        end else begin
          mode_o <= TxData;
          en_o   <= 1'b1;
        end
      end
    end
  end

endmodule
