// sync_bundle.sv -- a W-bit value carried from one clock domain to another by a toggle handshake.
//
// Source: when a send is asked (send_i, or one left pending) and the last transfer has been
// acknowledged (ack == req), hold_q takes data_i and req toggles. Destination: req passes two
// flops; when it differs from ack_q, data_o takes hold_q, ack_q follows req, and valid_o is high
// for one clock. ack passes two flops back to the source. hold_q changes only when the last
// transfer is acknowledged, so it is steady from two destination clocks before it is taken until
// after it is taken: no bit of it is sampled while it moves. Only req and ack cross through
// synchronisers; hold_q to data_o is a multicycle path (the flow takes it as a false path with a
// max delay under one destination period). With send_i held high the value is carried again and
// again, one transfer in about six clocks when both sides run at the word rate.
module sync_bundle #(
  parameter int unsigned W = 8
) (
  input  logic         src_clk_i,
  input  logic         src_rst_ni,
  input  logic         send_i,       // carry data_i (now, or once the last transfer is done)
  input  logic [W-1:0] data_i,
  input  logic         dst_clk_i,
  input  logic         dst_rst_ni,
  output logic [W-1:0] data_o,
  output logic         valid_o,      // one destination clock: data_o has just been taken
  output logic         valid_next_o, // high in the destination clock before valid_o
  output logic [W-1:0] data_next_o   // what data_o takes with valid_next_o (a held crossing too)
);

  // ---- source domain -------------------------------------------------------------------------
  logic         req_q, pend_q, ack_src;
  logic [W-1:0] hold_q;
  logic         ack_q;

  sync_bit u_ack_sync (.clk_i(src_clk_i), .rst_ni(src_rst_ni), .d_i(ack_q), .q_o(ack_src));

  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      req_q  <= 1'b0;
      pend_q <= 1'b0;
      hold_q <= '0;
    end else if ((send_i || pend_q) && ack_src == req_q) begin
      hold_q <= data_i;
      req_q  <= ~req_q;
      pend_q <= 1'b0;
    end else if (send_i) begin
      pend_q <= 1'b1;
    end
  end

  // ---- destination domain --------------------------------------------------------------------
  logic req_dst;

  sync_bit u_req_sync (.clk_i(dst_clk_i), .rst_ni(dst_rst_ni), .d_i(req_q), .q_o(req_dst));
  assign valid_next_o = (req_dst != ack_q);
  assign data_next_o  = hold_q;

  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      ack_q   <= 1'b0;
      data_o  <= '0;
      valid_o <= 1'b0;
    end else begin
      valid_o <= 1'b0;
      if (valid_next_o) begin
        data_o  <= hold_q;
        ack_q   <= req_dst;
        valid_o <= 1'b1;
      end
    end
  end

endmodule
