// tb_reset.sv -- reset test of tobra_logic in Icarus: every output bit must be 0 or 1 while the
// resets are held and after they are released, with every input driven to a known level and
// the clocks running. Prints "reset_unknown_bits = N" (x or z bits, summed over both samples).
`timescale 1ps/1ps
module tb_reset;
  localparam int NB = 8;

  logic                tx_ck250 = 1'b0, tx_ck125 = 1'b0, rx_ck250 = 1'b0, rx_ck125 = 1'b0;
  logic                tx_rst_n, rx_rst_n;
  logic [NB-1:0][15:0] tx_word;
  logic [NB-1:0][7:0]  rx_q;
  logic [7:0]          reg_addr;
  logic [31:0]         reg_wdata;
  logic                reg_we;

  logic [NB-1:0][7:0]  tx_d;
  logic                tx_en;
  logic [NB-1:0][5:0]  trim_e, trim_o, dly;
  logic                settle, align;
  logic [NB-1:0][15:0] rx_word;
  logic                rx_trained;
  logic [3:0]          rx_state;
  logic [31:0]         reg_rdata;

  always #2000 tx_ck250 = ~tx_ck250;
  always @(posedge tx_ck250) tx_ck125 <= ~tx_ck125;
  always #2000 rx_ck250 = ~rx_ck250;   // a different phase from the TX clocks
  always @(posedge rx_ck250) rx_ck125 <= ~rx_ck125;

  tobra_logic #(.NB(NB)) dut (
    .tx_ck250_i (tx_ck250), .tx_ck125_i (tx_ck125), .tx_rst_ni (tx_rst_n),
    .tx_word_i  (tx_word),  .tx_d_o     (tx_d),     .tx_en_o   (tx_en),
    .rx_ck250_i (rx_ck250), .rx_ck125_i (rx_ck125), .rx_rst_ni (rx_rst_n),
    .rx_q_i     (rx_q),
    .trim_e_o   (trim_e),   .trim_o_o   (trim_o),   .dly_o     (dly),
    .settle_o   (settle),   .align_o    (align),
    .rx_word_o  (rx_word),  .rx_trained_o (rx_trained), .rx_state_o (rx_state),
    .reg_addr_i (reg_addr), .reg_wdata_i (reg_wdata), .reg_we_i (reg_we), .reg_rdata_o (reg_rdata)
  );

  // every output, concatenated
  wire [NB*8 + 1 + 3*NB*6 + 2 + NB*16 + 1 + 4 + 32 - 1:0] outs =
    {tx_d, tx_en, trim_e, trim_o, dly, settle, align, rx_word, rx_trained, rx_state, reg_rdata};

  function automatic int unknown_bits(input logic [$bits(outs)-1:0] v);
    int n;
    n = 0;
    for (int i = 0; i < $bits(outs); i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  initial begin
    int n_held, n_released;
    tx_rst_n  = 1'b0;
    rx_rst_n  = 1'b0;
    tx_word   = '0;
    rx_q      = '0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    #100000;                       // 12 words with the resets held and the clocks running
    n_held = unknown_bits(outs);
    tx_rst_n = 1'b1;
    rx_rst_n = 1'b1;
    #100000;                       // 12 words after release
    n_released = unknown_bits(outs);
    $display("outputs checked = %0d bits, twice", $bits(outs));
    $display("unknown while held = %0d, after release = %0d", n_held, n_released);
    $display("reset_unknown_bits = %0d", n_held + n_released);
    $finish;
  end
endmodule
