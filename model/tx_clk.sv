// tx_clk.sv -- chiplet A's TX clocks: ck1g (1 GHz, the half-rate clock) and div2's chain
// ck500 = ck1g / 2, ck250 = ck500 / 2, ck125 = ck250 / 2, each toggling on its parent's rise.
// The TX clock is the model's time reference: ck1g rises at TX0_PS + n CK1G_PS, whole ps, so its
// edges carry no sub-ps offset. ph counts ck1g half periods within a ck250 period (0..7): ph = 0
// at the ck1g rise where ck250 rises (ser4 captures its word there). The divider's own delay is
// not modelled (all TX timing is referred to ck1g; drv_delay_s carries ck1g to the line).
`timescale 1ps/1fs
module tx_clk (
  input  logic       go_i,       // parameters loaded: start the clocks
  output logic       ck1g_o,
  output logic [2:0] ph_o,       // ck1g half period within the ck250 period
  output longint     n_o,        // ck1g half periods since the first rise
  output logic       ck250_o,
  output logic       ck125_o
);
  logic ck500;
  initial begin
    ck1g_o = 0;
    ck500 = 0;
    ck250_o = 0;
    ck125_o = 0;
    ph_o = 7;
    n_o = -1;
    wait (go_i);
    #(longint'(lane_pkg::TX0_PS) - $time);
    forever begin
      // one ck1g half period: rise at even n, fall at odd n
      n_o = n_o + 1;
      ph_o = ph_o + 1;
      if (ph_o[0] == 0) begin
        ck500 = ~ck500;
        if (ck500) begin
          ck250_o = ~ck250_o;
          if (ck250_o) ck125_o = ~ck125_o;
        end
      end
      ck1g_o = ~ph_o[0];
      #(longint'(lane_pkg::CK1G_PS / 2));
    end
  end
endmodule
