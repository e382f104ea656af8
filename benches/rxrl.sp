* rxrl.sp -- receiver pad return loss against 50 ohm, 10 MHz to 3 GHz
* The pad as the lane has it: pad_esd (diodes and pad metal), its 10 fF wire to the front end,
* rx_term, rx_ls and two slicers on rx_ls with their vo / vr wiring (the even one evaluating,
* clk high, its largest input capacitance; the odd one in reset). A 50 ohm port drives the pad
* with the TX's idle DC level (0 V); Z = v(pad) / i(port).
* Also printed: the pad's resistance at 10 MHz and its total capacitance at 1 GHz
* (budget <= 330 fF, architecture.md), both from the same .ac run.
Vdd vdd 0 {vdd}
Vs src 0 dc 0 ac 1
Rport src srci 50
Vport srci pad 0
* the lane's receiver front end: pad_esd, its wire to the front end, rx_term and rx_ls
.include $ROOT/spice/lane/lane.spice
Xgrx pad vo vr vdd vdd 0 grs_rx
Vckh ckh 0 {vdd}
Vckl ckl 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
XSe vo vr ckh hi hi hi hi hi lo qe qeb vdd 0 slicer
XSo vo vr ckl lo lo lo lo lo hi qo qob vdd 0 slicer
Cw_vo vo 0 22f $ ~109 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.7, branches 44.9 / 45.8 um; data_rx in lane.spice)
Cw_vr vr 0 14f $ ~72 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.8, branches 27.2 / 26.3 um; data_rx in lane.spice)
.control
set num_threads=1
ac dec 100 10e6 3e9
let z = v(pad) / i(vport)
let gam = (z - 50) / (z + 50)
let rl = -db(gam)
let zr = real(z)
let cpf = imag(1 / z) / (2 * pi * frequency) * 1e15
let rl2 = -1
let rl3 = -1
let rdc = -1
let cp = -1
meas ac rl2 min rl from=10e6 to=2e9
meas ac rl3 min rl from=10e6 to=3e9
meas ac rdc find zr at=10e6
meas ac cp find cpf at=1e9
if rl2 < 0
  echo "ERROR: return loss not measured"
  quit 1
end
if rl3 < 0
  echo "ERROR: return loss to 3 GHz not measured"
  quit 1
end
if cp < 0
  echo "ERROR: pad capacitance not measured"
  quit 1
end
let rl_2g_db = rl2
let rl_3g_db = rl3
let rin_ohm = rdc
let cpad_ff = cp
echo "rl_2g_db = $&rl_2g_db"
echo "rl_3g_db = $&rl_3g_db"
echo "rin_ohm = $&rin_ohm"
echo "cpad_ff = $&cpad_ff"
wrdata rxrl_curve.txt rl
.endc
.end
