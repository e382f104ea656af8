// grs_src.sv -- the GRS driver as a line-side source (grs_predrv, grs_driver; E5).
// At each UI boundary t_k a fresh flying capacitor is switched onto the line: the source steps
// to V_1 (a 1) or -V_0 (a 0) and droops as the capacitor discharges into the line,
//
//     src(t) = V(b_k) exp(-(t - t_k) / tau_d),   t_k <= t < t_k+1,
//
// one term on the pole -1/tau_d. The step at t_k is V(b_k) - V(b_k-1) exp(-T / tau_d); the
// channel block forms it from the net's previous segment. en = 0: the line is held at ground
// through Rs, V = 0. Pole 0 carries the RX pad's DC level in this mode (pad_dc_v in data mode,
// pad_quiet_v idle: rx_ls's bias into the termination); the channel passes it to the RX pad as
// it is, not through the line.
`timescale 1ps/1fs
module grs_src (
  input  real              t_k_i,
  input  logic             b_i,
  input  logic             en_i,
  input  longint           k_i,
  output lane_pkg::net_t   src_o
);
  import lane_pkg::*;
  initial src_o = net_zero(0.0);
  always @(k_i) begin
    net_t s;
    s = net_zero(t_k_i);
    s.c_re[P_DRV] = !en_i ? 0.0 : (b_i ? drv_v1_v : -drv_v0_v);
    s.c_re[P_DC] = en_i ? pad_dc_v : pad_quiet_v;
    src_o = s;
  end
endmodule
