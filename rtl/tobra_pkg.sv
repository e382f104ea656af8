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
    StMarkerTimeout = 4'd12   // markers missing or more than a word apart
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
                                               // [15:8] window cut by code 0 or 63 per bit, [23:16] wdelay per bit
  localparam logic [7:0] RegSettle    = 8'h02; // SETTLE length
  localparam logic [7:0] RegIdle      = 8'h03; // TX IDLE length (SETTLE and OFFSET inside it)
  localparam logic [7:0] RegPrbs      = 8'h04; // TX PRBS7 length (DESKEW inside it)
  localparam logic [7:0] RegTrain     = 8'h05; // TX training-word length (ALIGN, SLIP inside it)
  localparam logic [7:0] RegGuard     = 8'h06; // guard at both ends of each RX phase: S + pipeline (C4)
  localparam logic [7:0] RegMarkWait  = 8'h07; // MARKER time-out after the TX marker plus guard
  localparam logic [7:0] RegDskOfs    = 8'h08; // DESKEW's trim offset about the found trims (codes)
  localparam logic [7:0] RegCodeBase  = 8'h10; // 0x10 + b: bit b's codes, read: in use, write: override
                                               // [5:0] trim_e, [13:8] trim_o, [21:16] dly, [27:24] slip, [28] wdelay
  localparam logic [7:0] RegErrBase   = 8'h20; // 0x20 + s: checker s error count (s = 2b even, 2b + 1 odd)
  localparam logic [7:0] RegTime      = 8'h30; // words from train_start to TRAINED (or to the error)

  // Reset values of the schedule. Stated largest train_start skew between the chiplets:
  // S = 64 words = 512 ns (C4), either way. Guard = S + 4 words for the TX start synchroniser and
  // the line; the marker's time-out waits 8 words more. The logic bench trains at +S and -S
  // (cases start_skew_plus, start_skew_minus). From train_start to TRAINED: b3 = 280 + 1552 + 208
  // = 2040 words plus the marker's way through the lane: 16.4 us (logic bench, case train, model
  // at the tt parameters; 15.9 us with the receiver started S after the transmitter, 16.9 us S
  // before it). The lengths hold 5 guards, so the time is about 13.8 us + 5 S, one S more when
  // the receiver starts first. A larger S needs the lengths and the guard rewritten.
  localparam int unsigned SkewWords       = 64;
  localparam logic [15:0] DefSettle       = 16'd125;   // 1 us, the most the clkamp bench may ask
  localparam logic [15:0] DefGuard        = 16'(SkewWords + 4);
  // IDLE holds SETTLE (from 0) and OFFSET (from max(SETTLE, guard), 8 steps of 10 words) with a
  // guard after it: 125 + 80 + 68 = 273.
  localparam logic [15:0] DefIdle         = 16'd280;
  // PRBS7 holds the sweep, 64 codes x 22 words plus the pipeline, with a guard at both ends:
  // 1408 + 4 + 2 x 68 = 1548.
  localparam logic [15:0] DefPrbs         = 16'd1552;
  // The training word holds SLIP, at most 16 tries of 4 words, with a guard at both ends: 64 + 2 x 68.
  localparam logic [15:0] DefTrain        = 16'd208;
  localparam logic [15:0] DefMarkWait     = 16'd8;
  // DESKEW judges each code with both slicers' thresholds moved this many trim codes above, then
  // below, the trims OFFSET found, so that a window is where the eye clears the threshold by that
  // much: 24 codes are 40 mV at the 1.66 mV a code of the model's tt parameters
  // (model/params_typ.txt: 63.9 to -40.9 mV over 63 codes), half the specification's 80 mV eye.
  // With the logic bench's skews at tt (model), 12 codes (20 mV) left crossing bands narrower
  // than a delay step, missed between two codes, and a false 2-code window was taken; 18 and 24
  // found every band.
  localparam logic [5:0]  DefDskOfs       = 6'd24;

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
  // DESKEW: per code two halves of 11 words, thresholds above then below the found trims; each
  // half: 1 word for the move (code, trims), 2 dropped, 8 checked, so 16 words checked a code
  // (architecture: 64 x 19 words; the second move costs 3 words more a code)
  localparam int unsigned DskHalf  = 11;
  localparam int unsigned DskDrop  = 3;

  function automatic logic [3:0] popcount8(input logic [7:0] v);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n += {3'b0, v[i]};
    return n;
  endfunction

endpackage
