* buffer: loop gain of the output buffer at unity gain into 5 pF
.option num_threads=1
Vdd vdd 0 {vdd}
Iref iref 0 5u
Vpd pd 0 0
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias

* exponent of the 1 MHz word, 6
Vexp0 exp0 0 0
Vexp1 exp1 0 {vdd}
Vexp2 exp2 0 {vdd}

* input at 0.68 vdd behind the filter's 15 pF node
Vcm cm 0 {0.68*vdd}
Rsrc cm in 100k
Cin in 0 15p

x_buf in fb out ibuf pd vdd 0 buffer
Cload out 0 5p

* loop break: closed at DC, open and driven at ac
Lbreak out fb 1T
Cbreak fb drive 1T
Vdrive drive 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1g
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
wrdata buffer_loop.dat loop
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase when loop_db=0
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
meas ac dc_gain_db find loop_db at=1k
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain_db"
.endc
.end
