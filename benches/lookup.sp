towline-cam lookup bench: word 15, replica and bit-15 column as transistors, cam_ctrl in the loop

.include $ROOT/benches/lookup_stimulus.sp
.include $ROOT/cells/cam_periphery.sp
.include $ROOT/benches/lookup_core.sp

* calibration and request logic, with the code set to R + 1 while boundary is high
.model cam_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cam_ctrl_boundary.vvp"] delay=1e-12
aboundary [boundary] [d_boundary] to_digital
alogic [d_boundary d_rflag d_write d_search d_rst_n d_clk] [d_cal_fail d_ready d_code3 d_code2 d_code1 d_code0 d_we d_req d_rst] cam_logic
.include $ROOT/benches/harness.sp

* supplies, core apart so its current can be read
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* macro
xcore vdd_core 0 rst req we
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ code0 code1 code2 code3
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 rflag
+ lookup_core

* every cell starts cleared, the program writes word 15 and the column
.ic v(xcore.xword15.xbit0_d)=0 v(xcore.xword15.xbit0_db)={vdd} v(xcore.xword15.xbit1_d)=0 v(xcore.xword15.xbit1_db)={vdd} v(xcore.xword15.xbit2_d)=0 v(xcore.xword15.xbit2_db)={vdd} v(xcore.xword15.xbit3_d)=0 v(xcore.xword15.xbit3_db)={vdd}
.ic v(xcore.xword15.xbit4_d)=0 v(xcore.xword15.xbit4_db)={vdd} v(xcore.xword15.xbit5_d)=0 v(xcore.xword15.xbit5_db)={vdd} v(xcore.xword15.xbit6_d)=0 v(xcore.xword15.xbit6_db)={vdd} v(xcore.xword15.xbit7_d)=0 v(xcore.xword15.xbit7_db)={vdd}
.ic v(xcore.xword15.xbit8_d)=0 v(xcore.xword15.xbit8_db)={vdd} v(xcore.xword15.xbit9_d)=0 v(xcore.xword15.xbit9_db)={vdd} v(xcore.xword15.xbit10_d)=0 v(xcore.xword15.xbit10_db)={vdd} v(xcore.xword15.xbit11_d)=0 v(xcore.xword15.xbit11_db)={vdd}
.ic v(xcore.xword15.xbit12_d)=0 v(xcore.xword15.xbit12_db)={vdd} v(xcore.xword15.xbit13_d)=0 v(xcore.xword15.xbit13_db)={vdd} v(xcore.xword15.xbit14_d)=0 v(xcore.xword15.xbit14_db)={vdd} v(xcore.xword15.xbit15_d)=0 v(xcore.xword15.xbit15_db)={vdd}
.ic v(xcore.xcolumn0.d)=0 v(xcore.xcolumn0.db)={vdd} v(xcore.xcolumn1.d)=0 v(xcore.xcolumn1.db)={vdd} v(xcore.xcolumn2.d)=0 v(xcore.xcolumn2.db)={vdd} v(xcore.xcolumn3.d)=0 v(xcore.xcolumn3.db)={vdd}
.ic v(xcore.xcolumn4.d)=0 v(xcore.xcolumn4.db)={vdd} v(xcore.xcolumn5.d)=0 v(xcore.xcolumn5.db)={vdd} v(xcore.xcolumn6.d)=0 v(xcore.xcolumn6.db)={vdd} v(xcore.xcolumn7.d)=0 v(xcore.xcolumn7.db)={vdd}
.ic v(xcore.xcolumn8.d)=0 v(xcore.xcolumn8.db)={vdd} v(xcore.xcolumn9.d)=0 v(xcore.xcolumn9.db)={vdd} v(xcore.xcolumn10.d)=0 v(xcore.xcolumn10.db)={vdd} v(xcore.xcolumn11.d)=0 v(xcore.xcolumn11.db)={vdd}
.ic v(xcore.xcolumn12.d)=0 v(xcore.xcolumn12.db)={vdd} v(xcore.xcolumn13.d)=0 v(xcore.xcolumn13.db)={vdd} v(xcore.xcolumn14.d)=0 v(xcore.xcolumn14.db)={vdd}

