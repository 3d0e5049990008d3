* biquad_ctrl under Icarus, its outputs to the core's control lines
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/biquad_ctrl.vvp"]
a_in [clk rst_n we a1 a0 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+ [d_clk d_rst d_we d_a1 d_a0 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] to_logic
a_ctrl [d_clk d_rst d_we d_a1 d_a0 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [d_rng d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_e2 d_e1 d_e0 d_sat d_pd] null ctrl
a_out [d_rng d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_e2 d_e1 d_e0 d_sat d_pd]
+ [rng_q man7_q man6_q man5_q man4_q man3_q man2_q man1_q man0_q exp2_q exp1_q exp0_q sat pd_q] to_analog

* control word to the core as a standard-cell output drives it
* The bridges are ideal, so each line gets a 2 kohm driver and 30 fF of wire.
.subckt logic_line q line
Rdrive q line 2k
Cwire line 0 30f
.ends logic_line
x_rng  rng_q  rng  logic_line
x_man7 man7_q man7 logic_line
x_man6 man6_q man6 logic_line
x_man5 man5_q man5 logic_line
x_man4 man4_q man4 logic_line
x_man3 man3_q man3 logic_line
x_man2 man2_q man2 logic_line
x_man1 man1_q man1 logic_line
x_man0 man0_q man0 logic_line
x_exp2 exp2_q exp2 logic_line
x_exp1 exp1_q exp1 logic_line
x_exp0 exp0_q exp0 logic_line
x_pd   pd_q   pd   logic_line
