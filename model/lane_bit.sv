// lane_bit.sv -- one data bit of the link: ser4 pair and driver (tx_ser, grs_src), channel with
// pads (chan), rx_term and rx_ls (rx_fe), its clock from the clock lane (ckd_gen), the even
// slicer on CKd and the odd slicer on CKdb, and the deserialiser (deser).
`timescale 1ps/1fs
module lane_bit #(
  parameter int B = 0
) (
  input  logic       go_i,
  input  logic       ck1g_i,
  input  logic [2:0] ph_i,
  input  longint     n_i,
  input  logic [7:0] d_i,
  input  logic       en_i,
  input  logic [5:0] trim_e_i,
  input  logic [5:0] trim_o_i,
  input  logic [5:0] dly_i,
  input  real        skew_ps_i,
  input  real        off_e_v_i,
  input  real        off_o_v_i,
  input  int         seed_i,
  input  real        ck250_rise_t_i,
  input  real        ck250_fall_t_i,
  input  logic       align_i,
  input  logic       rst_i,
  input  logic       judge_i,
  output logic [7:0] rx_q_o
);
  real t_k;
  logic b, en_ui;
  longint k;
  lane_pkg::net_t src, pad, fe;
  logic ckd, ckdb;
  real ckd_t, ckdb_t;
  logic q_e, q_o;
  int data_run = 0;                // UIs sent with the driver on, in a row
  logic data = 0;                  // >= 16 of them: the line carries data

  tx_ser  u_ser (.ck1g_i, .ph_i, .n_i, .d_i, .en_i, .t_k_o(t_k), .b_o(b), .en_o(en_ui), .k_o(k));
  grs_src u_src (.t_k_i(t_k), .b_i(b), .en_i(en_ui), .k_i(k), .src_o(src));
  chan    u_chan (.src_i(src), .pad_o(pad));
  rx_fe   u_fe (.pad_i(pad), .fe_o(fe));
  ckd_gen u_ckd (.go_i, .code_i(dly_i), .skew_ps_i, .ckd_o(ckd), .ckdb_o(ckdb), .ckd_t_o(ckd_t),
                 .ckdb_t_o(ckdb_t));

  always @(k) begin
    data_run = en_ui ? data_run + 1 : 0;
    data = (data_run >= 16);
  end

  slicer #(.STREAM(2 * B)) u_sl_e (
    .fe_i(fe), .ck_i(ckd), .ck_t_i(ckd_t), .trim_i(trim_e_i), .offset_v_i(off_e_v_i),
    .seed_i, .data_i(data), .judge_i, .q_o(q_e));
  slicer #(.STREAM(2 * B + 1)) u_sl_o (
    .fe_i(fe), .ck_i(ckdb), .ck_t_i(ckdb_t), .trim_i(trim_o_i), .offset_v_i(off_o_v_i),
    .seed_i, .data_i(data), .judge_i, .q_o(q_o));

  deser u_deser (.ckd_i(ckd), .ckd_t_i(ckd_t), .q_e_i(q_e), .q_o_i(q_o), .ck250_rise_t_i,
                 .ck250_fall_t_i, .align_i, .rst_i, .rx_q_o);
endmodule
