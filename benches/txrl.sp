txrl bench -- driver output return loss while it runs, held at 1 and at 0, 10 MHz to 1 GHz
* benches/txrl.sp (bench "txrl"). Review R6: with its switches frozen the flying cap sits in series
* with the output, so an .ac run says nothing about the running driver. Here grs_predrv and
* grs_driver run with ck1g at 1 GHz and their bit held at 1 (both ev and od; "high") or at 0
* ("low"), the pad (pad_esd and ~50 um of wire) looking into a 50 ohm port. The port is the
* measurement's reference, so its 50 ohm resistor and source are ideal: they are the instrument,
* not a stand-in for a block of the IP.
* Method: four copies of the same circuit in one transient, so that they share every time point:
* for each state a copy with the port source at 0 V and one whose port source carries a small
* pulse (100 mV, 50 ps rise, 50 ps fall: the derivative of a 5 mV/ps ramp step) at 6.25 ns, the
* middle of a UI of cap A, whose remaining half UI is the average of T - tau over the UI.
* The difference of the two copies' pads is the response to the pulse alone. With the port's
* incident wave a = vs/2 and the pad voltage v = a + b: Gamma(f) = 2 V(f) / Vs(f) - 1, both
* Fourier integrals over 6.0-14.0 ns (the response has died out by then: drift_* print the
* largest difference over the last ns, against its peak). Z_out ~ Rs + Rsw + T/(2 C_fly) ~ 54 ohm
* at tt (review R6).
* Figures: rl_high_db, rl_low_db   worst return loss -20 log10 |Gamma| from 10 MHz to 1 GHz
*           (20 points a decade), running driver (rows tx_return_loss_high, tx_return_loss_low)
*          zout_10m_high_ohm, zout_10m_low_ohm   |Z| at 10 MHz from the same Gamma
*          drift_high_pct, drift_low_pct   largest |difference| over 13-14 ns, % of its peak
*          rl_frozen_high_db, rl_frozen_low_db   the same worst figure from an .ac run with the
*          switches frozen at the operating point (ck1g low: cap B on the line, cap A charging);
*          labelled "frozen": the series cap makes it poor at low frequency (review R6)
*          cal_err_db   largest error over the band on a known answer, 75 ohm || 200 fF behind
*          the same port and pulse (13.98 dB at 10 MHz, 13.83 dB at 1 GHz); over 0.1 dB fails
* The curves are printed as "curve <state> <Hz> <dB>" lines (not figures) for the datasheet.

* ---- one copy: pre-driver, driver, pad and the 50 ohm port, with its own bench supplies
.subckt rl_dut ck ckb ps bit=1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.2 $ bench: supply and package impedance
Cdd vdd 0 1n $ bench: board and package decoupling
Vbuf vbuf 0 {vdd}
Vddb vddb_s 0 {vdd}
Rddb vddb_s vddb 0.2 $ bench: pad clamp supply
Cddb vddb 0 1n
Vgrs vgrs_s 0 {vgrs}
Rgrs vgrs_s vgrs 0.5 $ bench: supply and package impedance of the vgrs rail
Cgrs vgrs 0 1n $ bench: board and package decoupling of vgrs
Ven en_s 0 {vdd}
Ren en_s en 200
* the bit, static, behind 200 ohm as in the txdrv bench
Vbit bit_s 0 {bit*vdd}
Rev bit_s ev 200
Rod bit_s od 200
* clocks: the shared source behind 50 ohm into this copy's own two-inverter buffer
Rck ck ck_r 50
Rckb ckb ckb_r 50
XMp1 ck_i ck_r vbuf vbuf sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMn1 ck_i ck_r 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 ck1g ck_i vbuf vbuf sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn2 ck1g ck_i 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3 ckb_i ckb_r vbuf vbuf sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMn3 ckb_i ckb_r 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp4 ck1gb ckb_i vbuf vbuf sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn4 ck1gb ckb_i 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd ev od ck1g ck1gb en gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vdd 0 grs_predrv
xdrv gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vgrs pad 0 grs_driver
Cw_txw pad 0 10f $ driver to pad, ~50 um of met3 at 0.2 fF/um
xpt pad vddb 0 pad_esd
* the port: 50 ohm reference (ideal: the instrument)
Rport pad ps 50
.ends rl_dut

