* buffer_noise: output noise of the buffer alone at unity gain into 5 pF
.option num_threads=1

Vdd vdd 0 {vdd}
Iref iref 0 5u
Vpd pd 0 0
x_bias iref vbt exp0 exp1 exp2 ibuf pd vdd 0 bias
Vexp0 exp0 0 {vdd}
Vexp1 exp1 0 0
Vexp2 exp2 0 {vdd}

* OTA bias outputs loaded as in the filter

* ideal source at 0.68 vdd on the input
Vin in 0 dc {0.68*vdd} ac 1
x_buf in out out ibuf pd vdd 0 buffer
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
