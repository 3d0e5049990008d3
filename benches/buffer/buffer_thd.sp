* buffer_thd: distortion of the buffer alone, 100 mV peak at 200 kHz around 0.68 vdd
.option num_threads=1
.param amp=0.1 freq=200k

Vdd vdd 0 {vdd}
Iref iref 0 5u
Vpd pd 0 0
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias
Vexp0 exp0 0 {vdd}
Vexp1 exp1 0 0
Vexp2 exp2 0 {vdd}

* OTA bias outputs loaded as in the filter

Vin in 0 dc {0.68*vdd} sin({0.68*vdd} {amp} {freq})
x_buf in out out ibuf pd vdd 0 buffer
Cload out 0 5p

.control
option reltol=1e-5 abstol=1e-13 vntol=1e-8
save v(out)

* four whole periods after one of settling, 4096 samples
let period = 5u
let step = 4*period/4096
let tstop = 5*period - step
set step = "$&step"
set tstop = "$&tstop"
tran $step $tstop 5u $step
linearize v(out)
set specwindow=none
fft v(out)

* bins 4, 8, 12, 16, 20 hold the fundamental and harmonics 2 to 5
let mag = mag(v(out))
let h1 = mag[4]
let hsum = mag[8]^2 + mag[12]^2 + mag[16]^2 + mag[20]^2
let thd_dbc = 10*log10(hsum/h1^2)
let h2_dbc = 20*log10(mag[8]/h1)
let h3_dbc = 20*log10(mag[12]/h1)
let out_pk_mv = 1000*h1
echo "out_pk_mv = $&out_pk_mv"
echo "h2_dbc = $&h2_dbc"
echo "h3_dbc = $&h3_dbc"
echo "thd_dbc = $&thd_dbc"
.endc
.end
