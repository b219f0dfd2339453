towline-cam model bench, timing blocks: ctrl, delay bias, delay line and strobe driver at every code

.include $ROOT/benches/array_loads.sp

vdd vdd 0 {vdd}
vrail_ctrl vdd_ctrl 0 {vdd}
vrail_timing vdd_timing 0 {vdd}
vrail_nsl vdd_nsl 0 {vdd}
vrail_flag vdd_flag 0 {vdd}

* timing path as in cam_periphery
* pre_b and active carry only their spine here. Their rows' gates are in the rows deck, which
* gives ctrl's energy; neither line feeds back into the timing of nsl_en or the strobe.
xctrl rst req done 0 dis pre_b nsl_en delay_start bias_en active we_hold vdd_ctrl 0 ctrl
xbias bias_en rst bias vdd_timing 0 delay_bias
xdelay delay_start code0 code1 code2 code3 bias tap vdd_timing 0 delay_line
xstrobe tap stb done vdd_timing 0 strobe_driver
xspine dis stb pre_b active nsl_en we_hold delay_start bias 0 spine_loads

* nsl_en on the thirteen search-line drivers, key 0
xsl3 0 nsl_en sl3 slb3 vdd_nsl 0 sl_driver
xsl4 0 nsl_en sl4 slb4 vdd_nsl 0 sl_driver
xsl5 0 nsl_en sl5 slb5 vdd_nsl 0 sl_driver
xsl6 0 nsl_en sl6 slb6 vdd_nsl 0 sl_driver
xsl7 0 nsl_en sl7 slb7 vdd_nsl 0 sl_driver
xsl8 0 nsl_en sl8 slb8 vdd_nsl 0 sl_driver
xsl9 0 nsl_en sl9 slb9 vdd_nsl 0 sl_driver
xsl10 0 nsl_en sl10 slb10 vdd_nsl 0 sl_driver
xsl11 0 nsl_en sl11 slb11 vdd_nsl 0 sl_driver
xsl12 0 nsl_en sl12 slb12 vdd_nsl 0 sl_driver
xsl13 0 nsl_en sl13 slb13 vdd_nsl 0 sl_driver
xsl14 0 nsl_en sl14 slb14 vdd_nsl 0 sl_driver
xsl15 0 nsl_en sl15 slb15 vdd_nsl 0 sl_driver

* stb and dis on the seventeen flag latches
* The last latch reads a high match line, so it is set by each strobe and cleared by the next dis.
xflag0 0 dis stb match0 vdd_flag 0 flag_latch
xflag1 0 dis stb match1 vdd_flag 0 flag_latch
xflag2 0 dis stb match2 vdd_flag 0 flag_latch
xflag3 0 dis stb match3 vdd_flag 0 flag_latch
xflag4 0 dis stb match4 vdd_flag 0 flag_latch
xflag5 0 dis stb match5 vdd_flag 0 flag_latch
xflag6 0 dis stb match6 vdd_flag 0 flag_latch
xflag7 0 dis stb match7 vdd_flag 0 flag_latch
xflag8 0 dis stb match8 vdd_flag 0 flag_latch
xflag9 0 dis stb match9 vdd_flag 0 flag_latch
xflag10 0 dis stb match10 vdd_flag 0 flag_latch
xflag11 0 dis stb match11 vdd_flag 0 flag_latch
xflag12 0 dis stb match12 vdd_flag 0 flag_latch
xflag13 0 dis stb match13 vdd_flag 0 flag_latch
xflag14 0 dis stb match14 vdd_flag 0 flag_latch
xflag15 0 dis stb match15 vdd_flag 0 flag_latch
xflag16 ml_high dis stb match16 vdd_flag 0 flag_latch
xbuf_ml vdd 0 0 vdd vdd ml_high sky130_fd_sc_hd__buf_2
xnext_match match16 0 0 vdd vdd match_out sky130_fd_sc_hd__buf_2

* inputs through kit buffers
xbuf_rst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_req req_in 0 0 vdd vdd req sky130_fd_sc_hd__buf_2
xbuf_code0 code_in0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code_in1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code_in2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 code_in3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
vrst_in rst_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* requests and codes of this run, written by benches/model_bench.py: two requests at each
* code of the run from the highest down, every 8 ns from 2 ns, half a clock each
* Only the second search at a code is measured. The first one after a code change strobes up
* to 18 ps off the value of back-to-back searches at that code (ss), because nodes of the line
* that float between searches keep the state that the other code left.
.include timing_stimulus.sp

.option klu
.csparam tstop={timing_stop}
.control
set num_threads=1
save v(req) v(nsl_en) v(stb) v(done) v(match16) v(code0) v(code1) v(code2) v(code3) i(vrail_timing)
tran 15p $&tstop
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_timing.dat v(req) v(nsl_en) v(stb) v(done) v(match16) v(code0) v(code1) v(code2) v(code3) i(vrail_timing)
.endc
.end
