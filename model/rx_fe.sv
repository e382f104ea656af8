// rx_fe.sv -- rx_term and rx_ls: the level shifter's gain and pole on the pad voltage,
//
//     vo - vr = G (-p_f) / (s - p_f) v_pad,   p_f = -2 pi f_fe.
//
// A change c e^(p_j tau) of the pad net at its event gives c G (-p_f) (e^(p_j tau) - e^(p_f tau))
// / (p_j - p_f): the output is moved to the event and gains c G (-p_f) / (p_j - p_f) on p_j and
// minus that on p_f. The change of each pad coefficient is the new segment's minus the old one
// moved to the event time.
`timescale 1ps/1fs
module rx_fe (
  input  lane_pkg::net_t   pad_i,
  output lane_pkg::net_t   fe_o
);
  import lane_pkg::*;
  net_t pad_prev;
  bit first = 1;
  initial fe_o = net_zero(0.0);
  always @(pad_i) begin
    net_t fe, old;
    cplx_t dc, k;
    if (first) begin
      pad_prev = net_zero(pad_i.t_r);
      first = 0;
    end
    old = net_move(pad_prev, pad_i.t_r);
    fe = net_move(fe_o, pad_i.t_r);
    for (int j = 0; j < P_FE; j++) begin
      dc = cx(pad_i.c_re[j] - old.c_re[j], pad_i.c_im[j] - old.c_im[j]);
      if (dc.re != 0.0 || dc.im != 0.0) begin
        // k = c G (-p_f) / (p_j - p_f)
        k = cdiv(cmul(dc, cx(-fe_gain * p_re[P_FE], 0.0)), cx(p_re[j] - p_re[P_FE], p_im[j]));
        fe.c_re[j] += k.re;
        fe.c_im[j] += k.im;
        fe.c_re[P_FE] -= k.re;
        fe.c_im[P_FE] -= k.im;
      end
    end
    pad_prev = pad_i;
    fe_o = fe;
  end
endmodule
