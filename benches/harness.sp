* bridges of the calibration and request logic, whose d_cosim instance alogic each deck places
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model to_digital_window adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
aclock [clk rst_n search write] [d_clk d_rst_n d_search d_write] to_digital
aflag [rflag] [d_rflag] to_digital_window
alevels [d_rst d_req d_we d_code0 d_code1 d_code2 d_code3 d_ready d_cal_fail] [logic_rst logic_req logic_we logic_code0 logic_code1 logic_code2 logic_code3 ready cal_fail] to_analog

* each logic output reaches the core through a kit buffer
xbuf_rst logic_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_req logic_req 0 0 vdd vdd req sky130_fd_sc_hd__buf_2
xbuf_we logic_we 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbuf_code0 logic_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 logic_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 logic_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 logic_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

.include user_side.sp
