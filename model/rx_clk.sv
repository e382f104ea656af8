// rx_clk.sv -- chiplet B's word-side clocks from the forwarded clock: clk_amp and clk_div.
// clk_amp's clk rises ck_amp_s after the TX ck1g rise that the clock lane carries (pads, line,
// rx_ls and clk_amp included); clk_div divides it by 2, 4 and 8 (ck500, ck250, ck125), each
// toggling on its parent's rise, and its outputs follow clk's rise by ck_div_s (characterised
// for ck250; ck125 is given the same delay). rst (active high) holds the dividers at 0; a release
// counts from the first clk rise after it. clk_amp's settling (settle_i) is not modelled: its
// clock is taken as settled from the start, as the SETTLE phase makes it in the product.
// Each output edge is scheduled on the whole ps below its real time, which it carries beside.
`timescale 1ps/1fs
module rx_clk (
  input  logic   go_i,
  input  logic   rst_i,
  output logic   ck250_o,
  output logic   ck125_o,
  output real    ck250_rise_t_o,   // real time of ck250's last rise (ps)
  output real    ck250_fall_t_o
);
  import lane_pkg::*;
  logic ck500;
  real t_rel;
  initial t_rel = 0.0;
  always @(negedge rst_i) t_rel = $realtime;
  initial begin
    longint n;
    real t_clk, t_out;
    ck500 = 0;
    ck250_o = 0;
    ck125_o = 0;
    ck250_rise_t_o = -1e9;
    ck250_fall_t_o = -1e9;
    wait (go_i);
    for (n = 0; ; n++) begin
      t_clk = TX0_PS + real'(n) * CK1G_PS + ck_amp_ps;
      t_out = t_clk + ck_div_ps;
      if (longint'($floor(t_out)) > $time) #(longint'($floor(t_out)) - $time);
      if (rst_i || t_rel > t_clk) begin
        ck500 = 0;
        if (ck250_o) ck250_fall_t_o = t_out;
        ck250_o = 0;
        ck125_o = 0;
      end else begin
        ck500 = ~ck500;
        if (ck500) begin
          ck250_o = ~ck250_o;
          if (ck250_o) begin
            ck250_rise_t_o = t_out;
            ck125_o = ~ck125_o;
          end else ck250_fall_t_o = t_out;
        end
      end
    end
  end
endmodule
