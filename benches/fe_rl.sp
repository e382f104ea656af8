* fe_rl.sp -- the drawn receiver front end alone: return loss at its input against 50 ohm
* Bench "ferl" of signoff/rx_fe.toml (kind analog): rx_term, rx_ls and two slicers on vo / vr
* as the lane's bit has them (the even slicer evaluating, clk high, its largest input
* capacitance; the odd one in reset), with no pad_esd and no pad wire: the cells that the layout
* draws, so the extracted netlist moves the figure by the drawn wiring and devices alone.
* A 50 ohm port drives the front end's input at the TX's idle DC level (0 V); Z = v(in) / i(port).
* Figures: fe_rl_2g_db (worst return loss, 10 MHz to 2 GHz), fe_rin_ohm (real part at 10 MHz),
* fe_cin_ff (input capacitance at 1 GHz).
Vdd vdd 0 {vdd}
Vs src 0 dc 0 ac 1
Rport src srci 50
Vport srci in 0
XT in 0 rx_term
XL in vo vr vdd 0 rx_ls
Vckh ckh 0 {vdd}
Vckl ckl 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
* trim at code 31 / 32 (mid range), as after training with no offset
XSe vo vr ckh hi hi hi hi hi lo qe qeb vdd 0 slicer
XSo vo vr ckl lo lo lo lo lo hi qo qob vdd 0 slicer
.control
set num_threads=1
ac dec 100 10e6 2e9
let z = v(in) / i(vport)
let gam = (z - 50) / (z + 50)
let rl = -db(gam)
let zr = real(z)
let cff = imag(1 / z) / (2 * pi * frequency) * 1e15
let rl2 = -1
let rdc = -1
let cin = -1
meas ac rl2 min rl from=10e6 to=2e9
meas ac rdc find zr at=10e6
meas ac cin find cff at=1e9
if rl2 < 0
  echo "ERROR: return loss not measured"
  quit 1
end
if rdc < 0
  echo "ERROR: input resistance not measured"
  quit 1
end
if cin < 0
  echo "ERROR: input capacitance not measured"
  quit 1
end
let fe_rl_2g_db = rl2
let fe_rin_ohm = rdc
let fe_cin_ff = cin
echo "fe_rl_2g_db = $&fe_rl_2g_db"
echo "fe_rin_ohm = $&fe_rin_ohm"
echo "fe_cin_ff = $&fe_cin_ff"
.endc
.end
