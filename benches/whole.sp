* whole: power-up, reset, 1 MHz setting written through biquad_ctrl, two tones through 10 kohm
.option num_threads=1
.include $ROOT/cells/biquad_core.spice
.include $ROOT/benches/nodeset.inc

* supply and reference
Vdd vdd 0 pwl(0 0 2u {vdd})
Iref iref 0 5u

* control port, 10 MHz clock with 1 ns edges through 1 kohm
* The clock runs through reset and stops on the write edge at 3.4 us, so the
* setting must already be at the outputs.
.param tck = 100n
Vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n {tck/2-1n} {tck} 25)
Vrst rst_src 0 pwl(0 0 2.5u 0 2.501u {vdd})
Vwe  we_src  0 pwl(0 0 3.32u 0 3.321u {vdd} 3.42u {vdd} 3.421u 0)
* setting word {range 1, fine 54} = 1110110, on wdata[6:0], the upper bits low
Vhigh w_high 0 0
Vw6 w6_src 0 pwl(0 0 3.32u 0 3.321u {vdd})
Vw5 w5_src 0 pwl(0 0 3.32u 0 3.321u {vdd})
Vw4 w4_src 0 pwl(0 0 3.32u 0 3.321u {vdd})
Vw3 w3_src 0 0
Vw2 w2_src 0 pwl(0 0 3.32u 0 3.321u {vdd})
Vw1 w1_src 0 pwl(0 0 3.32u 0 3.321u {vdd})
Vw0 w0_src 0 0
Va1 a1_src 0 0
Va0 a0_src 0 0
Rclk clk_src clk 1k
Rrst rst_src rst_n 1k
Rwe we_src we 1k
Rw6 w6_src w6 1k
Rw5 w5_src w5 1k
Rw4 w4_src w4 1k
Rw3 w3_src w3 1k
Rw2 w2_src w2 1k
Rw1 w1_src w1 1k
Rw0 w0_src w0 1k
Rw11 w_high w11 1k
Rw10 w_high w10 1k
Rw9 w_high w9 1k
Rw8 w_high w8 1k
Rw7 w_high w7 1k
Ra1 a1_src a1 1k
Ra0 a0_src a0 1k
Cclk clk 0 5f
Crst rst_n 0 5f
Cwe we 0 5f

.include $ROOT/benches/ctrl.inc

* filter, input referred to the vcm pin
x_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 pd vdd 0 biquad_core
Vtone1 t1 vcm sin(0 25m 200k 0 0 0)
Vtone2 src t1 sin(0 10m 5meg 0 0 0)
Rsrc src vin 10k
Cin vin 0 0.2p
Cload vout 0 5p

.control
* a settled transient, 4 ms, where Newton, gmin and source stepping fail:
* the default 10 us leaves the integrators far from vcm
optran 1 1 1 1u 4m 0
set wr_singlescale
set wr_vecnames
tran 1n 40u 18u 2n
wrdata whole.dat v(vin) v(vout) v(vcm) v(x_core.x) v(x_core.y) v(rng) v(man7) v(man0) v(exp2) v(sat)
.endc
.end
