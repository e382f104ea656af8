// prbs_gen.sv -- PRBS7 (x^7 + x^6 + 1) and PRBS15 (x^15 + x^14 + 1), 16 bits a word.
//
// s[n] = s[n-6] ^ s[n-7] (PRBS7) or s[n-14] ^ s[n-15] (PRBS15). bits_o[0] is sent first.
// The state is the last 15 bits sent; each bit of the link loads its own seed, so that no two
// bits carry the same sequence at the same time. A seed must have a 1 in bits [14:8] (the last
// seven bits, the whole PRBS7 state), which keeps both sequences out of the all-zero state.
module prbs_gen (
  input  logic        clk_i,    // TX ck125
  input  logic        rst_ni,
  input  logic        load_i,   // restart from seed_i
  input  logic        mode_i,   // 0: PRBS7, 1: PRBS15
  input  logic [14:0] seed_i,
  output logic [15:0] bits_o
);

  logic [14:0] state_q;   // state_q[i] = s[n-15+i]: index 14 is the newest bit
  logic [30:0] ext;       // ext[0..14] = state, ext[15..30] = the next 16 bits
  logic [14:0] state_d;
  logic [15:0] bits_d;

  always_comb begin
    ext = '0;
    ext[14:0] = state_q;
    for (int j = 0; j < 16; j++) begin
      if (mode_i) ext[15 + j] = ext[15 + j - 14] ^ ext[15 + j - 15];
      else        ext[15 + j] = ext[15 + j - 6]  ^ ext[15 + j - 7];
    end
    bits_d  = ext[30:15];
    state_d = ext[30:16];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= 15'h7FFF;
      bits_o  <= '0;
    end else if (load_i) begin
      state_q <= seed_i;
      bits_o  <= '0;
    end else begin
      state_q <= state_d;
      bits_o  <= bits_d;
    end
  end

endmodule
