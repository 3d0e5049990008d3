* calibration idle: replica, string and comparator powered down, every switch open
Vcal_pd    cal_pd    0 {vdd}
Vcal_rng   cal_rng   0 0
Vcal_in_a  cal_in_a  0 0
Vcal_in_b  cal_in_b  0 0
Vcal_rst_a cal_rst_a 0 0
Vcal_rst_b cal_rst_b 0 0
Vcal_int_a cal_int_a 0 0
Vcal_int_b cal_int_b 0 0
Vcal_park  cal_park  0 0
Vcal_swap  cal_swap  0 0
Vcal_clk   cal_clk   0 0
