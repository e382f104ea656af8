* rx_ls.sp -- receiver level shifter: gain, bandwidth, output levels, input resistance, power
* The pad is driven as the line drives it: an ideal source behind 52 ohm (the TX's Rs and the
* line's DC resistance, the pad's DC load in data mode), into rx_term and rx_ls. rx_ls drives
* two slicers, as in the lane: the even one evaluating (clk high: its input pair in triode, the
* largest input capacitance) and the odd one in reset; trim codes 31 and 32.
* A second rx_ls, on its own supply ramped from 0 V in 100 ns, checks that the bias starts.
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src srci 52
Vin srci pad 0
XT pad 0 rx_term
XL pad vo vr vdda 0 rx_ls
Vckh ckh 0 {vdd}
Vckl ckl 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
XSe vo vr ckh hi hi hi hi hi lo qe qeb vdd 0 slicer
XSo vo vr ckl lo lo lo lo lo hi qo qob vdd 0 slicer
Cw_vo vo 0 22f $ ~109 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.7, branches 44.9 / 45.8 um; data_rx in lane.spice)
Cw_vr vr 0 14f $ ~72 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.8, branches 27.2 / 26.3 um; data_rx in lane.spice)
* start-up copy: supply 0 -> vdd in 100 ns, same loads but no slicers (a lighter load starts no
* more easily: the start-up circuit sees only the bias core)
Vdd2 vdd2 0 PWL(0 0 100n {vdd})
Rsrc2 pad2 0 52
XT2 pad2 0 rx_term
XL2 pad2 vo2 vr2 vdd2 0 rx_ls
.control
set num_threads=1
op
let vo_v = v(vo)
let vr_v = v(vr)
let power_uw = -v(vdda) * i(vdda) * 1e6
let vpad_mv = v(pad) * 1000
set vos = "$&vo_v"
set vrs = "$&vr_v"
set pws = "$&power_uw"
set vps = "$&vpad_mv"
ac dec 50 1e6 50e9
let g = (v(vo) - v(vr)) / v(pad)
let gmag = mag(g)
let gdb = db(g)
let zin = v(pad) / i(vin)
let zmag = mag(zin)
let g0 = -1
let g0db = -1
let rin = -1
meas ac g0 find gmag at=10e6
meas ac g0db find gdb at=10e6
meas ac rin find zmag at=10e6
if g0 < 0
  echo "ERROR: no gain measured"
  quit 1
end
let lim = g0db - 3
let f3 = -1
meas ac f3 when gdb=$&lim fall=1
if f3 < 0
  echo "ERROR: no -3 dB point below 50 GHz"
  quit 1
end
set g0s = "$&g0"
set f3s = "$&f3"
set rins = "$&rin"
tran 1n 1u
let vo2end = -1
meas tran vo2end find v(vo2) at=1u
let vo_v = $vos
let vr_v = $vrs
let power_uw = $pws
let vpad_mv = $vps
let startup_err_mv = abs(vo2end - vo_v) * 1000
let offset_mv = abs(vo_v - vr_v) / $g0s * 1000
let gain = $g0s
let bw_ghz = $f3s / 1e9
let rin_ohm = $rins
echo "gain = $&gain"
echo "bw_ghz = $&bw_ghz"
echo "vo_v = $&vo_v"
echo "vr_v = $&vr_v"
echo "rin_ohm = $&rin_ohm"
echo "power_uw = $&power_uw"
echo "offset_mv = $&offset_mv"
echo "pad_dc_mv = $&vpad_mv"
echo "startup_err_mv = $&startup_err_mv"
.endc
.end
