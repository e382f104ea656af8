// sync_bit.sv -- two-flop synchroniser of one level into the clock domain of clk_i.
//
// d_i comes from another clock domain (a level, or a toggle that changes at most once in two of
// this domain's clocks); q_o follows it two to three clk_i edges later. The first flop may go
// metastable; the second gives it a whole period to resolve. The flow keeps the pair adjacent
// and takes d_i as a false path (set_false_path to sync1_q).
module sync_bit #(
  parameter logic RESET = 1'b0
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);

  logic sync1_q, sync2_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync1_q <= RESET;
      sync2_q <= RESET;
    end else begin
      sync1_q <= d_i;
      sync2_q <= sync1_q;
    end
  end

  assign q_o = sync2_q;

endmodule