* ---- the instrument's calibration standard: 75 ohm || 200 fF (ideal, a known answer), measured
* by the same pulse and the same Fourier integrals; the bench fails if it reads it off by > 0.1 dB
.subckt rl_cal ps
Rk pad 0 75
Ck pad 0 200f
Rport pad ps 50
.ends rl_cal

Vck ck 0 PULSE(0 {vdd} 980p 40p 40p 460p 1000p)
Vckb ckb 0 PULSE({vdd} 0 980p 40p 40p 460p 1000p)
* port sources: at rest, and with the pulse (ac 1 for the frozen .ac run)
Vph0 psh0 0 dc 0
Vph1 psh1 0 dc 0 ac 1 PWL(0 0 6200p 0 6250p 0.1 6300p 0)
Vpl0 psl0 0 dc 0
Vpl1 psl1 0 dc 0 ac 1 PWL(0 0 6200p 0 6250p 0.1 6300p 0)
xh0 ck ckb psh0 rl_dut bit=1
xh1 ck ckb psh1 rl_dut bit=1
xl0 ck ckb psl0 rl_dut bit=0
xl1 ck ckb psl1 rl_dut bit=0
Vpk0 psk0 0 dc 0
Vpk1 psk1 0 dc 0 PWL(0 0 6200p 0 6250p 0.1 6300p 0)
xk0 psk0 rl_cal
xk1 psk1 rl_cal

.control
set num_threads=1
* 10 ps steps: 5 ps moved the return loss by under 0.01 dB from 1 ps at tt and ff_cold (the
* calibration standard 0.005 dB off); 10 ps moves it 0.003 dB from 5 ps at tt, the standard
* 0.018 dB off (limit 0.1), at about half the CPU of 5 ps (60 s at tt)
tran 10p 14000p
* checks that the copies run: the pads at rest sit at +- about 125 mV before the pulse
let vh = -999
let vl = -999
meas tran vh FIND v(xh0.pad) AT=6000p
meas tran vl FIND v(xl0.pad) AT=6000p
if (vh eq -999) | (vl eq -999)
  echo "ERROR: pad levels not measured"
  quit 1
end
if (vh lt 0.05) | (vl gt -0.05)
  echo "ERROR: the driver is not holding its states (high $&vh V, low $&vl V)"
  quit 1
end
let pad_high_mv = 1000*vh
let pad_low_mv = 1000*vl
echo "pad_high_mv = $&pad_high_mv"
echo "pad_low_mv = $&pad_low_mv"
linearize v(xh0.pad) v(xh1.pad) v(xl0.pad) v(xl1.pad) v(psh1) v(xk0.pad) v(xk1.pad)
let dvh = v(xh1.pad) - v(xh0.pad)
let dvl = v(xl1.pad) - v(xl0.pad)
let dvk = v(xk1.pad) - v(xk0.pad)
let vs = v(psh1)
let win = (time ge 6000p) * (time le 14000p)
let tail = (time ge 13000p) * (time le 14000p)
let drift_high_pct = 100*vecmax(abs(dvh*tail))/vecmax(abs(dvh))
let drift_low_pct = 100*vecmax(abs(dvl*tail))/vecmax(abs(dvl))
if (vecmax(abs(dvh)) lt 1e-3) | (vecmax(abs(dvl)) lt 1e-3)
  echo "ERROR: no response to the port pulse"
  quit 1
