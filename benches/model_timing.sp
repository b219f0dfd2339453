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

* two requests at each code from 15 down to 0, every 8 ns from 2 ns, half a clock each
* Only the second search at a code is measured. The first one after a code change strobes up
* to 18 ps off the value of back-to-back searches at that code (ss), because nodes of the line
* that float between searches keep the state that the other code left.
vreq_in req_in 0 pwl(0 0
+ 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0 26n 0 26.1n {vdd} 30n {vdd} 30.1n 0
+ 34n 0 34.1n {vdd} 38n {vdd} 38.1n 0 42n 0 42.1n {vdd} 46n {vdd} 46.1n 0 50n 0 50.1n {vdd} 54n {vdd} 54.1n 0 58n 0 58.1n {vdd} 62n {vdd} 62.1n 0
+ 66n 0 66.1n {vdd} 70n {vdd} 70.1n 0 74n 0 74.1n {vdd} 78n {vdd} 78.1n 0 82n 0 82.1n {vdd} 86n {vdd} 86.1n 0 90n 0 90.1n {vdd} 94n {vdd} 94.1n 0
+ 98n 0 98.1n {vdd} 102n {vdd} 102.1n 0 106n 0 106.1n {vdd} 110n {vdd} 110.1n 0 114n 0 114.1n {vdd} 118n {vdd} 118.1n 0 122n 0 122.1n {vdd} 126n {vdd} 126.1n 0
+ 130n 0 130.1n {vdd} 134n {vdd} 134.1n 0 138n 0 138.1n {vdd} 142n {vdd} 142.1n 0 146n 0 146.1n {vdd} 150n {vdd} 150.1n 0 154n 0 154.1n {vdd} 158n {vdd} 158.1n 0
+ 162n 0 162.1n {vdd} 166n {vdd} 166.1n 0 170n 0 170.1n {vdd} 174n {vdd} 174.1n 0 178n 0 178.1n {vdd} 182n {vdd} 182.1n 0 186n 0 186.1n {vdd} 190n {vdd} 190.1n 0
+ 194n 0 194.1n {vdd} 198n {vdd} 198.1n 0 202n 0 202.1n {vdd} 206n {vdd} 206.1n 0 210n 0 210.1n {vdd} 214n {vdd} 214.1n 0 218n 0 218.1n {vdd} 222n {vdd} 222.1n 0
+ 226n 0 226.1n {vdd} 230n {vdd} 230.1n 0 234n 0 234.1n {vdd} 238n {vdd} 238.1n 0 242n 0 242.1n {vdd} 246n {vdd} 246.1n 0 250n 0 250.1n {vdd} 254n {vdd} 254.1n 0)

* the code changes 1.5 ns ahead of the first request at it, with the line idle
vcode_in0 code_in0 0 pwl(0 {vdd}
+ 16.5n {vdd} 16.6n 0 32.5n 0 32.6n {vdd} 48.5n {vdd} 48.6n 0 64.5n 0 64.6n {vdd}
+ 80.5n {vdd} 80.6n 0 96.5n 0 96.6n {vdd} 112.5n {vdd} 112.6n 0 128.5n 0 128.6n {vdd}
+ 144.5n {vdd} 144.6n 0 160.5n 0 160.6n {vdd} 176.5n {vdd} 176.6n 0 192.5n 0 192.6n {vdd}
+ 208.5n {vdd} 208.6n 0 224.5n 0 224.6n {vdd} 240.5n {vdd} 240.6n 0)
vcode_in1 code_in1 0 pwl(0 {vdd}
+ 32.5n {vdd} 32.6n 0 64.5n 0 64.6n {vdd} 96.5n {vdd} 96.6n 0 128.5n 0 128.6n {vdd}
+ 160.5n {vdd} 160.6n 0 192.5n 0 192.6n {vdd} 224.5n {vdd} 224.6n 0)
vcode_in2 code_in2 0 pwl(0 {vdd}
+ 64.5n {vdd} 64.6n 0 128.5n 0 128.6n {vdd} 192.5n {vdd} 192.6n 0)
vcode_in3 code_in3 0 pwl(0 {vdd}
+ 128.5n {vdd} 128.6n 0)

.option klu
.control
set num_threads=1
save v(req) v(nsl_en) v(stb) v(done) v(match16) v(code0) v(code1) v(code2) v(code3) i(vrail_timing)
tran 15p 258n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_timing.dat v(req) v(nsl_en) v(stb) v(done) v(match16) v(code0) v(code1) v(code2) v(code3) i(vrail_timing)
.endc
.end
