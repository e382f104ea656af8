// tobra_pkg.sv -- constants and types shared by the Tobra lane logic.
//
// Word clock: ck125, 8 ns a word of 16 bits a data bit. Every length below is in words.
package tobra_pkg;

  // train_seq states, as read in STATUS and on rx_state_o
  typedef enum logic [3:0] {
    StIdle          = 4'd0,   // after reset: waits for train_start, outputs as in SETTLE
    StSettle        = 4'd1,   // clk_amp fast-settle on, align high (deser_ld takes its phase)
    StOffset        = 4'd2,   // slicer trim: both ends, then a binary search (R2)
    StDeskew        = 4'd3,   // delay-code sweep with align low (R3, R7, C3)
    StAlign         = 4'd4,   // align pulsed once at the final codes (C1)
    StSlip          = 4'd5,   // word boundary: a shift across two raw words
    StMarker        = 4'd6,   // one marker word on all bits; early bits get a word delay (C2)
    StTrained       = 4'd7,
    StOffsetTimeout = 4'd8,   // a slicer's offset is beyond its trim range
    StLineError     = 4'd9,   // the line was not quiet during OFFSET
    StDeskewTimeout = 4'd10,  // a bit has no passing delay code
    StSlipTimeout   = 4'd11,  // a bit never showed the training word in 16 slips
    StMarkerTimeout = 4'd12,  // markers missing or more than a word apart
    StNoClock       = 4'd13   // the forwarded clock missing at SETTLE's end, or stopped later
  } train_state_e;

  // tx_sched modes
  typedef enum logic [2:0] {
    TxIdle   = 3'd0,  // en = 0: line held at ground through Rs
    TxPrbs7  = 3'd1,  // PRBS7 on every bit (OFFSET is over, DESKEW runs)
    TxTrain  = 3'd2,  // the training word, repeated (SLIP)
    TxMarker = 3'd3,  // one marker word on all bits (C2)
    TxData   = 3'd4   // user words, or PRBS when CTRL.tx_data_prbs is set
  } tx_mode_e;

  // The training word: its 16 rotations are all different, so exactly one slip matches.
  localparam logic [15:0] TrainWord  = 16'h0F35;
  // The marker: not a rotation of the training word.
  localparam logic [15:0] MarkerWord = 16'hC3A5;

  // Register map (reg_addr_i, one 32-bit register an address)
  localparam logic [7:0] RegCtrl      = 8'h00; // [0] train_start (write 1), [1] prbs15,
                                               // [2] tx_data_prbs, [3] code override, [4] clear counts (write 1)
  localparam logic [7:0] RegStatus    = 8'h01; // [3:0] state, [4] trained, [5] error,
                                               // [15:8] window cut by code 0 or 63 per bit,
                                               // [23:16] wdelay per bit,
                                               // [31:24] window found at half the move per bit
  localparam logic [7:0] RegSettle    = 8'h02; // SETTLE length
  localparam logic [7:0] RegIdle      = 8'h03; // TX IDLE length (SETTLE and OFFSET inside it)
  localparam logic [7:0] RegPrbs      = 8'h04; // TX PRBS7 length (DESKEW inside it)
  localparam logic [7:0] RegTrain     = 8'h05; // TX training-word length (ALIGN, SLIP inside it)
  localparam logic [7:0] RegGuard     = 8'h06; // guard at both ends of each RX phase: S + pipeline (C4)
  localparam logic [7:0] RegMarkWait  = 8'h07; // MARKER time-out after the TX marker plus guard
  localparam logic [7:0] RegDskMv     = 8'h08; // DESKEW's threshold move, pad mV (at most 25)
  localparam logic [7:0] RegTrimStep  = 8'h09; // the trim's step, pad uV a code
  localparam logic [7:0] RegCodeBase  = 8'h10; // 0x10 + b: bit b's codes, read: in use, write: override
                                               // [5:0] trim_e, [13:8] trim_o, [21:16] dly, [27:24] slip, [28] wdelay
  localparam logic [7:0] RegErrBase   = 8'h20; // 0x20 + s: checker s error count (s = 2b even, 2b + 1 odd)
  localparam logic [7:0] RegTime      = 8'h30; // words from train_start to TRAINED (or to the error)
  // The bus and every register are on the local TX ck125, so they answer with no forwarded clock.

  // Reset values of the schedule. Stated largest train_start skew between the chiplets:
  // S = 64 words = 512 ns (C4), either way. Guard = S + 4 words for the start's synchroniser and
  // the line; the marker's time-out waits 8 words more. The logic bench trains at +S and -S
  // (cases start_skew_plus, start_skew_minus). From train_start to TRAINED: b3 = 280 + 2008 + 208
  // = 2496 words plus the marker's way through the lane, about 20 us; the lengths hold 5 guards,
  // so the time is about 17.4 us + 5 S, one S more when the receiver starts first. A larger S
  // needs the lengths and the guard rewritten.
  localparam int unsigned SkewWords       = 64;
  localparam logic [15:0] DefSettle       = 16'd125;   // 1 us, the most the clkamp bench may ask
  localparam logic [15:0] DefGuard        = 16'(SkewWords + 4);
  // IDLE holds SETTLE (from 0) and OFFSET (from max(SETTLE, guard), 8 steps of 10 words) with a
  // guard after it: 125 + 80 + 68 = 273.
  localparam logic [15:0] DefIdle         = 16'd280;
  // PRBS7 holds two sweeps (the second at half the move, F1), each 64 codes x 14 words plus the
  // pipeline, the window search between them (66 words), and a guard at both ends:
  // 2 x 900 + 66 + 2 x 68 = 2002.
  localparam logic [15:0] DefPrbs         = 16'd2008;
  // The training word holds SLIP, at most 16 tries of 4 words, with a guard at both ends: 64 + 2 x 68.
  localparam logic [15:0] DefTrain        = 16'd208;
  localparam logic [15:0] DefMarkWait     = 16'd8;

  // DESKEW judges each code with both slicers' thresholds moved above, then below, the trims
  // OFFSET found, so that a window is where the eye clears the threshold by the move. The move is
  // asked in pad mV (RegDskMv, at most DskMvMax) and turned into trim codes with the trim's step
  // (RegTrimStep): codes = floor(move / step). The stated step is the slicer's average over its
  // range at tt, (thr(0) - thr(63)) / 63 = (82.6 + 37.5) mV / 63 = 1906 uV a code (the model
  // bench's characterisation at tt, schematic). Where OFFSET's codes fall (~29) the step is
  // ~1.84 mV, and the slicer bench's trim range is ~8% larger at ff_cold than at tt, so the
  // default 24 mV (12 codes) moves the threshold by ~22 mV at tt and ~24 mV at ff_cold: under
  // 25 mV, which leaves an 80 mV eye ~18 mV a side to form a window. The move is kept near the
  // 25 mV ceiling because the crossing bands it shows narrow with it (MaxWindow below). A sweep
  // that finds no window for a bit sweeps once more at half the codes. (model/params_typ.txt,
  // an earlier slicer's, has 1565 uV a code: the logic bench's move is 12 codes, ~20 mV.)
  localparam logic [4:0]  DefDskMv        = 5'd24;
  localparam int unsigned DskMvMax        = 25;
  localparam logic [11:0] DefTrimStep     = 12'd1906;

  // Words from a code change at train_seq's output to the counts that judge it (slicer, deser4,
  // ck250 capture, 8:16 gear). The logic bench's case pipe measures the words from a trim move to
  // the first ones-count made wholly at the new code (4 on the model) and requires at most
  // PipeWords + 1: DESKEW charges a checker's errors PipeWords + 3 words after a move, and the
  // checker adds a register and a word of history.
  localparam int unsigned PipeWords = 4;

  // OFFSET: per step 2 words dropped after the code change and the pipeline (the next trial
  // depends on this one, so the pipeline is waited for), then 4 words = 32 decisions counted
  localparam int unsigned OffDrop  = 2;
  localparam int unsigned OffCount = 4;
  // DESKEW: per code two halves of 7 words, thresholds above then below the found trims; each
  // half: 1 word for the move (code, trims), 2 dropped, 4 checked, so 8 words checked a code,
  // 64 decisions by each slicer. A decision inside a crossing band errs when the bit before it
  // differs (about one in four), so a band code passes unseen with odds of about (3/4)^128.
  localparam int unsigned DskHalf  = 7;
  localparam int unsigned DskDrop  = 3;
  // A crossing band narrower than a delay step can fall between two codes unseen: on the typical
  // model the bands are 1-2 codes wide at the default move (the even and odd slicers' bands lie
  // a fraction of a step apart, and a code fails if either slicer errs). A band missed by both
  // joins two windows into a run of two UI less a band, whose centre is a crossing. The delay
  // line spans 850 to 1213 ps over 63 codes (its range row and bench deskew at ss_hot), 13.5 to
  // 19.3 ps a code, so one UI is 26 to 37 codes and a true window is shorter, while such a run
  // is 46 codes or more: a run longer than MaxWindow is no window (and a move of 0 mV, which
  // passes every code, ends in DESKEW_TIMEOUT, never in a code taken at random). A band missed
  // near code 0 or 63 leaves a shorter run, which this does not see.
  localparam int unsigned MaxWindow = 42;

  // The watchdog on the forwarded clock (clock_watch, TX ck125): at the end of SETTLE (at least
  // PresenceWords words after the start) it needs PresenceMin changes of the RX side's presence
  // toggle (one every two RX words: ~8 in 16 words), and later no LostWords words without one.
  localparam int unsigned PresenceWords = 16;
  localparam int unsigned PresenceMin   = 4;
  localparam int unsigned LostWords     = 8;

  function automatic logic [3:0] popcount8(input logic [7:0] v);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n += {3'b0, v[i]};
    return n;
  endfunction

  // a bit's 16-bit word (e0 o0 e1 o1 ...) as its two slicers' bytes: {odd's, even's}
  function automatic logic [15:0] by_slicer(input logic [15:0] w);
    logic [15:0] r;
    for (int i = 0; i < 8; i++) begin
      r[i]     = w[2*i];
      r[8 + i] = w[2*i + 1];
    end
    return r;
  endfunction

endpackage
