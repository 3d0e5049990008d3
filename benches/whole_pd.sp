* whole_pd: 1 MHz setting, then power-down entered and left through the register port
.option num_threads=1
.include $ROOT/cells/biquad_core.spice
.include $ROOT/benches/nodeset.inc

* supply, and a reference current that its own enable turns off with pd
Vdd vdd 0 pwl(0 0 2u {vdd})
Biref iref 0 i = v(pd) > {vdd/2} ? 0 : 5u

* control port: clock edges with 1 ns edges through 1 kohm, 25 cycles of
* 10 MHz through reset and the setting write on the edge at 3.4 us ({range 1,
* fine 54}), then single edges at 20 us (pd set) and 50 us (pd cleared), with
* data and we set up 80 ns ahead of each; the clock stops between writes
.param tck = 100n
Vclk clk_mid 0 pulse(0 {vdd} 1u 1n 1n {tck/2-1n} {tck} 25)
Vclk_pd clk_src clk_mid pwl(0 0 20u 0 20.001u {vdd} 20.05u {vdd} 20.051u 0 50u 0 50.001u {vdd} 50.05u {vdd} 50.051u 0)
Vrst rst_src 0 pwl(0 0 2.5u 0 2.501u {vdd})
Vwe  we_src  0 pwl(0 0 3.32u 0 3.321u {vdd} 3.42u {vdd} 3.421u 0
+ 19.92u 0 19.921u {vdd} 20.02u {vdd} 20.021u 0 49.92u 0 49.921u {vdd} 50.02u {vdd} 50.021u 0)
Va1 a1_src 0 pwl(0 0 19.92u 0 19.921u {vdd})
Va0 a0_src 0 pwl(0 0 19.92u 0 19.921u {vdd})
Vw6 w6_src 0 pwl(0 0 3.32u 0 3.321u {vdd} 19.92u {vdd} 19.921u 0)
Vw5 w5_src 0 pwl(0 0 3.32u 0 3.321u {vdd} 19.92u {vdd} 19.921u 0)
Vw4 w4_src 0 pwl(0 0 3.32u 0 3.321u {vdd} 19.92u {vdd} 19.921u 0)
Vw2 w2_src 0 pwl(0 0 3.32u 0 3.321u {vdd} 19.92u {vdd} 19.921u 0)
Vw1 w1_src 0 pwl(0 0 3.32u 0 3.321u {vdd} 19.92u {vdd} 19.921u 0)
Vw0 w0_src 0 pwl(0 0 19.92u 0 19.921u {vdd} 49.92u {vdd} 49.921u 0)
Vlow w_low 0 0
Rclk clk_src clk 1k
Rrst rst_src rst_n 1k
Rwe we_src we 1k
Ra1 a1_src a1 1k
Ra0 a0_src a0 1k
Rw11 w_low w11 1k
Rw10 w_low w10 1k
Rw9 w_low w9 1k
Rw8 w_low w8 1k
Rw7 w_low w7 1k
Rw6 w6_src w6 1k
Rw5 w5_src w5 1k
Rw4 w4_src w4 1k
Rw3 w_low w3 1k
Rw2 w2_src w2 1k
Rw1 w1_src w1 1k
Rw0 w0_src w0 1k
Cclk clk 0 5f
Crst rst_n 0 5f
Cwe we 0 5f

.include $ROOT/benches/ctrl.inc

x_core vin vout vcm iref rng man0 man1 man2 man3 man4 man5 man6 man7 exp0 exp1 exp2 pd vdd 0 biquad_core
Rsrc vcm vin 10k
Cload vout 0 5p

.control
* a settled transient, 4 ms, where Newton, gmin and source stepping fail:
* the default 10 us leaves the integrators far from vcm
optran 1 1 1 1u 4m 0
set wr_singlescale
set wr_vecnames
tran 10n 80u 0 50n
meas tran idd_pd avg i(Vdd) from=40u to=49u
let pd_current_ua = -idd_pd*1e6
echo "pd_current_ua = $&pd_current_ua"
wrdata whole_pd.dat v(vout) v(vcm) v(pd) v(rng) v(man7) v(man6) v(man5) v(man4) v(man3) v(man2) v(man1) v(man0) v(exp2) v(exp1) v(exp0)
.endc
.end
