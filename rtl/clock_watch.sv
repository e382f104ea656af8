// clock_watch.sv -- the watchdog on the forwarded clock, on the local TX word clock (F4).
//
// presence_i is a level from the RX word-clock domain that toggles every two RX words while the
// forwarded clock runs (and the RX side is out of reset); it is synchronised here and each of
// its changes counted. From start_i the watchdog counts TX words:
//   - at max(settle, guard, PresenceWords) words, the end of SETTLE, it needs PresenceMin changes
//     since start_i and one within the last LostWords words: otherwise NO_CLOCK;
//   - after that, LostWords words with no change (the clock stopped) is NO_CLOCK too.
// no_clock_o holds until the next start_i or reset, with time_o the words from start_i to it.
// train_seq's own time-outs count the forwarded clock, so without this nothing would end a
// training whose clock is missing. The end of SETTLE is three flags, k + 1 >= PresenceWords,
// settle and guard at word k, each set once reached and held (past || hit), so the count
// (cnt1_q, one word ahead of the words counted) is only compared for equality.
module clock_watch
  import tobra_pkg::*;
(
  input  logic        clk_i,          // TX ck125
  input  logic        rst_ni,
  input  logic        start_i,        // one-word pulse: a training starts
  input  logic [15:0] settle_len_i,
  input  logic [15:0] guard_i,
  input  logic        presence_i,     // from the RX domain: toggles every two RX words
  output logic        no_clock_o,
  output logic [17:0] time_o          // words from start_i to NO_CLOCK
);

  logic        presence, presence_q, change;
  logic        run_q, judged_q;
  logic [17:0] cnt1_q;                // words since start_i, plus one
  logic        p_min_q, p_set_q, p_grd_q;
  logic        f_min, f_set, f_grd;
  logic [3:0]  seen_q;                // changes since start_i, saturating
  logic [3:0]  quiet_q;               // words since the last change, saturating

  sync_bit u_presence_sync (.clk_i, .rst_ni, .d_i(presence_i), .q_o(presence));

  assign change = presence ^ presence_q;

  assign f_min = p_min_q || (cnt1_q == 18'(PresenceWords));
  assign f_set = p_set_q || (cnt1_q == {2'b0, settle_len_i});
  assign f_grd = p_grd_q || (cnt1_q == {2'b0, guard_i});

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      presence_q <= 1'b0;
      run_q      <= 1'b0;
      judged_q   <= 1'b0;
      cnt1_q     <= 18'd1;
      p_min_q    <= 1'b0;
      p_set_q    <= 1'b0;
      p_grd_q    <= 1'b0;
      seen_q     <= '0;
      quiet_q    <= '0;
      no_clock_o <= 1'b0;
      time_o     <= '0;
    end else begin
      presence_q <= presence;
      if (change)              quiet_q <= '0;
      else if (quiet_q != '1)  quiet_q <= quiet_q + 4'd1;
      if (start_i) begin
        run_q      <= 1'b1;
        judged_q   <= 1'b0;
        cnt1_q     <= 18'd1;
        p_min_q    <= 1'b0;
        p_set_q    <= (settle_len_i == '0);
        p_grd_q    <= (guard_i == '0);
        seen_q     <= '0;
        quiet_q    <= '0;
        no_clock_o <= 1'b0;
        time_o     <= '0;
      end else if (run_q && !no_clock_o) begin
        if (cnt1_q != '1) cnt1_q <= cnt1_q + 18'd1;
        p_min_q <= f_min;
        p_set_q <= f_set;
        p_grd_q <= f_grd;
        if (change && seen_q != '1) seen_q <= seen_q + 4'd1;
        if (!judged_q) begin
          if (f_min && f_set && f_grd) begin
            judged_q <= 1'b1;
            if (seen_q < 4'(PresenceMin) || quiet_q >= 4'(LostWords)) begin
              no_clock_o <= 1'b1;
              time_o     <= cnt1_q;
            end
          end
        end else if (quiet_q >= 4'(LostWords)) begin
          no_clock_o <= 1'b1;
          time_o     <= cnt1_q;
        end
      end
    end
  end

endmodule
