* clk_amp.sp -- clock-lane amplifier: duty cycle of clk with +96 mV and -96 mV front-end offset (review R5)
* Input as rx_ls gives it: vo = 1.35 V + offset + a 1 GHz trapezoid of +-0.4 V with 150 ps edges,
* through 1 kohm (rx_ls's load resistor); vr = 1.35 V through 1 kohm. The offset (+-24 mV at the pad
* times rx_ls gain 4) is on vo alone.
* Start-up: the trapezoid is the sum of two pulse sources that sit at 0 V at the operating point
* (+0.4 V in the first half-period, -0.4 V in the second), so the operating point puts the
* coupling capacitor at the input's mean: the same as an initial condition on the coupling node,
* with no 1 us settling. What remains (the large-signal shift of the self-bias) is checked: the
* duty is measured at 20 ns and 40 ns and the drift is printed.
* Loads of clk: ~400 um spine (Cw_spine), 8 delay-line input inverters (Wn=0.5/Wp=1 each) and
* clk_div's clock input (a kit inverter Wn=2/Wp=4); of clkb: clk_div's ckb input and ~50 um of wire.
* The amplifier has its own supply (Vamp) so that its power is read alone.
* Figures: duty of clk (high time over period at vdd/2, one period after 40 ns) at each offset,
* the worse |duty - 50|, the drift of duty from 20 ns to 40 ns (settling check), the delay from vo
* crossing its mean to clk crossing vdd/2, the worse clkb-to-clk crossing skew, and the power of
* clk_amp with its loads (delay, skew and power at the +96 mV offset).

.param off=0.096
Vdd vdd 0 {vdd}
Vamp vamp 0 {vdd}
Vcm  n1 0 {1.35+off}
Vsa  n2 n1 PULSE(0 0.4 1n 150p 150p 350p 1n)
Vsb  n3 n2 PULSE(0 -0.4 1.5n 150p 150p 350p 1n)
Rso  n3 vo 1k
Vcr  nr 0 1.35
Rsr  nr vr 1k

XDUT vo vr clk clkb vamp 0 clk_amp

Cw_spine clk 0 80f $ 400 um clock spine, met2/met3 ~0.2 fF/um
XDln dl clk 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDlp dl clk vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDvn dv clk 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDvp dv clk vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDbn db clkb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbp db clkb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_clkb clkb 0 10f $ ~50 um to clk_div, 0.2 fF/um

.control
set num_threads=1
foreach o 0.096 -0.096
  alterparam off = $o
  reset
  tran 2p 42n
  let vh = v(vdd)[0]/2
  let vm = 1.35 + $o
  let dut = -1
  let dut2 = -1
  let tdl = -1
  let skew = -1
  meas tran tr1 when v(clk)=$&vh rise=1 td=20n
  meas tran tf1 when v(clk)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(clk)=$&vh rise=1 td=$&tf1
  let dut = (tf1 - tr1)/(tr2 - tr1)*100
  meas tran ur1 when v(clk)=$&vh rise=1 td=40n
  meas tran uf1 when v(clk)=$&vh fall=1 td=$&ur1
  meas tran ur2 when v(clk)=$&vh rise=1 td=$&uf1
  let dut2 = (uf1 - ur1)/(ur2 - ur1)*100
  meas tran tin when v(vo)=$&vm rise=1 td=20n
  meas tran tck when v(clk)=$&vh rise=1 td=$&tin
  let tdl = (tck - tin)*1e12
  meas tran ia avg i(vamp) from=$&tr1 to=$&tr2
  let t0 = ur1 - 200e-12
  let t1 = uf1 - 200e-12
  meas tran skr when v(clkb)=$&vh fall=1 td=$&t0
  meas tran skf when v(clkb)=$&vh rise=1 td=$&t1
  let skew = max(abs(skr - ur1), abs(skf - uf1))*1e12
  let pw = abs(ia)*2*vh*1e6
  let per = (tr2 - tr1)*1e12
  if dut <= 0 | dut >= 100 | dut2 <= 0 | dut2 >= 100 | tdl <= 0 | skew < 0 | skew > 500 | per < 990 | per > 1010
    echo "ERROR: measurement failed at offset $o"
    quit 1
  end
  let drift = abs(dut2 - dut)
  if $o > 0
    echo "duty_pos_pct = $&dut2"
    echo "duty_drift_pos_pct = $&drift"
    set dpos = $&dut2
    echo "delay_ps = $&tdl"
    echo "skew_clkb_ps = $&skew"
    echo "power_uw = $&pw"
  else
    echo "duty_neg_pct = $&dut2"
    echo "duty_drift_neg_pct = $&drift"
    let err = max(abs($dpos - 50), abs(dut2 - 50))
    echo "duty_err_pct = $&err"
  end
end
.endc
.end
