// regs.sv -- the lane's register block: a plain bus on the local TX ck125 (addr, wdata, we,
// rdata), so that it answers whether or not the forwarded clock runs (F4).
//
// Map (tobra_pkg): CTRL, STATUS, the schedule (SETTLE, the TX phase lengths, the guard, the
// marker wait), DESKEW's move (pad mV) and the trim's step (pad uV a code), bit b's codes at
// 0x10 + b (read: the codes in use; write: the override values, used while CTRL.override is
// set), checker s's error count at 0x20 + s, the training time at 0x30. rdata_o is registered:
// it answers the address of the previous clock. Every status input is already in this clock's
// domain (tobra_logic carries the receiver's across). The schedule is taken by the receiver
// with train_start, so it is written before it.
module regs
  import tobra_pkg::*;
#(
  parameter int unsigned NB = 8
) (
  input  logic                   clk_i,        // TX ck125
  input  logic                   rst_ni,
  input  logic [7:0]             addr_i,
  input  logic [31:0]            wdata_i,
  input  logic                   we_i,
  output logic [31:0]            rdata_o,
  // control
  output logic                   start_o,      // train_start, one-word pulse
  output logic                   prbs15_o,     // data-phase PRBS is PRBS15 (generators, checkers)
  output logic                   tx_data_prbs_o,
  output logic                   override_o,
  output logic                   clr_o,        // clear the checker counts, one-word pulse
  output logic [15:0]            settle_len_o,
  output logic [15:0]            idle_len_o,
  output logic [15:0]            prbs_len_o,
  output logic [15:0]            train_len_o,
  output logic [15:0]            guard_o,
  output logic [15:0]            mark_wait_o,
  output logic [4:0]             dsk_mv_o,
  output logic [11:0]            trim_step_o,
  output logic [NB-1:0][5:0]     ovr_trim_e_o,
  output logic [NB-1:0][5:0]     ovr_trim_o_o,
  output logic [NB-1:0][5:0]     ovr_dly_o,
  output logic [NB-1:0][3:0]     ovr_slip_o,
  output logic [NB-1:0]          ovr_wdelay_o,
  // status
  input  train_state_e           state_i,
  input  logic                   trained_i,
  input  logic                   error_i,
  input  logic [NB-1:0]          cut_i,
  input  logic [NB-1:0]          half_i,
  input  logic [NB-1:0][5:0]     trim_e_i,     // codes in use
  input  logic [NB-1:0][5:0]     trim_o_i,
  input  logic [NB-1:0][5:0]     dly_i,
  input  logic [NB-1:0][3:0]     slip_i,
  input  logic [NB-1:0]          wdelay_i,
  input  logic [2*NB-1:0][15:0]  err_cnt_i,
  input  logic [17:0]            time_i
);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_o        <= 1'b0;
      clr_o          <= 1'b0;
      prbs15_o       <= 1'b0;
      tx_data_prbs_o <= 1'b0;
      override_o     <= 1'b0;
      settle_len_o   <= DefSettle;
      idle_len_o     <= DefIdle;
      prbs_len_o     <= DefPrbs;
      train_len_o    <= DefTrain;
      guard_o        <= DefGuard;
      mark_wait_o    <= DefMarkWait;
      dsk_mv_o       <= DefDskMv;
      trim_step_o    <= DefTrimStep;
      ovr_trim_e_o   <= {NB{6'd32}};
      ovr_trim_o_o   <= {NB{6'd32}};
      ovr_dly_o      <= '0;
      ovr_slip_o     <= '0;
      ovr_wdelay_o   <= '0;
    end else begin
      start_o <= 1'b0;
      clr_o   <= 1'b0;
      if (we_i) begin
        case (addr_i)
          RegCtrl: begin
            start_o        <= wdata_i[0];
            prbs15_o       <= wdata_i[1];
            tx_data_prbs_o <= wdata_i[2];
            override_o     <= wdata_i[3];
            clr_o          <= wdata_i[4];
          end
          RegSettle:   settle_len_o <= wdata_i[15:0];
          RegIdle:     idle_len_o   <= wdata_i[15:0];
          RegPrbs:     prbs_len_o   <= wdata_i[15:0];
          RegTrain:    train_len_o  <= wdata_i[15:0];
          RegGuard:    guard_o      <= wdata_i[15:0];
          RegMarkWait: mark_wait_o  <= wdata_i[15:0];
          RegDskMv:    dsk_mv_o     <= wdata_i[4:0];
          RegTrimStep: trim_step_o  <= wdata_i[11:0];
          default: begin
            for (int b = 0; b < NB; b++) begin
              if (addr_i == RegCodeBase + 8'(b)) begin
                ovr_trim_e_o[b] <= wdata_i[5:0];
                ovr_trim_o_o[b] <= wdata_i[13:8];
                ovr_dly_o[b]    <= wdata_i[21:16];
                ovr_slip_o[b]   <= wdata_i[27:24];
                ovr_wdelay_o[b] <= wdata_i[28];
              end
            end
          end
        endcase
      end
    end
  end

  logic [31:0] rdata_d;
  always_comb begin
    rdata_d = '0;
    case (addr_i)
      RegCtrl:     rdata_d = {28'b0, override_o, tx_data_prbs_o, prbs15_o, 1'b0};
      RegStatus:   begin
        rdata_d[3:0] = state_i;
        rdata_d[4]   = trained_i;
        rdata_d[5]   = error_i;
        rdata_d[8 +: NB]  = cut_i;
        rdata_d[16 +: NB] = wdelay_i;
        rdata_d[24 +: NB] = half_i;
      end
      RegSettle:   rdata_d = {16'b0, settle_len_o};
      RegIdle:     rdata_d = {16'b0, idle_len_o};
      RegPrbs:     rdata_d = {16'b0, prbs_len_o};
      RegTrain:    rdata_d = {16'b0, train_len_o};
      RegGuard:    rdata_d = {16'b0, guard_o};
      RegMarkWait: rdata_d = {16'b0, mark_wait_o};
      RegDskMv:    rdata_d = {27'b0, dsk_mv_o};
      RegTrimStep: rdata_d = {20'b0, trim_step_o};
      RegTime:     rdata_d = {14'b0, time_i};
      default: begin
        for (int b = 0; b < NB; b++) begin
          if (addr_i == RegCodeBase + 8'(b)) begin
            rdata_d[5:0]   = trim_e_i[b];
            rdata_d[13:8]  = trim_o_i[b];
            rdata_d[21:16] = dly_i[b];
            rdata_d[27:24] = slip_i[b];
            rdata_d[28]    = wdelay_i[b];
          end
        end
        for (int s = 0; s < 2 * NB; s++) begin
          if (addr_i == RegErrBase + 8'(s)) rdata_d = {16'b0, err_cnt_i[s]};
        end
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rdata_o <= '0;
    else         rdata_o <= rdata_d;
  end

endmodule