* KLU halves the run time of the stock ngspice build on a netlist of this size
.option klu
.csparam tstop={stop_time}
.control
set num_threads=1
save v(clk) v(req) v(rst) v(we) v(ready) v(cal_fail) v(code0) v(code1)
save v(boundary) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
save v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14)
save v(code2) v(code3) v(match15) v(rflag) v(xcore.ml15) v(xcore.rml) v(xcore.xperiphery.stb) v(xcore.xperiphery.dis)
save v(xcore.xperiphery.nsl_en) v(xcore.pre_b) v(xcore.xword15.en) v(xcore.xperiphery.xdelay.slow1) v(xcore.xperiphery.xdelay.slow2) v(xcore.xperiphery.xdelay.slow3) v(xcore.xperiphery.xdelay.slow4) v(xcore.xperiphery.xdelay.slow5)
save v(xcore.xperiphery.xdelay.slow6) v(xcore.xperiphery.xdelay.slow7) v(xcore.xperiphery.xdelay.slow8) v(xcore.xperiphery.xdelay.slow9) v(xcore.xperiphery.xdelay.slow10) v(xcore.xperiphery.xdelay.slow11) v(xcore.xperiphery.xdelay.slow12) v(xcore.xperiphery.xdelay.slow13)
save v(xcore.xperiphery.xdelay.slow14) v(xcore.xperiphery.xdelay.slow15) v(xcore.xperiphery.xdelay.tap1) v(xcore.xperiphery.xdelay.tap2) v(xcore.xperiphery.xdelay.tap3) v(xcore.xperiphery.xdelay.tap4) v(xcore.xperiphery.xdelay.tap5) v(xcore.xperiphery.xdelay.tap6)
save v(xcore.xperiphery.xdelay.tap7) v(xcore.xperiphery.xdelay.tap8) v(xcore.xperiphery.xdelay.tap9) v(xcore.xperiphery.xdelay.tap10) v(xcore.xperiphery.xdelay.tap11) v(xcore.xperiphery.xdelay.tap12) v(xcore.xperiphery.xdelay.tap13) v(xcore.xperiphery.xdelay.tap14)
save v(xcore.xperiphery.xdelay.tap15) v(xcore.xword15.xbit0_d) v(xcore.xword15.xbit1_d) v(xcore.xword15.xbit2_d) v(xcore.xword15.xbit3_d) v(xcore.xword15.xbit4_d) v(xcore.xword15.xbit5_d) v(xcore.xword15.xbit6_d)
save v(xcore.xword15.xbit7_d) v(xcore.xword15.xbit8_d) v(xcore.xword15.xbit9_d) v(xcore.xword15.xbit10_d) v(xcore.xword15.xbit11_d) v(xcore.xword15.xbit12_d) v(xcore.xword15.xbit13_d) v(xcore.xword15.xbit14_d)
save v(xcore.xword15.xbit15_d) v(xcore.xcolumn0.d) v(xcore.xcolumn1.d) v(xcore.xcolumn2.d) v(xcore.xcolumn3.d) v(xcore.xcolumn4.d) v(xcore.xcolumn5.d) v(xcore.xcolumn6.d)
save v(xcore.xcolumn7.d) v(xcore.xcolumn8.d) v(xcore.xcolumn9.d) v(xcore.xcolumn10.d) v(xcore.xcolumn11.d) v(xcore.xcolumn12.d) v(xcore.xcolumn13.d) v(xcore.xcolumn14.d)
tran 100p $&tstop uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lookup.dat v(clk) v(req) v(rst) v(we) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(match15) v(rflag) v(boundary) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(xcore.ml15) v(xcore.rml) v(xcore.xperiphery.stb) v(xcore.xperiphery.dis) v(xcore.xperiphery.nsl_en) v(xcore.pre_b) v(xcore.xword15.en) v(xcore.xperiphery.xdelay.slow1) v(xcore.xperiphery.xdelay.slow2) v(xcore.xperiphery.xdelay.slow3) v(xcore.xperiphery.xdelay.slow4) v(xcore.xperiphery.xdelay.slow5) v(xcore.xperiphery.xdelay.slow6) v(xcore.xperiphery.xdelay.slow7) v(xcore.xperiphery.xdelay.slow8) v(xcore.xperiphery.xdelay.slow9) v(xcore.xperiphery.xdelay.slow10) v(xcore.xperiphery.xdelay.slow11) v(xcore.xperiphery.xdelay.slow12) v(xcore.xperiphery.xdelay.slow13) v(xcore.xperiphery.xdelay.slow14) v(xcore.xperiphery.xdelay.slow15) v(xcore.xperiphery.xdelay.tap1) v(xcore.xperiphery.xdelay.tap2) v(xcore.xperiphery.xdelay.tap3) v(xcore.xperiphery.xdelay.tap4) v(xcore.xperiphery.xdelay.tap5) v(xcore.xperiphery.xdelay.tap6) v(xcore.xperiphery.xdelay.tap7) v(xcore.xperiphery.xdelay.tap8) v(xcore.xperiphery.xdelay.tap9) v(xcore.xperiphery.xdelay.tap10) v(xcore.xperiphery.xdelay.tap11) v(xcore.xperiphery.xdelay.tap12) v(xcore.xperiphery.xdelay.tap13) v(xcore.xperiphery.xdelay.tap14) v(xcore.xperiphery.xdelay.tap15) v(xcore.xword15.xbit0_d) v(xcore.xword15.xbit1_d) v(xcore.xword15.xbit2_d) v(xcore.xword15.xbit3_d) v(xcore.xword15.xbit4_d) v(xcore.xword15.xbit5_d) v(xcore.xword15.xbit6_d) v(xcore.xword15.xbit7_d) v(xcore.xword15.xbit8_d) v(xcore.xword15.xbit9_d) v(xcore.xword15.xbit10_d) v(xcore.xword15.xbit11_d) v(xcore.xword15.xbit12_d) v(xcore.xword15.xbit13_d) v(xcore.xword15.xbit14_d) v(xcore.xword15.xbit15_d) v(xcore.xcolumn0.d) v(xcore.xcolumn1.d) v(xcore.xcolumn2.d) v(xcore.xcolumn3.d) v(xcore.xcolumn4.d) v(xcore.xcolumn5.d) v(xcore.xcolumn6.d) v(xcore.xcolumn7.d) v(xcore.xcolumn8.d) v(xcore.xcolumn9.d) v(xcore.xcolumn10.d) v(xcore.xcolumn11.d) v(xcore.xcolumn12.d) v(xcore.xcolumn13.d) v(xcore.xcolumn14.d)
.endc
.end
