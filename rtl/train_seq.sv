// train_seq.sv -- the receiver's training sequencer, RX ck125 (one word a clock).
//
// No back channel: from a start (train_start of this chiplet's register block) it follows the
// schedule that both chiplets are given, counting words. With b1 = idle, b2 = b1 + prbs,
// b3 = b2 + train (the TX phase boundaries) and g = guard (S + pipeline, C4):
//   SETTLE   [0, settle)           settle_o and align_o high
//   OFFSET   from max(settle, g), done by b1 - g (TX IDLE: line quiet)
//   DESKEW   from b1 + g, sweep done by b2 - g (TX PRBS7); align low
//   ALIGN    at the final codes, align pulsed once
//   SLIP     from b2 + g, done by b3 - g (TX training word)
//   MARKER   the marker expected near b3; time-out at b3 + g + mark_wait
// so that each RX phase lies inside its TX phase with the guard at both ends for a start skew
// up to S either way. Each phase ends in its own error state if it can't finish; an error state
// holds (error_o, never trained_o) until a start or reset. Reset returns to IDLE, whose outputs
// are SETTLE's; the next start runs from SETTLE.
//
// OFFSET (R2), all 16 slicers at once: 32 decisions at code 0, 32 at code 63. Both ends all-ones
// or both all-zeros: the offset is beyond the trim range -> OFFSET_TIMEOUT. Neither end
// saturated: the line is not quiet -> LINE_ERROR (checked first: data on the line makes every
// slicer unsaturated). Else a binary search, MSB first, 32 decisions a step: a trial code is kept
// while its majority is that of the code-0 side. A step waits PipeWords + OffDrop words after
// the change before it counts, since the next trial depends on this result.
// DESKEW (R3, R7, C3, F1), all 8 bits at once on one code: a code lasts 14 words, two halves
// with every slicer's threshold moved above, then below, the trim OFFSET found (each half: the
// move, 2 words dropped, 4 checked). The move is asked in pad mV (dsk_mv_i, at most DskMvMax)
// and turned into trim codes with the trim's step (trim_step_i, pad uV a code) while SETTLE
// and OFFSET run: codes = floor(move / step), by repeated addition. A self-synchronising checker accepts
// any sampling instant whose decisions are consistent, even one just past a crossing, so on a
// clean eye it would pass every code; with the thresholds moved, decisions near a crossing
// disagree with the data (a rise is seen late, a fall early), and the error-free codes are those
// where the eye is open by the move. The checker errors of a word are charged to the code that
// made them, PipeWords words after the move, so the sweep itself is not slowed by the pipeline.
// A code passes for a bit only if both of its slicers' checkers saw no error in its 8 words.
// The window search runs as the codes are judged (in order, a word after each judgement), and
// takes the centre of the widest whole window of passing codes ((len - 1) / 2 above its start),
// a run of more than MaxWindow codes being no window (it spans a crossing: tobra_pkg); a window
// cut by code 0 or 63 only when no whole one exists (cut_o set). Bits with no window at all are
// swept once more, all bits together, at half the codes (half_o set for a bit whose window
// comes from that sweep); a bit with none then -> DESKEW_TIMEOUT.
// SLIP: each bit tries slip 0..15, 4 words a try (set, 1 word to reach the word, 2 words
// matched); no match in 16 -> SLIP_TIMEOUT.
// MARKER (C2): the word in which the first marker arrives, and the next: every bit must show it
// in one of the two; if any bit shows it in the second, the bits of the first get wdelay.
// Otherwise MARKER_TIMEOUT.
// abort_i (the TX side's watchdog: the forwarded clock missing or stopped, synchronised here)
// ends any phase after SETTLE, and TRAINED, in NO_CLOCK. It is not taken in IDLE and SETTLE, so
// that a level left from the training before can't end the one that has just started.
module train_seq
  import tobra_pkg::*;
