* rc_noscale.sp -- the rc_step.sp circuit written WITHOUT wr_singlescale: ngspice then writes a
* time column before each vector (header "time v(in) time v(pad_rx)"), which read_wrdata must
* refuse. Run: ngspice -b rc_noscale.sp  (writes rc_noscale.txt)
Vin in 0 PULSE(0 1 100p 40p 40p 1n 2n)
R1 in pad_rx 50
C1 pad_rx 0 1p
.control
set num_threads=1
tran 20p 400p
set wr_vecnames
wrdata rc_noscale.txt v(in) v(pad_rx)
.endc
.end
