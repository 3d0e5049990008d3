* buffer_mirror: damping of the local loop through the follower and the load mirror
.option num_threads=1

Vdd vdd 0 {vdd}
Iref iref 0 5u
Vpd pd 0 0
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias
Vexp0 exp0 0 {vdd}
Vexp1 exp1 0 0
Vexp2 exp2 0 {vdd}

* OTA bias outputs loaded as in the filter

Vin in 0 dc {0.68*vdd}
x_buf in out out ibuf pd vdd 0 buffer
Cload out 0 5p

* An ac current into the internal node d1 reads its impedance. A poorly damped
* loop shows as a rise of the impedance well above its 1 MHz value.
Iprobe 0 x_buf.d1 dc 0 ac 1

.control
ac dec 100 100k 3g
let zd1_db = db(v(x_buf.d1))
let z_peak = vecmax(zd1_db)
meas ac z_1m find zd1_db at=1e6
let rise_db = z_peak - z_1m
let at_peak = zd1_db ge (z_peak - 1e-6)
let f_peak_mhz = vecmax(real(frequency)*at_peak)/1e6
echo "zd1_rise_db = $&rise_db"
echo "zd1_peak_mhz = $&f_peak_mhz"
.endc
.end