#(
  parameter int unsigned NB = 8
) (
  input  logic                    clk_i,        // RX ck125
  input  logic                    rst_ni,
  input  logic                    start_ahead_i, // one-word pulse, the word before a start
  input  logic [15:0]             settle_len_i,
  input  logic [15:0]             idle_len_i,
  input  logic [15:0]             prbs_len_i,
  input  logic [15:0]             train_len_i,
  input  logic [15:0]             guard_i,
  input  logic [15:0]             mark_wait_i,
  input  logic [4:0]              dsk_mv_i,     // DESKEW's move, pad mV
  input  logic [11:0]             trim_step_i,  // the trim's step, pad uV a code
  input  logic                    abort_i,      // the forwarded clock missing or stopped
  input  logic [2*NB-1:0][3:0]    ones_i,       // ones in this word, slicer s = 2b (even), 2b + 1 (odd)
  input  logic [2*NB-1:0][3:0]    err_i,        // checker errors in this word, same order
  input  logic [NB-1:0][15:0]     word_i,       // words after slip, before wdelay
  output logic [NB-1:0][5:0]      trim_e_o,
  output logic [NB-1:0][5:0]      trim_o_o,
  output logic [NB-1:0][5:0]      dly_o,
  output logic [NB-1:0][3:0]      slip_o,
  output logic [NB-1:0]           wdelay_o,
  output logic [NB-1:0]           cut_o,        // the bit's window was cut by code 0 or 63
  output logic [NB-1:0]           half_o,       // the bit's window was found at half the move
  output logic                    settle_o,
  output logic                    align_o,
  output train_state_e            state_o,
  output logic                    error_o,
  output logic                    trained_o,
  output logic [17:0]             time_o        // words from the start to TRAINED or the error
);

  localparam int unsigned OffStep = OffDrop + PipeWords + OffCount;   // words a search step
  localparam int unsigned DskStep = 2 * DskHalf;                      // words a code (14)
  localparam int unsigned NS      = 2 * NB;

  // ---- ENABLES -------------------------------------------------------------------------------
  // The start and the phase flag enable hundreds of registers each, so each is a register of its
  // own, set a word ahead: start_q is the start (start_ahead_i registered), and run_q is high
  // exactly while state_q is in OFFSET .. TRAINED (set wherever state_q is), the phases that
  // abort_i ends; halt is then one gate from two registers.
  logic start_q, run_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) start_q <= 1'b0;
    else         start_q <= start_ahead_i;
  end

  // ---- SCHEDULE ------------------------------------------------------------------------------
  // Each boundary is a flag per word k, set once the count reaches it and held (past || hit),
  // so that the count is only ever compared for equality. cnt_q counts words from the start,
  // cnt1_q runs one word ahead and kg_q is the count plus the guard (all saturate).
  //   SETTLE and OFFSET's start: k + 1 >= settle, k + 1 >= guard (t_off is the later of the two),
  //   OFFSET's end: k >= b1 - g, that is k + g >= b1 (never when g > b1),
  // each from the lengths as they come with the start. The later boundaries are sums, made in
  // two-stage adders (sum_pipe) from the start's lengths, all in place by word 8; their flags
  // take the boundaries once, at word 15 (k >= X for every X < 16), and hit from then on. The
  // first word that reads them is DESKEW's (word 81 at the earliest: OFFSET takes 8 steps).
  train_state_e state_q;
  logic [17:0] cnt_q, cnt1_q, kg_q;
  logic [3:0]  age_q;                                   // words from the start, saturating at 15
  logic [17:0] b1, g;
  logic [17:0] b2, b3, t_dsk, dsk_dead, t_slip, slip_dead, b3g, mark_dead;
  logic        halt;                                    // abort_i ends the phase: no count

  assign b1   = {2'b0, idle_len_i};
  assign g    = {2'b0, guard_i};
  assign halt = abort_i && run_q;

  sum_pipe #(.SUB(0)) u_b2        (.clk_i, .rst_ni, .a_i(b1),  .b_i({2'b0, prbs_len_i}),  .y_o(b2));
  sum_pipe #(.SUB(0)) u_t_dsk     (.clk_i, .rst_ni, .a_i(b1),  .b_i(g),                   .y_o(t_dsk));
  sum_pipe #(.SUB(1)) u_dsk_dead  (.clk_i, .rst_ni, .a_i(b2),  .b_i(g),                   .y_o(dsk_dead));
  sum_pipe #(.SUB(0)) u_t_slip    (.clk_i, .rst_ni, .a_i(b2),  .b_i(g),                   .y_o(t_slip));
  sum_pipe #(.SUB(0)) u_b3        (.clk_i, .rst_ni, .a_i(b2),  .b_i({2'b0, train_len_i}), .y_o(b3));
  sum_pipe #(.SUB(1)) u_slip_dead (.clk_i, .rst_ni, .a_i(b3),  .b_i(g),                   .y_o(slip_dead));
  sum_pipe #(.SUB(0)) u_b3g       (.clk_i, .rst_ni, .a_i(b3),  .b_i(g),                   .y_o(b3g));
  sum_pipe #(.SUB(0)) u_mark_dead (.clk_i, .rst_ni, .a_i(b3g), .b_i({2'b0, mark_wait_i}), .y_o(mark_dead));

  // the flags at this word: past (the words before) or hit (this word)
  logic p_set_q, p_grd_q, p_offd_q, p_dsk_q, p_dskd_q, p_slip_q, p_slipd_q, p_markd_q;
  logic f_set, f_grd, f_off, f_offd, f_dsk, f_dskd, f_slip, f_slipd, f_markd;
  assign f_set   = p_set_q   || (cnt1_q == {2'b0, settle_len_i});   // k + 1 >= settle
  assign f_grd   = p_grd_q   || (cnt1_q == g);                      // k + 1 >= guard
  assign f_off   = f_set && f_grd;                                  // k + 1 >= t_off
  assign f_offd  = p_offd_q  || (kg_q == b1);                       // k >= b1 - g
  assign f_dsk   = p_dsk_q   || (cnt1_q == t_dsk);                  // k + 1 >= b1 + g
  assign f_dskd  = p_dskd_q  || (cnt_q == dsk_dead);                // k >= b2 - g
  assign f_slip  = p_slip_q  || (cnt1_q == t_slip);                 // k + 1 >= b2 + g
  assign f_slipd = p_slipd_q || (cnt_q == slip_dead);               // k >= b3 - g
  assign f_markd = p_markd_q || (cnt_q == mark_dead);               // k >= b3 + g + mark_wait

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q     <= '0;
      cnt1_q    <= 18'd1;
      kg_q      <= '0;
      age_q     <= '0;
      p_set_q   <= 1'b0;
      p_grd_q   <= 1'b0;
      p_offd_q  <= 1'b0;
      p_dsk_q   <= 1'b0;
      p_dskd_q  <= 1'b0;
      p_slip_q  <= 1'b0;
      p_slipd_q <= 1'b0;
      p_markd_q <= 1'b0;
    end else if (start_q) begin
      cnt_q     <= '0;
      cnt1_q    <= 18'd1;
      kg_q      <= g;
      age_q     <= '0;
      p_set_q   <= (settle_len_i == 16'd0);
      p_grd_q   <= (guard_i == 16'd0);
      p_offd_q  <= 1'b0;
      p_dsk_q   <= 1'b0;
      p_dskd_q  <= 1'b0;
      p_slip_q  <= 1'b0;
      p_slipd_q <= 1'b0;
      p_markd_q <= 1'b0;
    end else if (!halt) begin
      if (cnt_q  != '1) cnt_q  <= cnt_q  + 18'd1;
      if (cnt1_q != '1) cnt1_q <= cnt1_q + 18'd1;
      if (kg_q   != '1) kg_q   <= kg_q   + 18'd1;
      if (age_q  != '1) age_q  <= age_q  + 4'd1;
      p_set_q  <= f_set;
      p_grd_q  <= f_grd;
      p_offd_q <= f_offd;
      if (age_q == 4'd14) begin
        // word 15 next, every later boundary in place: past is k + 1 >= X or k >= X at k <= 14
        p_dsk_q   <= (t_dsk     <= 18'd15);
        p_dskd_q  <= (dsk_dead  <= 18'd14);
        p_slip_q  <= (t_slip    <= 18'd15);
        p_slipd_q <= (slip_dead <= 18'd14);
        p_markd_q <= (mark_dead <= 18'd14);
      end else begin
        p_dsk_q   <= f_dsk;
        p_dskd_q  <= f_dskd;
        p_slip_q  <= f_slip;
        p_slipd_q <= f_slipd;
        p_markd_q <= f_markd;
      end
    end
  end

  // ---- OFFSET --------------------------------------------------------------------------------
  logic [3:0]           ostep_q;          // 0: code 0, 1: code 63, 2..7: search bits 5..0
  logic [4:0]           ok_q;             // word within the step
  logic [NS-1:0][5:0]   oacc_q;           // ones counted in this step before this word (0..24)
  logic [NS-1:0]        az_q, af_q;       // oacc_q is 0, is 24
  logic [NS-1:0][4:0]   need_q;           // ones this word needs for a majority: 16 - oacc_q, or 0
  logic [NS-1:0]        n0z_q, n0f_q;     // at code 0: no ones, all 32 ones
  logic [NS-1:0]        dir_q;            // 1: code 63 gives ones
  logic [NS-1:0][5:0]   code_q;           // search result so far
  logic [NS-1:0][5:0]   trim_q;           // trims driven now

  // ---- DESKEW --------------------------------------------------------------------------------
  logic [5:0]           dcode_q;          // code being driven
  logic [4:0]           dk_q;             // word within the code
  logic                 dstart_q;         // the sweep has begun
  logic                 dlaunch_q;        // the sweep is still moving codes
  logic [PipeWords-1:0] p_acc_q, p_last_q;
  logic [PipeWords-1:0][5:0] p_code_q;
  logic [NB-1:0]        derr_q;           // an error seen at this code (either slicer, C3)
  logic                 jv_q;             // a code judged last word: the search takes it
  logic [5:0]           jc_q;             // its code
  logic [NB-1:0]        jp_q;             // and whether it passed, each bit
  logic                 dswept_q;         // all 64 codes judged
  logic [6:0]           wi_q;             // words since the last code was judged, to 64
  logic [NB-1:0]        rhave_q, rcut_q;  // a window, cut by code 0 or 63
  logic [NB-1:0][5:0]   rsel_q;           // its centre
  logic [NB-1:0][5:0]   rs_q;             // current run start
  logic [NB-1:0][6:0]   rl_q;             // current run length
  logic [NB-1:0][5:0]   ws_q, cs_q;       // widest whole / cut window start
  logic [NB-1:0][6:0]   wl_q, cl_q;       // and its length
  logic [NB-1:0][5:0]   dly_q;
  logic                 dretry_q;         // the sweep at half the move
  logic [NB-1:0]        found_q;          // the bit's window is chosen
  logic [NB-1:0][5:0]   sel_q;            // and its code
  logic [NB-1:0]        half_q;           // found by the sweep at half the move

  // ---- THE MOVE IN CODES: min(floor(move / step), 63), by restoring division ------------------
  // The move in uV comes in two stages from the start's values and is the remainder at word 2.
  // From word 3, two words a trial (a two-stage subtraction): trial 6 asks move >= 64 step (63
  // codes then), trials 5..0 each take a bit of the quotient. Done at word 16, before DESKEW.
  logic [5:0]           mvk_q;            // codes of the move
  logic                 mdone_q;
  logic [4:0]           mv_q;             // the move asked, at most DskMvMax mV
  logic [14:0]          move_q;           // in uV
  logic [2:0]           dtrial_q;         // the trial: 6 .. 0
  logic                 dhalf_q;          // its second word
  logic [17:0]          dsub_q;           // step << trial
  logic [17:0]          drem_q;           // the remainder
  logic [9:0]           dlo_q;            // the trial difference's low 9 bits, and their carry
  logic [9:0]           dhi;              // its high 9 bits, and the carry out (no borrow)
  logic [5:0]           dsk_ofs;          // the move of this sweep, codes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mv_q   <= '0;
      move_q <= '0;
    end else begin
      mv_q   <= (dsk_mv_i > 5'(DskMvMax)) ? 5'(DskMvMax) : dsk_mv_i;
      move_q <= 15'(mv_q) * 15'd1000;
    end
  end
  assign dhi     = {1'b0, drem_q[17:9]} + {1'b0, ~dsub_q[17:9]} + {9'b0, dlo_q[9]};
  assign dsk_ofs = dretry_q ? (mvk_q >> 1) : mvk_q;

  // ---- ALIGN, SLIP, MARKER -------------------------------------------------------------------
  logic [2:0]           ak_q;
  logic [1:0]           sk_q;
  logic [NB-1:0]        sm_q;             // matched at the first checked word
  logic [NB-1:0]        sdone_q, sfail_q;
  logic [NB-1:0][3:0]   slip_q;
  logic                 mfound_q, mlate_q;
  logic [NB-1:0]        mfirst_q, msecond_q;
  logic [NB-1:0]        wdelay_q;
  logic [NB-1:0]        cut_q;
  logic                 settle_q, align_q;
  logic [17:0]          time_q;

  // OFFSET step result on the last counted word, from flags of the words before it: the count
  // oacc_q + ones is 0 or 32 only with oacc_q 0 or 24 and 0 or 8 ones, and 16 or more (the
  // majority of 32 decisions) with need_q ones or more. ocnt is the count, for oacc_q.
  logic [NS-1:0][5:0] ocnt;
  logic [NS-1:0]      oz, of32, omaj, sat0, sat63, beyond, unquiet;
  always_comb begin
    for (int s = 0; s < NS; s++) begin
      ocnt[s]    = oacc_q[s] + {2'b0, ones_i[s]};
      oz[s]      = az_q[s] && (ones_i[s] == 4'd0);
      of32[s]    = af_q[s] && (ones_i[s] == 4'd8);
      omaj[s]    = ({1'b0, ones_i[s]} >= need_q[s]);
      sat0[s]    = n0z_q[s] || n0f_q[s];
      sat63[s]   = oz[s] || of32[s];
      beyond[s]  = (n0z_q[s] && oz[s]) || (n0f_q[s] && of32[s]);
      unquiet[s] = !sat0[s] && !sat63[s];
    end
  end

  // search step: the trial code (trim_q) is kept while its majority is the code-0 side's
  logic [NS-1:0][5:0] kept;
  always_comb begin
    for (int s = 0; s < NS; s++) kept[s] = (omaj[s] != dir_q[s]) ? trim_q[s] : code_q[s];
  end

  // DESKEW's thresholds: the found trims moved dsk_ofs codes up or down, held within 0..63
  logic [NS-1:0][5:0] trim_up, trim_dn;
  always_comb begin
    for (int s = 0; s < NS; s++) begin
      trim_up[s] = ({1'b0, code_q[s]} + {1'b0, dsk_ofs} > 7'd63) ? 6'd63 : code_q[s] + dsk_ofs;
      trim_dn[s] = (code_q[s] < dsk_ofs) ? 6'd0 : code_q[s] - dsk_ofs;
    end
  end

  // DESKEW: an error at this code in either slicer of the bit (C3), this word included
  logic [NB-1:0] derr;
  always_comb begin
    for (int b = 0; b < NB; b++)
      derr[b] = derr_q[b] || (err_i[2*b] != 4'd0) || (err_i[2*b+1] != 4'd0);
  end

  // DESKEW window search: the code judged last word (jc_q, in order 0..63), every bit at once
  logic [NB-1:0]      wpass, wend, wcut, wlong, wgt_w, wgt_c;
  logic [NB-1:0][5:0] wrs;
  logic [NB-1:0][6:0] wrl;
  always_comb begin
    for (int b = 0; b < NB; b++) begin
      wpass[b] = jp_q[b];
      wrs[b]   = (wpass[b] && rl_q[b] == 7'd0) ? jc_q : rs_q[b];
      wrl[b]   = wpass[b] ? rl_q[b] + 7'd1 : rl_q[b];
      // a run ends here: at a failing code after it, or at code 63
      wend[b]  = (!wpass[b] && rl_q[b] != 7'd0) || (wpass[b] && jc_q == 6'd63);
      wcut[b]  = (wrs[b] == 6'd0) || (wpass[b] && jc_q == 6'd63);
      // wrl against MaxWindow and the widest runs, compared on rl_q (no increment in the path)
      wlong[b] = wpass[b] ? (rl_q[b] >= 7'(MaxWindow)) : (rl_q[b] > 7'(MaxWindow));
      wgt_w[b] = wpass[b] ? (rl_q[b] >= wl_q[b]) : (rl_q[b] > wl_q[b]);
      wgt_c[b] = wpass[b] ? (rl_q[b] >= cl_q[b]) : (rl_q[b] > cl_q[b]);
    end
  end

  // the sweep's result for each bit: a window (whole, or cut when no whole one), its centre;
  // registered (rhave_q, rcut_q, rsel_q) before it is taken
  logic [NB-1:0]      whave, wiscut;
  logic [NB-1:0][5:0] wsel;
  always_comb begin
    for (int b = 0; b < NB; b++) begin
      whave[b]  = (wl_q[b] != 7'd0) || (cl_q[b] != 7'd0);
      wiscut[b] = (wl_q[b] == 7'd0);
      wsel[b]   = (wl_q[b] != 7'd0) ? ws_q[b] + 6'((wl_q[b] - 7'd1) >> 1)
                                    : cs_q[b] + 6'((cl_q[b] - 7'd1) >> 1);
    end
  end

  // SLIP: the outcome of a try, on its last word
  logic [NB-1:0] sdone, sfail;
  always_comb begin
    sdone = sdone_q;
    sfail = sfail_q;
    for (int b = 0; b < NB; b++) begin
      if (!sdone_q[b] && !sfail_q[b]) begin
        if (sm_q[b] && word_i[b] == TrainWord) sdone[b] = 1'b1;
        else if (slip_q[b] == 4'd15)          sfail[b] = 1'b1;
      end
    end
  end

  logic [NB-1:0] mk;
  always_comb begin
    for (int b = 0; b < NB; b++) mk[b] = (word_i[b] == MarkerWord);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= StIdle;
      run_q     <= 1'b0;
      ostep_q   <= '0;
      ok_q      <= '0;
      oacc_q    <= '0;
      az_q      <= '1;
      af_q      <= '0;
      need_q    <= {NS{5'd16}};
      n0z_q     <= '0;
      n0f_q     <= '0;
      dir_q     <= '0;
      code_q    <= '0;
      trim_q    <= {NS{6'd32}};
      dcode_q   <= '0;
      dk_q      <= '0;
      dstart_q  <= 1'b0;
      dlaunch_q <= 1'b0;
      p_acc_q   <= '0;
      p_last_q  <= '0;
      p_code_q  <= '0;
      derr_q    <= '0;
      jv_q      <= 1'b0;
      jc_q      <= '0;
      jp_q      <= '0;
      dswept_q  <= 1'b0;
      wi_q      <= '0;
      rhave_q   <= '0;
      rcut_q    <= '0;
      rsel_q    <= '0;
      rs_q      <= '0;
      rl_q      <= '0;
      ws_q      <= '0;
      wl_q      <= '0;
      cs_q      <= '0;
      cl_q      <= '0;
      dly_q     <= '0;
      dretry_q  <= 1'b0;
      found_q   <= '0;
      sel_q     <= '0;
      half_q    <= '0;
      mvk_q     <= '0;
      mdone_q   <= 1'b0;
      dtrial_q  <= '0;
      dhalf_q   <= 1'b0;
      dsub_q    <= '0;
      drem_q    <= '0;
      dlo_q     <= '0;
      ak_q      <= '0;
      sk_q      <= '0;
      sm_q      <= '0;
      sdone_q   <= '0;
      sfail_q   <= '0;
      slip_q    <= '0;
      mfound_q  <= 1'b0;
      mlate_q   <= 1'b0;
      mfirst_q  <= '0;
      msecond_q <= '0;
      wdelay_q  <= '0;
      cut_q     <= '0;
      settle_q  <= 1'b1;
      align_q   <= 1'b1;
      time_q    <= '0;
    end else if (start_q) begin
      state_q   <= StSettle;
      run_q     <= 1'b0;
      trim_q    <= {NS{6'd32}};
      dly_q     <= '0;
      slip_q    <= '0;
      wdelay_q  <= '0;
      cut_q     <= '0;
      half_q    <= '0;
      mvk_q     <= '0;
      mdone_q   <= 1'b0;
      settle_q  <= 1'b1;
      align_q   <= 1'b1;
      time_q    <= '0;
    end else if (halt) begin
      state_q   <= StNoClock;
      run_q     <= 1'b0;
      time_q    <= cnt_q;
      settle_q  <= 1'b0;
      align_q   <= 1'b0;
    end else begin
      // the move in codes: the division's remainder set at word 2, its trials from word 3
      if (age_q == 4'd2) begin
        drem_q   <= {3'b0, move_q};
        dsub_q   <= {trim_step_i, 6'b0};
        dtrial_q <= 3'd6;
        dhalf_q  <= 1'b0;
      end else if (age_q >= 4'd3 && !mdone_q) begin
        if (!dhalf_q) begin
          dlo_q   <= {1'b0, drem_q[8:0]} + {1'b0, ~dsub_q[8:0]} + 10'd1;
          dhalf_q <= 1'b1;
        end else begin
          dhalf_q  <= 1'b0;
          dsub_q   <= dsub_q >> 1;
          dtrial_q <= dtrial_q - 3'd1;
          if (dhi[9]) begin
            // the remainder holds step << trial
            drem_q <= {dhi[8:0], dlo_q[8:0]};
            if (dtrial_q == 3'd6) mvk_q <= 6'd63;
            else                  mvk_q[dtrial_q] <= 1'b1;
          end
          if (dtrial_q == 3'd0 || (dtrial_q == 3'd6 && dhi[9])) mdone_q <= 1'b1;
        end
      end
      unique case (state_q)
        StIdle: begin
          settle_q <= 1'b1;
          align_q  <= 1'b1;
        end

        StSettle: begin
          settle_q <= !f_set;
          align_q  <= 1'b1;
          if (f_off) begin
            state_q <= StOffset;
            run_q   <= 1'b1;
            ostep_q <= '0;
            ok_q    <= '0;
            oacc_q  <= '0;
            az_q    <= '1;
            af_q    <= '0;
            need_q  <= {NS{5'd16}};
            code_q  <= '0;
            trim_q  <= '0;                        // step 0: every slicer at code 0
          end
        end

        StOffset: begin
          settle_q <= 1'b0;
          align_q  <= 1'b1;
          if (f_offd) begin
            state_q <= StOffsetTimeout;          // the schedule gave OFFSET too little time
            run_q   <= 1'b0;
            time_q  <= cnt_q;
          end else if (ok_q == 5'(OffStep - 1)) begin
            // last counted word of the step
            ok_q   <= '0;
            oacc_q <= '0;
            az_q   <= '1;
            af_q   <= '0;
            need_q <= {NS{5'd16}};
            ostep_q <= ostep_q + 4'd1;
            if (ostep_q == 4'd0) begin
              for (int s = 0; s < NS; s++) begin
                n0z_q[s] <= oz[s];
                n0f_q[s] <= of32[s];
              end
              trim_q <= {NS{6'd63}};
            end else if (ostep_q == 4'd1) begin
              if (|unquiet) begin
                state_q <= StLineError;
                run_q   <= 1'b0;
                time_q  <= cnt_q;
              end else if (|beyond) begin
                state_q <= StOffsetTimeout;
                run_q   <= 1'b0;
                time_q  <= cnt_q;
              end else begin
                for (int s = 0; s < NS; s++) begin
                  dir_q[s]  <= sat0[s] ? n0z_q[s] : of32[s];
                  code_q[s] <= '0;
                  trim_q[s] <= 6'd32;               // first trial: bit 5
                end
              end
            end else begin
              // search step: the trial code is trim_q; bit (7 - ostep) is on trial
              for (int s = 0; s < NS; s++) begin
                code_q[s] <= kept[s];
                if (ostep_q == 4'd7) trim_q[s] <= kept[s];
                else                 trim_q[s] <= kept[s] | (6'd1 << (6 - ostep_q));
              end
              if (ostep_q == 4'd7) begin
                state_q   <= StDeskew;               // waits for t_dsk with the codes held
                dcode_q   <= '0;
                dk_q      <= '0;
                dstart_q  <= 1'b0;
                dlaunch_q <= 1'b0;
                dswept_q  <= 1'b0;
                p_acc_q   <= '0;
                p_last_q  <= '0;
                derr_q    <= '0;
                jv_q      <= 1'b0;
                rs_q      <= '0;
                rl_q      <= '0;
                ws_q      <= '0;
                wl_q      <= '0;
                cs_q      <= '0;
                cl_q      <= '0;
                dretry_q  <= 1'b0;
                found_q   <= '0;
              end
            end
          end else begin
            ok_q <= ok_q + 5'd1;
            if (ok_q >= 5'(OffDrop + PipeWords)) begin
              oacc_q <= ocnt;
              for (int s = 0; s < NS; s++) begin
                az_q[s]   <= (ocnt[s] == 6'd0);
                af_q[s]   <= (ocnt[s] == 6'd24);
                need_q[s] <= (ocnt[s] >= 6'd16) ? 5'd0 : 5'(6'd16 - ocnt[s]);
              end
            end
          end
        end

        StDeskew: begin
          settle_q <= 1'b0;
          jv_q     <= 1'b0;
          // the window search takes the code judged last word, every bit at once
          if (jv_q) begin
            for (int b = 0; b < NB; b++) begin
              if (wend[b]) begin
                // the run [wrs, wrs + wrl) has ended
                if (wlong[b]) begin
                  // longer than a UI: it spans a crossing (tobra_pkg), not a window
                end else if (wcut[b]) begin
                  if (wgt_c[b]) begin
                    cl_q[b] <= wrl[b];
                    cs_q[b] <= wrs[b];
                  end
                end else if (wgt_w[b]) begin
                  wl_q[b] <= wrl[b];
                  ws_q[b] <= wrs[b];
                end
                rl_q[b] <= '0;
              end else begin
                rl_q[b] <= wrl[b];
                rs_q[b] <= wrs[b];
              end
            end
          end
          if (!dstart_q) begin
            // waiting for the TX PRBS7 phase (with its guard); align stays high until then
            align_q <= 1'b1;
            dly_q   <= '0;
            if (f_dsk && mdone_q) begin
              dstart_q  <= 1'b1;
              dlaunch_q <= 1'b1;
              dcode_q   <= '0;
              dk_q      <= '0;
              align_q   <= 1'b0;
            end
          end else if (!dswept_q) begin
            align_q <= 1'b0;
            // launch side: drive the code, one code every DskStep words
            if (dlaunch_q) begin
              for (int b = 0; b < NB; b++) dly_q[b] <= dcode_q;
              if (dk_q == 5'd0)            trim_q <= trim_up;   // with the code's move
              if (dk_q == 5'(DskHalf))     trim_q <= trim_dn;
              if (dk_q == 5'(DskStep - 1)) begin
                dk_q <= '0;
                if (dcode_q == 6'd63) dlaunch_q <= 1'b0;   // the last code's words are in flight
                else                  dcode_q   <= dcode_q + 6'd1;
              end else begin
                dk_q <= dk_q + 5'd1;
              end
            end
            // judged side: the same schedule PipeWords words later
            p_acc_q  <= {p_acc_q[PipeWords-2:0],  dlaunch_q &&
                         ((dk_q >= 5'(DskDrop) && dk_q < 5'(DskHalf)) ||
                          dk_q >= 5'(DskHalf + DskDrop))};
            p_last_q <= {p_last_q[PipeWords-2:0], dlaunch_q && (dk_q == 5'(DskStep - 1))};
            p_code_q <= {p_code_q[PipeWords-2:0], dcode_q};
            if (p_acc_q[PipeWords-1]) begin
              for (int b = 0; b < NB; b++) begin
                if (p_last_q[PipeWords-1]) begin
                  jp_q[b]   <= !derr[b];
                  derr_q[b] <= 1'b0;
                end else begin
                  derr_q[b] <= derr[b];
                end
              end
              if (p_last_q[PipeWords-1]) begin
                jv_q <= 1'b1;
                jc_q <= p_code_q[PipeWords-1];
              end
              if (p_last_q[PipeWords-1] && p_code_q[PipeWords-1] == 6'd63) begin
                dswept_q <= 1'b1;
                wi_q     <= '0;
                trim_q   <= code_q;                      // back to the trims OFFSET found
              end
            end
            if (f_dskd) begin
              state_q <= StDeskewTimeout;        // the schedule gave the sweep too little time
              run_q   <= 1'b0;
              time_q  <= cnt_q;
            end
          end else if (wi_q != 7'd64) begin
            // the search takes code 63 (word 0) and its result is registered (word 1); it is
            // taken at word 64, in the words the schedule holds for the search (tobra_pkg)
            align_q <= 1'b0;
            wi_q    <= wi_q + 7'd1;
            if (wi_q == 7'd1) begin
              rhave_q <= whave;
              rcut_q  <= wiscut;
              rsel_q  <= wsel;
            end
          end else begin
            align_q <= 1'b0;
            // bits with no window yet take this sweep's, if it has one
            for (int b = 0; b < NB; b++) begin
              if (!found_q[b] && rhave_q[b]) begin
                found_q[b] <= 1'b1;
                sel_q[b]   <= rsel_q[b];
                cut_q[b]   <= rcut_q[b];
                half_q[b]  <= dretry_q;
              end
            end
            if (&(found_q | rhave_q)) begin
              for (int b = 0; b < NB; b++) dly_q[b] <= found_q[b] ? sel_q[b] : rsel_q[b];
              state_q <= StAlign;
              ak_q    <= '0;
            end else if (!dretry_q) begin
              // no window for some bit: every bit sweeps once more at half the move
              dretry_q  <= 1'b1;
              dswept_q  <= 1'b0;
              dlaunch_q <= 1'b1;
              dcode_q   <= '0;
              dk_q      <= '0;
              p_acc_q   <= '0;
              p_last_q  <= '0;
              derr_q    <= '0;
              rs_q      <= '0;
              rl_q      <= '0;
              ws_q      <= '0;
              wl_q      <= '0;
              cs_q      <= '0;
              cl_q      <= '0;
            end else begin
              state_q <= StDeskewTimeout;
              run_q   <= 1'b0;
              time_q  <= cnt_q;
            end
          end
        end

        StAlign: begin
          // align pulsed once at the final codes (C1), then held low
          if (ak_q != 3'd7) ak_q <= ak_q + 3'd1;
          align_q <= (ak_q >= 3'd1) && (ak_q <= 3'd4);  // one word for the codes, then 4 words
          if (ak_q == 3'd7 && f_slip) begin
            state_q <= StSlip;
            sk_q    <= '0;
            slip_q  <= '0;
            sdone_q <= '0;
            sfail_q <= '0;
            sm_q    <= '0;
          end
        end

        StSlip: begin
          align_q <= 1'b0;
          sk_q    <= sk_q + 2'd1;
          if (sk_q == 2'd2) begin
            for (int b = 0; b < NB; b++) sm_q[b] <= (word_i[b] == TrainWord);
          end
          if (sk_q == 2'd3) begin
            for (int b = 0; b < NB; b++)
              if (!sdone[b] && !sfail[b]) slip_q[b] <= slip_q[b] + 4'd1;
            sdone_q <= sdone;
            sfail_q <= sfail;
            if (&(sdone | sfail)) begin
              if (|sfail) begin
                state_q <= StSlipTimeout;
                run_q   <= 1'b0;
                time_q  <= cnt_q;
              end else begin
                state_q   <= StMarker;
                mfound_q  <= 1'b0;
                mlate_q   <= 1'b0;
                mfirst_q  <= '0;
                msecond_q <= '0;
              end
            end
          end
          if (f_slipd) begin
            state_q <= StSlipTimeout;
            run_q   <= 1'b0;
            time_q  <= cnt_q;
          end
        end

        StMarker: begin
          align_q <= 1'b0;
          if (!mfound_q) begin
            if (|mk) begin
              mfound_q <= 1'b1;
              mfirst_q <= mk;
            end else if (f_markd) begin
              state_q <= StMarkerTimeout;
              run_q   <= 1'b0;
              time_q  <= cnt_q;
            end
          end else if (!mlate_q) begin
            mlate_q   <= 1'b1;
            msecond_q <= mk & ~mfirst_q;
          end else begin
            if (&(mfirst_q | msecond_q)) begin
              wdelay_q <= (|msecond_q) ? mfirst_q : '0;
              state_q  <= StTrained;
              time_q   <= cnt_q;
            end else begin
              state_q <= StMarkerTimeout;
              run_q   <= 1'b0;
              time_q  <= cnt_q;
            end
          end
        end

        StTrained: begin
          settle_q <= 1'b0;
          align_q  <= 1'b0;
        end

        default: begin
          // error states hold their codes until a start or reset
          settle_q <= 1'b0;
          align_q  <= 1'b0;
        end
      endcase
    end
  end

  always_comb begin
    for (int b = 0; b < NB; b++) begin
      trim_e_o[b] = trim_q[2*b];
      trim_o_o[b] = trim_q[2*b+1];
    end
  end
  assign dly_o     = dly_q;
  assign slip_o    = slip_q;
  assign wdelay_o  = wdelay_q;
  assign cut_o     = cut_q;
  assign half_o    = half_q;
  assign settle_o  = settle_q;
  assign align_o   = align_q;
  assign state_o   = state_q;
  assign error_o   = (state_q >= StOffsetTimeout);
  assign trained_o = (state_q == StTrained);
  assign time_o    = time_q;

endmodule
