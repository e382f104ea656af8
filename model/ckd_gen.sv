// ckd_gen.sv -- one bit's sampling clocks: the clock lane's spine, dly_line and duty correction.
//
//     CKd rise  = TX ck1g rise + ck_path_s + dly(code) + skew_b
//     CKdb rise = CKd rise + ck_spacing_s
//
// ck_path_s is TX ck1g to CKd at code 0 through the whole clock lane; dly(code) the corner's
// dly_line table against code 0; skew_b the skew injected on this bit (+skew_ps). Only rising
// edges are used (the slicers and deser4 act on them); CKd falls where CKdb rises. Each edge is
// scheduled on the whole ps below its real time, carried beside it. The code is read when an edge
// is placed; after a code move an edge closer than a quarter period to the previous CKdb rise is dropped
// (the line gives one long period). Jitter is not applied to the edges: the mask's +-0.15 UI and
// the margin estimate carry ck_jitter_s.
`timescale 1ps/1fs
module ckd_gen (
  input  logic       go_i,
  input  logic [5:0] code_i,
  input  real        skew_ps_i,
  output logic       ckd_o,
  output logic       ckdb_o,
  output real        ckd_t_o,       // real time of the last CKd rise (ps)
  output real        ckdb_t_o       // real time of the last CKdb rise (ps)
);
  import lane_pkg::*;
  initial begin
    longint n;
    real t_d, t_b, t_last;
    ckd_o = 0;
    ckdb_o = 0;
    ckd_t_o = -1e9;
    ckdb_t_o = -1e9;
    t_last = -1e9;
    wait (go_i);
    for (n = 0; ; n++) begin
      t_d = TX0_PS + real'(n) * CK1G_PS + ck_path_ps + ck_dly_at(int'(code_i)) + skew_ps_i;
      if (t_d < t_last + 0.25 * CK1G_PS || t_d < $realtime) continue;
      if (longint'($floor(t_d)) > $time) #(longint'($floor(t_d)) - $time);
      ckdb_o = 0;
      ckd_t_o = t_d;
      ckd_o = 1;
      t_b = t_d + ck_spacing_ps;
      if (longint'($floor(t_b)) > $time) #(longint'($floor(t_b)) - $time);
      ckd_o = 0;
      ckdb_t_o = t_b;
      ckdb_o = 1;
      t_last = t_b;
    end
  end
endmodule
