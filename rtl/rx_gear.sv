// rx_gear.sv -- 8:16 gear of the receiver with bit slip and a word delay, per data bit.
//
// q_i (e0 o0 e1 o1 e2 o2 e3 o3, index 0 the oldest) changes 1.0-3.2 ns after a ck250 rise; the
// next rise takes it, with 0.8 ns setup and 1.0 ns hold (E1). Two successive captures make a raw
// word (the older one in bits [7:0]); the pair is formed on the ck250 rise in the middle of a
// ck125 period, so that it is steady for 4 ns around the ck125 rise that takes it. ck125 is read
// as a level on the ck250 fall, half a period from its edges (ph_q). It toggles on every ck250
// rise, so a fall with ck125 low comes a period before a middle rise: mid_q takes !ph_q on each
// rise for the next, and the pair's enable has a whole ck250 period from a rising-edge flop.
// After reset, or a gap of an odd number of periods in the forwarded clock, the first pair may
// be taken a period off; every later one is right.
// Slip: the word is taken from the stream of the last two raw words, {raw, raw_prev}, starting
// at bit slip_i (0 = raw_prev as it is, 15 = its last bit and 15 bits of raw): a shift across
// two words, not a rotation of one (a rotation never reproduces a single marker word).
// wdelay_i: the bit's word is delayed one word, for bits whose marker arrives a word early (C2).
// ones_o: each slicer's ones in raw_o (the even slicer's at even indices), counted from the pair
// in the 4 ns before the ck125 rise that takes it, so it is registered with raw_o.
module rx_gear
  import tobra_pkg::*;
#(
  parameter int unsigned NB = 8
) (
  input  logic                 clk_i,      // RX ck250
  input  logic                 ck125_i,    // RX ck125: the word clock (and read as a level)
  input  logic                 rst_ni,
  input  logic [NB-1:0][7:0]   q_i,
  input  logic [NB-1:0][3:0]   slip_i,     // ck125 domain
  input  logic [NB-1:0]        wdelay_i,   // ck125 domain
  output logic [NB-1:0][15:0]  raw_o,      // ck125 domain: the raw word, for checkers and counts
  output logic [2*NB-1:0][3:0] ones_o,     // ck125 domain: ones in raw_o, slicer 2b even, 2b + 1 odd
  output logic [NB-1:0][15:0]  slipped_o,  // ck125 domain: the word after slip, before wdelay
  output logic [NB-1:0][15:0]  word_o      // ck125 domain: the word after slip and wdelay
);

  logic [NB-1:0][7:0]  q_q, half_q;
  logic [NB-1:0][15:0] pair_q, raw_prev_q;
  logic [NB-1:0][15:0] slipped_prev_q;
  logic                ph_q;   // ck125 level at the last ck250 fall
  logic                mid_q;  // this rise is the middle of a ck125 period

  // ---- CK250 RESET ---------------------------------------------------------------------------
  // rst_ni is released on the word clock; the ck250 registers take it through two ck250 flops
  // of their own (set with rst_ni, released on the second ck250 rise after it), so that only
  // these two see the port's release and the rest recover from a ck250 register
  logic [1:0]          rst250_q;
  logic                rst250_n;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rst250_q <= '0;
    else         rst250_q <= {rst250_q[0], 1'b1};
  end
  assign rst250_n = rst250_q[1];

  always_ff @(negedge clk_i or negedge rst250_n) begin
    if (!rst250_n) ph_q <= 1'b0;
    else         ph_q <= ck125_i;
  end

  always_ff @(posedge clk_i or negedge rst250_n) begin
    if (!rst250_n) begin
      q_q    <= '0;
      half_q <= '0;
      mid_q  <= 1'b0;
      pair_q <= '0;
    end else begin
      q_q    <= q_i;
      half_q <= q_q;
      mid_q  <= !ph_q;
      if (mid_q) begin
        for (int b = 0; b < NB; b++) pair_q[b] <= {q_q[b], half_q[b]};
      end
    end
  end

  // each slicer's ones in the pair
  logic [2*NB-1:0][3:0] ones_d;
  always_comb begin
    logic [15:0] sl;                // a pair as {odd slicer's byte, even slicer's byte}
    for (int b = 0; b < NB; b++) begin
      sl              = by_slicer(pair_q[b]);
      ones_d[2*b]     = popcount8(sl[7:0]);
      ones_d[2*b + 1] = popcount8(sl[15:8]);
    end
  end

  // the word at slip: bits slip .. slip + 15 of the stream {raw, raw_prev}
  logic [NB-1:0][15:0] slipped_d;
  always_comb begin
    for (int b = 0; b < NB; b++) slipped_d[b] = 16'({raw_o[b], raw_prev_q[b]} >> slip_i[b]);
  end

  always_ff @(posedge ck125_i or negedge rst_ni) begin
    if (!rst_ni) begin
      raw_o          <= '0;
      ones_o         <= '0;
      raw_prev_q     <= '0;
      slipped_o      <= '0;
      slipped_prev_q <= '0;
      word_o         <= '0;
    end else begin
      raw_o      <= pair_q;
      ones_o     <= ones_d;
      raw_prev_q <= raw_o;
      for (int b = 0; b < NB; b++) begin
        slipped_o[b] <= slipped_d[b];
        word_o[b]    <= wdelay_i[b] ? slipped_prev_q[b] : slipped_o[b];
      end
      slipped_prev_q <= slipped_o;
    end
  end

endmodule
