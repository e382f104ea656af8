// prbs_chk.sv -- self-synchronising PRBS7 / PRBS15 checker for one slicer's stream (R7).
//
// One checker a slicer, 16 a link: the even slicer of a bit sees every other bit of the line,
// and a PRBS decimated by 2 obeys the same recurrence (squaring is the Frobenius map, so the
// decimated sequence has the same minimal polynomial), so each checker predicts
//   p[n] = r[n-6] ^ r[n-7] (PRBS7) or r[n-14] ^ r[n-15] (PRBS15)
// from the bits r it has received, and counts r[n] != p[n]. One flipped bit counts 3 times
// (itself and the two predictions it feeds). A run of zeros longer than the sequence allows
// (6 for PRBS7, 14 for PRBS15) counts too, so that a dead or idle stream never passes: bit n
// errs when it ends 7 (15) zeros in a row, read from the history. Errors are not counted for
// two words after reset or a change of mode (the history refills: 16 bits cover the 15 read).
// count_o adds errors_o a word after it is given (clr_i drops the word in that register too).
module prbs_chk (
  input  logic        clk_i,      // RX ck125
  input  logic        rst_ni,
  input  logic [7:0]  bits_i,     // this slicer's 8 bits of the word, index 0 the oldest
  input  logic        mode_i,     // 0: PRBS7, 1: PRBS15
  input  logic        clr_i,      // clear count_o
  output logic [3:0]  errors_o,   // errors in the last word
  output logic [15:0] count_o     // errors since clr_i, saturating
);

  logic [14:0] hist_q;            // the last 15 bits received, index 14 the newest
  logic [1:0]  prime_q;           // words left before errors count
  logic        mode_q;
  logic        clr_q;             // errors_o holds a word taken before a clear
  logic [22:0] ext;
  logic [7:0]  err_bit;
  logic [3:0]  err_d;

  always_comb begin
    ext = {bits_i, hist_q};
    for (int j = 0; j < 8; j++) begin
      logic p, zeros;
      p     = mode_i ? (ext[15 + j - 14] ^ ext[15 + j - 15]) : (ext[15 + j - 6] ^ ext[15 + j - 7]);
      zeros = mode_i ? (ext[15 + j -: 15] == '0) : (ext[15 + j -: 7] == '0);
      err_bit[j] = (bits_i[j] != p) || zeros;
    end
    err_d = '0;
    for (int j = 0; j < 8; j++) err_d += {3'b0, err_bit[j]};
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q   <= '0;
      prime_q  <= 2'd2;
      mode_q   <= 1'b0;
      clr_q    <= 1'b0;
      errors_o <= '0;
      count_o  <= '0;
    end else begin
      hist_q <= ext[22:8];
      mode_q <= mode_i;
      clr_q  <= clr_i;
      if (mode_i != mode_q) begin
        prime_q  <= 2'd2;
        errors_o <= '0;
      end else if (prime_q != 2'd0) begin
        prime_q  <= prime_q - 2'd1;
        errors_o <= '0;
      end else begin
        errors_o <= err_d;
      end
      if (clr_i) count_o <= '0;
      else if (!clr_q) begin
        if ({1'b0, count_o} + {13'b0, errors_o} > 17'hFFFF) count_o <= 16'hFFFF;
        else count_o <= count_o + {12'b0, errors_o};
      end
    end
  end

endmodule
