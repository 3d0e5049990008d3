* buffer_noise: output noise of the buffer alone at unity gain into 5 pF
.option num_threads=1

Vdd vdd 0 {vdd}
Iref iref 0 5u
x_bias iref iota0 iota1 iota2 iota3 ibuf vdd 0 bias

* OTA bias outputs loaded as in the filter
xd0 iota0 iota0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 iota3 iota3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ideal source at 0.68 vdd on the input
Vin in 0 dc {0.68*vdd} ac 1
x_buf in out out ibuf vdd 0 buffer
Cload out 0 5p

.control
op
let vout_dc = v(out)
let offset_mv = 1000*(v(out) - v(in))
echo "vout_dc = $&vout_dc"
echo "offset_mv = $&offset_mv"

* 10 Hz to 10 kHz, with the share of each device
noise v(out) Vin dec 10 10 10k 1000
setplot noise2
let noise_10k_uv = 1e6*onoise_total
echo "noise_10k_uv = $&noise_10k_uv"
print all

* 10 Hz to 1 MHz
noise v(out) Vin dec 10 10 1meg 1000
setplot noise4
let noise_1m_uv = 1e6*onoise_total
echo "noise_1m_uv = $&noise_1m_uv"
.endc
.end
