* chan.sp -- the 12 mm package line (chan_12mm) alone and between two pads (pad_esd), .ac in 50 ohm
* Figures: loss_1g_db, loss_2g_db (|S21| as a positive loss), delay_ps (group delay of S21 at
* 1 GHz), rl_1g_db (|S11| at 1 GHz as a positive return loss), loss_1g_pads_db (|S21| at 1 GHz
* with pad_esd at both ends, pads at 0 V DC, vdd from the corner), pad_c_0v_ff and
* pad_c_m250mv_ff (one pad_esd's capacitance at 1 GHz with the pad at 0 V and at -0.25 V, the
* GRS low level: the plan's 200 fF).
* Port 1 is a 1 V (ac) source behind 50 ohm, port 2 a 50 ohm load: S21 = 2 v(out) / 1 V,
* S11 = 2 v(in) / 1 V - 1. Run: signoff sim signoff/tobra.toml chan --corner tt

* the line alone
Vs1 s1 0 dc 0 ac 1
Rs1 s1 in1 50
Xch1 in1 out1 0 chan_12mm
Rl1 out1 0 50

* the line with pad_esd at both ends
Vdd vdd 0 dc {vdd}
Vs2 s2 0 dc 0 ac 1
Rs2 s2 in2 50
Xpd1 in2 vdd 0 pad_esd
Xch2 in2 out2 0 chan_12mm
Xpd2 out2 vdd 0 pad_esd
Rl2 out2 0 50

* one pad alone, at 0 V and at -0.25 V: C = Im(I) / (w V)
Vpa pa 0 dc 0 ac 1
Xpa pa vdd 0 pad_esd
Vpb pb 0 dc -0.25 ac 1
Xpb pb vdd 0 pad_esd

.control
set num_threads=1
ac lin 1000 10meg 10g
let s21 = 2*v(out1)
let s11 = 2*v(in1) - 1
let s21p = 2*v(out2)
let loss = -db(s21)
let rl = -db(s11)
let lossp = -db(s21p)
* group delay: -d(phase)/d(omega), phase unwrapped
let gd = -deriv(cph(s21))/(2*pi)
let cpa = -imag(i(vpa))/(2*pi*frequency)
let cpb = -imag(i(vpb))/(2*pi*frequency)

* a failed meas leaves its old value: each result starts at a sentinel and is checked
let loss_1g_db = -1
let loss_2g_db = -1
let gd_1g_s = -1
let rl_1g_db = -1
let loss_1g_pads_db = -1
let cpa_1g = -1
let cpb_1g = -1
meas ac loss_1g_db find loss at=1g
meas ac loss_2g_db find loss at=2g
meas ac gd_1g_s find gd at=1g
meas ac rl_1g_db find rl at=1g
meas ac loss_1g_pads_db find lossp at=1g
meas ac cpa_1g find cpa at=1g
meas ac cpb_1g find cpb at=1g
let pad_c_0v_ff = cpa_1g*1e15
let pad_c_m250mv_ff = cpb_1g*1e15
let delay_ps = gd_1g_s*1e12
if (loss_1g_db <= 0) | (loss_2g_db <= 0) | (delay_ps <= 0) | (rl_1g_db <= 0) | (loss_1g_pads_db <= 0) | (cpa_1g <= 0) | (cpb_1g <= 0)
  echo "chan.sp: a measurement failed"
  quit 1
end
echo "loss_1g_db = $&loss_1g_db"
echo "loss_2g_db = $&loss_2g_db"
echo "delay_ps = $&delay_ps"
echo "rl_1g_db = $&rl_1g_db"
echo "loss_1g_pads_db = $&loss_1g_pads_db"
echo "pad_c_0v_ff = $&pad_c_0v_ff"
echo "pad_c_m250mv_ff = $&pad_c_m250mv_ff"
.endc
.end
