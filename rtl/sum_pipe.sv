// sum_pipe.sv -- y = a + b (SUB = 0) or a - b (SUB = 1), 18 bits, in two stages of 9 bits: the
// low half and its carry are registered, then the high half is added with that carry. For
// operands that hold still (train_seq's lengths and sums between starts): the high half reads
// them as they are, so y is right two clocks after they settle.
module sum_pipe #(
  parameter bit SUB = 1'b0
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [17:0] a_i,
  input  logic [17:0] b_i,
  output logic [17:0] y_o
);

  logic [17:0] bb;
  logic [9:0]  lo_q;

  assign bb = SUB ? ~b_i : b_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lo_q <= '0;
      y_o  <= '0;
    end else begin
      lo_q <= {1'b0, a_i[8:0]} + {1'b0, bb[8:0]} + {9'b0, SUB};
      y_o  <= {a_i[17:9] + bb[17:9] + {8'b0, lo_q[9]}, lo_q[8:0]};
    end
  end

endmodule