end
echo "drift_high_pct = $&drift_high_pct"
echo "drift_low_pct = $&drift_low_pct"
* Fourier integrals at 10 MHz .. 1 GHz, 20 points a decade; Gamma = 2 V / Vs - 1
let rl_high_db = 1000
let rl_low_db = 1000
let cal_err_db = 0
let k = 0
while k le 40
  let f = 1e7*exp(k/20*ln(10))
  let c = cos(2*pi*f*time)*win
  let s = sin(2*pi*f*time)*win
  let sr = mean(vs*c)
  let si = -mean(vs*s)
  let den = sr*sr + si*si
  let ar = mean(dvh*c)
  let ai = -mean(dvh*s)
  let gr = 2*(ar*sr + ai*si)/den - 1
  let gi = 2*(ai*sr - ar*si)/den
  let rlh = -10*log10(gr*gr + gi*gi)
  if k eq 0
    let zh = 50*sqrt(((1 + gr)^2 + gi^2)/((1 - gr)^2 + gi^2))
  end
  let ar = mean(dvl*c)
  let ai = -mean(dvl*s)
  let gr = 2*(ar*sr + ai*si)/den - 1
  let gi = 2*(ai*sr - ar*si)/den
  let rll = -10*log10(gr*gr + gi*gi)
  if k eq 0
    let zl = 50*sqrt(((1 + gr)^2 + gi^2)/((1 - gr)^2 + gi^2))
  end
  let ar = mean(dvk*c)
  let ai = -mean(dvk*s)
  let gr = 2*(ar*sr + ai*si)/den - 1
  let gi = 2*(ai*sr - ar*si)/den
  let rlk = -10*log10(gr*gr + gi*gi)
  let wrc = 2*pi*f*75*200e-15
  let zr = 75/(1 + wrc*wrc)
  let zi = -75*wrc/(1 + wrc*wrc)
  let rlx = -10*log10(((zr - 50)^2 + zi^2)/((zr + 50)^2 + zi^2))
  let ek = abs(rlk - rlx)
  let cal_err_db = cal_err_db + (ek - cal_err_db)*(ek gt cal_err_db)
  echo "curve running_high $&f $&rlh"
  echo "curve running_low $&f $&rll"
  let rl_high_db = rl_high_db + (rlh - rl_high_db)*(rlh lt rl_high_db)
  let rl_low_db = rl_low_db + (rll - rl_low_db)*(rll lt rl_low_db)
  let k = k + 1
end
if (rl_high_db ge 1000) | (rl_low_db ge 1000)
  echo "ERROR: return loss not computed"
  quit 1
end
echo "cal_err_db = $&cal_err_db"
if cal_err_db gt 0.1
  echo "ERROR: the calibration standard reads $&cal_err_db dB off its known return loss"
  quit 1
end
let zout_10m_high_ohm = zh
let zout_10m_low_ohm = zl
echo "zout_10m_high_ohm = $&zout_10m_high_ohm"
echo "zout_10m_low_ohm = $&zout_10m_low_ohm"
echo "rl_high_db = $&rl_high_db"
echo "rl_low_db = $&rl_low_db"

* ---- the frozen-switch curve (.ac about the operating point), labelled so
ac dec 20 10meg 1g
let gh = 2*v(xh1.pad) - 1
let gl = 2*v(xl1.pad) - 1
let rfh = -db(gh)
let rfl = -db(gl)
let rl_frozen_high_db = vecmin(rfh)
let rl_frozen_low_db = vecmin(rfl)
let fr = frequency
let k = 0
while k lt length(fr)
  let fk = real(fr[k])
  let a = real(rfh[k])
  let b = real(rfl[k])
  echo "curve frozen_high $&fk $&a"
  echo "curve frozen_low $&fk $&b"
  let k = k + 1
end
echo "rl_frozen_high_db = $&rl_frozen_high_db"
echo "rl_frozen_low_db = $&rl_frozen_low_db"
.endc
.end
