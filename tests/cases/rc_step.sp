* rc_step.sp -- 50 ohm into 1 pF, 40 ps step: the real ngspice wrdata example in tests/cases
* Run: ngspice -b rc_step.sp  (writes rc_step.txt: time, v(in), v(pad_rx), i(vin))
Vin in 0 PULSE(0 1 100p 40p 40p 1n 2n)
R1 in pad_rx 50
C1 pad_rx 0 1p
.control
set num_threads=1
tran 20p 400p
set wr_singlescale
set wr_vecnames
wrdata rc_step.txt v(in) v(pad_rx) i(vin)
.endc
.end
