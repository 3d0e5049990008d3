* buffer_op: headroom over vcm +-100 mV, supply current and input capacitance
.option num_threads=1

Vdd vdd 0 {vdd}
Iref iref 0 5u
Vpd pd 0 0
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias
Vexp0 exp0 0 {vdd}
Vexp1 exp1 0 0
Vexp2 exp2 0 {vdd}

* OTA bias outputs loaded as in the filter

* buffer on its own supply, input from an ideal source
Vddb vddb 0 {vdd}
Vin in 0 dc {0.68*vdd} ac 1
x_buf in out out ibuf pd vddb 0 buffer
Cload out 0 5p
But ut 0 v=8.617e-5*(temper+273.15)

.control
op
let ut4 = 4*v(ut)
let vlo = 0.68*v(vdd) - 0.1
let vhi = 0.68*v(vdd) + 0.1
set ut4 = "$&ut4"
set vlo = "$&vlo"
set vhi = "$&vhi"

* supply current, with the 5 uA that ibias draws from the bias block
let idd_ua = 1e6*(-i(Vddb) + 5e-6)
echo "idd_ua = $&idd_ua"

* input capacitance added to node y
ac lin 1 100k 100k
let cin_pf = 1e12*abs(imag(i(Vin)))/(2*pi*100e3)
echo "cin_pf = $&cin_pf"

* Vds against the saturation voltage, at least 4 UT, over the input range
save v(out) v(vddb) v(x_buf.d1) v(x_buf.out1) v(x_buf.tail) v(x_buf.gate) v(x_buf.pbias)
save @m.x_buf.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.x_buf.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x_buf.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.x_buf.xmsf.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x_buf.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.x_buf.xm4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x_buf.xmf.msky130_fd_pr__nfet_01v8[vdsat] @m.x_buf.xmpb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x_buf.xm6.msky130_fd_pr__nfet_01v8[vdsat] @m.x_buf.xm7.msky130_fd_pr__pfet_01v8[vdsat]
dc Vin $vlo $vhi 0.005

let xm1 = v(x_buf.d1) - v(x_buf.tail) - abs(@m.x_buf.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let xm2 = v(x_buf.out1) - v(x_buf.tail) - abs(@m.x_buf.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let xmt = v(x_buf.tail) - abs(@m.x_buf.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let xm3 = v(vddb) - v(x_buf.d1) - abs(@m.x_buf.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let xm4 = v(vddb) - v(x_buf.out1) - abs(@m.x_buf.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let xmf = v(vddb) - v(x_buf.gate) - abs(@m.x_buf.xmf.msky130_fd_pr__nfet_01v8[vdsat])
let xmsf = v(x_buf.gate) - abs(@m.x_buf.xmsf.msky130_fd_pr__nfet_01v8[vdsat])
let xmpb = v(x_buf.pbias) - abs(@m.x_buf.xmpb.msky130_fd_pr__nfet_01v8[vdsat])
let xm6 = v(out) - abs(@m.x_buf.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let xm7 = v(vddb) - v(out) - abs(@m.x_buf.xm7.msky130_fd_pr__pfet_01v8[vdsat])

* The same sweep with the 4 UT floor, which governs in weak inversion.
let xm1_ut = v(x_buf.d1) - v(x_buf.tail) - $ut4
let xm2_ut = v(x_buf.out1) - v(x_buf.tail) - $ut4
let xmt_ut = v(x_buf.tail) - $ut4
let xm3_ut = v(vddb) - v(x_buf.d1) - $ut4
let xm4_ut = v(vddb) - v(x_buf.out1) - $ut4
let xmf_ut = v(vddb) - v(x_buf.gate) - $ut4
let xmsf_ut = v(x_buf.gate) - $ut4
let xmpb_ut = v(x_buf.pbias) - $ut4
let xm6_ut = v(out) - $ut4
let xm7_ut = v(vddb) - v(out) - $ut4

foreach dev xm1 xm2 xmt xm3 xm4 xmf xmsf xmpb xm6 xm7
  let margin_mv = 1000*min(vecmin({$dev}), vecmin({$dev}_ut))
  echo "margin_mv $dev = $&margin_mv"
end
let input_stage_mv = 1000*min(min(min(vecmin(xm1), vecmin(xm1_ut)), min(vecmin(xm2), vecmin(xm2_ut))), min(min(vecmin(xmt), vecmin(xmt_ut)), min(vecmin(xmsf), vecmin(xmsf_ut))))
let input_stage_mv = min(input_stage_mv, 1000*min(min(min(vecmin(xm3), vecmin(xm3_ut)), min(vecmin(xm4), vecmin(xm4_ut))), min(vecmin(xmf), vecmin(xmf_ut))))
echo "input_stage_margin_mv = $&input_stage_mv"
.endc
.end
