// chan.sv -- the package channel with both pads, the driver's output resistance and the RX
// termination, as the vector fit of the ladder (tobra.characterise; delay taken out):
//
//     H(s) = exp(-s T_d) (d + sum_i r_i / (s - p_i)).
//
// The source's change at t_k is a e^(p_d tau) on its pole p_d (the droop); the pad's response
// to it, tau = t - t_k - T_d >= 0, is
//
//     a [d e^(p_d tau) + sum_i r_i (e^(p_d tau) - e^(p_i tau)) / (p_d - p_i)],
//
// so the pad net is moved to t_k + T_d and gains a (d + sum_i r_i / (p_d - p_i)) on p_d and
// -a r_i / (p_d - p_i) on each p_i. The DC level on pole 0 is added at the pad as it is.
`timescale 1ps/1fs
module chan (
  input  lane_pkg::net_t   src_i,
  output lane_pkg::net_t   pad_o
);
  import lane_pkg::*;
  net_t src_prev;
  bit first = 1;
  initial pad_o = net_zero(0.0);
  always @(src_i) begin
    net_t pad;
    cplx_t a, e, g, q;
    real t_e;
    if (first) begin
      src_prev = net_zero(src_i.t_r);
      first = 0;
    end
    // the change of the source at its event: a = c_new - c_old e^(p_d (t_k - t_old))
    e = pexp(P_DRV, src_i.t_r - src_prev.t_r);
    a = cx(src_i.c_re[P_DRV] - src_prev.c_re[P_DRV] * e.re, 0.0);
    t_e = src_i.t_r + ch_td_ps;
    pad = net_move(pad_o, t_e);
    g = cx(ch_d, 0.0);
    for (int i = 0; i < ch_n; i++) begin
      // q = r_i / (p_d - p_i)
      q = cdiv(cx(ch_r_re[i], ch_r_im[i]), cx(p_re[P_DRV] - p_re[P_CH + i], -p_im[P_CH + i]));
      g.re += q.re;
      g.im += q.im;
      pad.c_re[P_CH + i] -= a.re * q.re;
      pad.c_im[P_CH + i] -= a.re * q.im;
    end
    pad.c_re[P_DRV] += a.re * g.re;
    pad.c_im[P_DRV] += a.re * g.im;
    pad.c_re[P_DC] += src_i.c_re[P_DC] - src_prev.c_re[P_DC];
    src_prev = src_i;
    pad_o = pad;
  end
endmodule
