towline-cam model bench, flag latch: word 15's bit-15 miss strobed at a set time

.include $ROOT/benches/array_loads.sp
.include model_flag_trial.sp

vdd vdd 0 {vdd}

* sequencing; the strobe driver takes its tap from a kit buffer at strobe_at
xctrl rst req done 0 dis pre_b nsl_en delay_start bias_en active we_hold vdd 0 ctrl
xstrobe tap stb done vdd 0 strobe_driver
xspine dis stb pre_b active nsl_en we_hold delay_start 0 0 spine_loads

* word 15 holds 0xb3a2 and the key differs in bit 15 only
* The search is the first after reset. Run straight after a hit, as the rows deck runs it, the
* bit-15 miss moved the latch boundary by less than 10 ps at ss, and each run would take twice as long.
xrow ml 0 pre_b active
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd 0 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ vdd 0 vdd slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd 0 word_row
xsl3 0 nsl_en sl3 slb3 vdd 0 sl_driver
xsl4 0 nsl_en sl4 slb4 vdd 0 sl_driver
xsl5 vdd nsl_en sl5 slb5 vdd 0 sl_driver
xsl6 0 nsl_en sl6 slb6 vdd 0 sl_driver
xsl7 vdd nsl_en sl7 slb7 vdd 0 sl_driver
xsl8 vdd nsl_en sl8 slb8 vdd 0 sl_driver
xsl9 vdd nsl_en sl9 slb9 vdd 0 sl_driver
xsl10 0 nsl_en sl10 slb10 vdd 0 sl_driver
xsl11 0 nsl_en sl11 slb11 vdd 0 sl_driver
xsl12 vdd nsl_en sl12 slb12 vdd 0 sl_driver
xsl13 vdd nsl_en sl13 slb13 vdd 0 sl_driver
xsl14 0 nsl_en sl14 slb14 vdd 0 sl_driver
xsl15 0 nsl_en sl15 slb15 vdd 0 sl_driver

* the other words: bit 15 drawn, the rest lumped
xcolumn0 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn1 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn2 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn3 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn4 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn5 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn6 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn7 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn8 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn9 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn10 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn11 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn12 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn13 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xcolumn14 0 vdd vdd sl15 slb15 0 vdd 0 nor_cell
xloads 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd 0 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ vdd 0 vdd slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ pre_b active vdd 0 word_loads

* latch under test, and the other sixteen on stb and dis
xflag ml dis stb match vdd 0 flag_latch
xnext match 0 0 vdd vdd match_out sky130_fd_sc_hd__buf_2
xflag0 0 dis stb match0 vdd 0 flag_latch
xflag1 0 dis stb match1 vdd 0 flag_latch
xflag2 0 dis stb match2 vdd 0 flag_latch
xflag3 0 dis stb match3 vdd 0 flag_latch
xflag4 0 dis stb match4 vdd 0 flag_latch
xflag5 0 dis stb match5 vdd 0 flag_latch
xflag6 0 dis stb match6 vdd 0 flag_latch
xflag7 0 dis stb match7 vdd 0 flag_latch
xflag8 0 dis stb match8 vdd 0 flag_latch
xflag9 0 dis stb match9 vdd 0 flag_latch
xflag10 0 dis stb match10 vdd 0 flag_latch
xflag11 0 dis stb match11 vdd 0 flag_latch
xflag12 0 dis stb match12 vdd 0 flag_latch
xflag13 0 dis stb match13 vdd 0 flag_latch
xflag14 0 dis stb match14 vdd 0 flag_latch
xflag15 0 dis stb match15 vdd 0 flag_latch

* inputs through kit buffers: reset, one request at 0.5 ns and the tap
xbuf_rst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_req req_src 0 0 vdd vdd req sky130_fd_sc_hd__buf_2
xbuf_tap tap_src 0 0 vdd vdd tap sky130_fd_sc_hd__buf_2
vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
vreq req_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
vtap tap_src 0 pwl(0 0 {strobe_at} 0 {strobe_at+0.1n} {vdd})

* row data and the column's bit 15
.ic v(xrow.xbit0_d)=0 v(xrow.xbit0_db)={vdd} v(xrow.xbit1_d)={vdd} v(xrow.xbit1_db)=0 v(xrow.xbit2_d)=0 v(xrow.xbit2_db)={vdd} v(xrow.xbit3_d)=0 v(xrow.xbit3_db)={vdd}
.ic v(xrow.xbit4_d)=0 v(xrow.xbit4_db)={vdd} v(xrow.xbit5_d)={vdd} v(xrow.xbit5_db)=0 v(xrow.xbit6_d)=0 v(xrow.xbit6_db)={vdd} v(xrow.xbit7_d)={vdd} v(xrow.xbit7_db)=0
.ic v(xrow.xbit8_d)={vdd} v(xrow.xbit8_db)=0 v(xrow.xbit9_d)={vdd} v(xrow.xbit9_db)=0 v(xrow.xbit10_d)=0 v(xrow.xbit10_db)={vdd} v(xrow.xbit11_d)=0 v(xrow.xbit11_db)={vdd}
.ic v(xrow.xbit12_d)={vdd} v(xrow.xbit12_db)=0 v(xrow.xbit13_d)={vdd} v(xrow.xbit13_db)=0 v(xrow.xbit14_d)=0 v(xrow.xbit14_db)={vdd} v(xrow.xbit15_d)={vdd} v(xrow.xbit15_db)=0
.ic v(xcolumn0.d)=0 v(xcolumn0.db)={vdd} v(xcolumn1.d)=0 v(xcolumn1.db)={vdd} v(xcolumn2.d)=0 v(xcolumn2.db)={vdd} v(xcolumn3.d)=0 v(xcolumn3.db)={vdd}
.ic v(xcolumn4.d)=0 v(xcolumn4.db)={vdd} v(xcolumn5.d)=0 v(xcolumn5.db)={vdd} v(xcolumn6.d)=0 v(xcolumn6.db)={vdd} v(xcolumn7.d)=0 v(xcolumn7.db)={vdd}
.ic v(xcolumn8.d)=0 v(xcolumn8.db)={vdd} v(xcolumn9.d)=0 v(xcolumn9.db)={vdd} v(xcolumn10.d)=0 v(xcolumn10.db)={vdd} v(xcolumn11.d)=0 v(xcolumn11.db)={vdd}
.ic v(xcolumn12.d)=0 v(xcolumn12.db)={vdd} v(xcolumn13.d)=0 v(xcolumn13.db)={vdd} v(xcolumn14.d)=0 v(xcolumn14.db)={vdd}

.csparam tstop={stop_at}
.option klu
.control
set num_threads=1
save v(nsl_en) v(ml) v(stb) v(match)
tran 15p $&tstop
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_flag.dat v(nsl_en) v(ml) v(stb) v(match)
.endc
.end
