// tx_sched.sv -- the transmitter's training schedule, TX ck125.
//
// After reset, and until start_i, the line is quiet (IDLE, en_o = 0). From start_i:
//   IDLE idle_len_i words, PRBS7 prbs_len_i words, the training word train_len_i words,
//   one MARKER word on all bits (C2), then DATA until the next start_i.
// There is no back channel: the receiver follows the same schedule from its own train_start, up
// to S words earlier or later, and each of its phases keeps a guard inside the TX phase (C4).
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

  logic [17:0] cnt_q;               // words since start_i (saturating)
  logic        run_q;               // a schedule has started
  logic [17:0] b1, b2, b3;          // TX phase boundaries

  assign b1 = {2'b0, idle_len_i};
  assign b2 = b1 + {2'b0, prbs_len_i};
  assign b3 = b2 + {2'b0, train_len_i};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q  <= '0;
      run_q  <= 1'b0;
      mode_o <= TxIdle;
      en_o   <= 1'b0;
      load_o <= 1'b0;
    end else begin
      load_o <= start_i;
      if (start_i) begin
        cnt_q  <= '0;
        run_q  <= 1'b1;
        mode_o <= TxIdle;
        en_o   <= 1'b0;
      end else if (run_q) begin
        if (cnt_q != '1) cnt_q <= cnt_q + 18'd1;
        // the mode for word cnt_q + 1
        if (cnt_q + 18'd1 < b1) begin
          mode_o <= TxIdle;
          en_o   <= 1'b0;
        end else if (cnt_q + 18'd1 < b2) begin
          mode_o <= TxPrbs7;
          en_o   <= 1'b1;
        end else if (cnt_q + 18'd1 < b3) begin
          mode_o <= TxTrain;
          en_o   <= 1'b1;
        end else if (cnt_q + 18'd1 == b3) begin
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
