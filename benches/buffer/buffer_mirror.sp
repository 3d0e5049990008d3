* buffer_mirror: damping of the local loop through the follower and the load mirror
.option num_threads=1

Vdd vdd 0 {vdd}
Iref iref 0 5u
x_bias iref iota0 iota1 iota2 iota3 ibuf vdd 0 bias

* OTA bias outputs loaded as in the filter
xd0 iota0 iota0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 iota3 iota3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vin in 0 dc {0.68*vdd}
x_buf in out out ibuf vdd 0 buffer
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
