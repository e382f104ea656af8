// tx_gear.sv -- 16:8 gear of the transmitter, one register of 8 bits a data bit.
//
// ser4 captures d on the rise of ck250 and sends d0 first, so d_o changes on the fall of ck250,
// half a period (2 ns) from that capture. word_i is the ck125 word (it changes at the ck125 rise,
// which is a ck250 rise); at the ck250 fall after it ck125 is high and the first half,
// word[7:0], goes out; at the next fall ck125 is low and word[15:8] follows. ck125 is read as a
// level half a ck250 period from its edges.
module tx_gear #(
  parameter int unsigned NB = 8
) (
  input  logic                 clk_i,     // TX ck250
  input  logic                 rst_ni,
  input  logic                 ck125_i,   // TX ck125, read as a level on the ck250 fall
  input  logic [NB-1:0][15:0]  word_i,    // ck125 domain
  output logic [NB-1:0][7:0]   d_o        // d_o[b][0] is sent first
);

  logic [NB*16-1:0] word_f;   // flat view of word_i: bit b's word at [16 b +: 16]
  assign word_f = word_i;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_o <= '0;
    end else begin
      for (int b = 0; b < NB; b++) d_o[b] <= ck125_i ? word_f[16*b +: 8] : word_f[16*b+8 +: 8];
    end
  end

endmodule
