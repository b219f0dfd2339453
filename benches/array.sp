towline-cam full-array bench: twelve words preset, four written, hits and random searches

.include $ROOT/benches/array_stimulus.sp
.include $ROOT/cells/cam_periphery.sp
.include $ROOT/cells/cam_core.sp
.include $ROOT/benches/cam_ctrl_cells.sp
.include $ROOT/benches/user_side.sp

* calibration and request logic, the routed block as kit cells
* Its outputs drive the core directly, as in the macro, and its own rail is measured with the core's.
xbuf_clk clk 0 0 vdd_clock vdd_clock logic_clk sky130_fd_sc_hd__clkbuf_4
xbuf_rst_n rst_n 0 0 vdd vdd logic_rst_n sky130_fd_sc_hd__buf_2
xbuf_search search 0 0 vdd vdd logic_search sky130_fd_sc_hd__buf_2
xbuf_write write 0 0 vdd vdd logic_write sky130_fd_sc_hd__buf_2
xlogic logic_clk logic_rst_n logic_search logic_write rflag rst req we code0 code1 code2 code3 ready cal_fail vdd_logic 0 cam_ctrl
cready ready 0 10f
ccal_fail cal_fail 0 10f

* supplies, the user-side buffers apart, the user's clock buffer, the logic and each block group of the core
vdd vdd 0 {vdd}
vrail_clock vdd_clock 0 {vdd}
vrail_logic vdd_logic 0 {vdd}
vrail_array vdd_array 0 {vdd}
vrail_esl vdd_esl 0 {vdd}
vrail_nsl vdd_nsl 0 {vdd}
vrail_write vdd_write 0 {vdd}
vrail_ctrl vdd_ctrl 0 {vdd}
vrail_timing vdd_timing 0 {vdd}
vrail_flag vdd_flag 0 {vdd}

* macro
xcore vdd_array vdd_esl vdd_nsl vdd_write vdd_ctrl vdd_timing vdd_flag 0 rst req we
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ code0 code1 code2 code3
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 rflag
+ cam_core

* twelve words preset, the four to be written start cleared
.ic v(xcore.xword0.xbit0_d)=0 v(xcore.xword0.xbit0_db)={vdd} v(xcore.xword0.xbit1_d)=0 v(xcore.xword0.xbit1_db)={vdd} v(xcore.xword0.xbit2_d)=0 v(xcore.xword0.xbit2_db)={vdd} v(xcore.xword0.xbit3_d)=0 v(xcore.xword0.xbit3_db)={vdd}
.ic v(xcore.xword0.xbit4_d)=0 v(xcore.xword0.xbit4_db)={vdd} v(xcore.xword0.xbit5_d)=0 v(xcore.xword0.xbit5_db)={vdd} v(xcore.xword0.xbit6_d)=0 v(xcore.xword0.xbit6_db)={vdd} v(xcore.xword0.xbit7_d)=0 v(xcore.xword0.xbit7_db)={vdd}
.ic v(xcore.xword0.xbit8_d)=0 v(xcore.xword0.xbit8_db)={vdd} v(xcore.xword0.xbit9_d)=0 v(xcore.xword0.xbit9_db)={vdd} v(xcore.xword0.xbit10_d)=0 v(xcore.xword0.xbit10_db)={vdd} v(xcore.xword0.xbit11_d)={vdd} v(xcore.xword0.xbit11_db)=0
.ic v(xcore.xword0.xbit12_d)={vdd} v(xcore.xword0.xbit12_db)=0 v(xcore.xword0.xbit13_d)=0 v(xcore.xword0.xbit13_db)={vdd} v(xcore.xword0.xbit14_d)=0 v(xcore.xword0.xbit14_db)={vdd} v(xcore.xword0.xbit15_d)=0 v(xcore.xword0.xbit15_db)={vdd}
.ic v(xcore.xword1.xbit0_d)=0 v(xcore.xword1.xbit0_db)={vdd} v(xcore.xword1.xbit1_d)=0 v(xcore.xword1.xbit1_db)={vdd} v(xcore.xword1.xbit2_d)={vdd} v(xcore.xword1.xbit2_db)=0 v(xcore.xword1.xbit3_d)={vdd} v(xcore.xword1.xbit3_db)=0
.ic v(xcore.xword1.xbit4_d)={vdd} v(xcore.xword1.xbit4_db)=0 v(xcore.xword1.xbit5_d)={vdd} v(xcore.xword1.xbit5_db)=0 v(xcore.xword1.xbit6_d)=0 v(xcore.xword1.xbit6_db)={vdd} v(xcore.xword1.xbit7_d)=0 v(xcore.xword1.xbit7_db)={vdd}
.ic v(xcore.xword1.xbit8_d)=0 v(xcore.xword1.xbit8_db)={vdd} v(xcore.xword1.xbit9_d)=0 v(xcore.xword1.xbit9_db)={vdd} v(xcore.xword1.xbit10_d)={vdd} v(xcore.xword1.xbit10_db)=0 v(xcore.xword1.xbit11_d)=0 v(xcore.xword1.xbit11_db)={vdd}
.ic v(xcore.xword1.xbit12_d)=0 v(xcore.xword1.xbit12_db)={vdd} v(xcore.xword1.xbit13_d)={vdd} v(xcore.xword1.xbit13_db)=0 v(xcore.xword1.xbit14_d)=0 v(xcore.xword1.xbit14_db)={vdd} v(xcore.xword1.xbit15_d)=0 v(xcore.xword1.xbit15_db)={vdd}
.ic v(xcore.xword2.xbit0_d)=0 v(xcore.xword2.xbit0_db)={vdd} v(xcore.xword2.xbit1_d)=0 v(xcore.xword2.xbit1_db)={vdd} v(xcore.xword2.xbit2_d)={vdd} v(xcore.xword2.xbit2_db)=0 v(xcore.xword2.xbit3_d)={vdd} v(xcore.xword2.xbit3_db)=0
.ic v(xcore.xword2.xbit4_d)=0 v(xcore.xword2.xbit4_db)={vdd} v(xcore.xword2.xbit5_d)={vdd} v(xcore.xword2.xbit5_db)=0 v(xcore.xword2.xbit6_d)=0 v(xcore.xword2.xbit6_db)={vdd} v(xcore.xword2.xbit7_d)={vdd} v(xcore.xword2.xbit7_db)=0
.ic v(xcore.xword2.xbit8_d)=0 v(xcore.xword2.xbit8_db)={vdd} v(xcore.xword2.xbit9_d)=0 v(xcore.xword2.xbit9_db)={vdd} v(xcore.xword2.xbit10_d)={vdd} v(xcore.xword2.xbit10_db)=0 v(xcore.xword2.xbit11_d)=0 v(xcore.xword2.xbit11_db)={vdd}
.ic v(xcore.xword2.xbit12_d)=0 v(xcore.xword2.xbit12_db)={vdd} v(xcore.xword2.xbit13_d)={vdd} v(xcore.xword2.xbit13_db)=0 v(xcore.xword2.xbit14_d)={vdd} v(xcore.xword2.xbit14_db)=0 v(xcore.xword2.xbit15_d)={vdd} v(xcore.xword2.xbit15_db)=0
.ic v(xcore.xword3.xbit0_d)={vdd} v(xcore.xword3.xbit0_db)=0 v(xcore.xword3.xbit1_d)={vdd} v(xcore.xword3.xbit1_db)=0 v(xcore.xword3.xbit2_d)=0 v(xcore.xword3.xbit2_db)={vdd} v(xcore.xword3.xbit3_d)=0 v(xcore.xword3.xbit3_db)={vdd}
.ic v(xcore.xword3.xbit4_d)=0 v(xcore.xword3.xbit4_db)={vdd} v(xcore.xword3.xbit5_d)=0 v(xcore.xword3.xbit5_db)={vdd} v(xcore.xword3.xbit6_d)=0 v(xcore.xword3.xbit6_db)={vdd} v(xcore.xword3.xbit7_d)=0 v(xcore.xword3.xbit7_db)={vdd}
.ic v(xcore.xword3.xbit8_d)=0 v(xcore.xword3.xbit8_db)={vdd} v(xcore.xword3.xbit9_d)={vdd} v(xcore.xword3.xbit9_db)=0 v(xcore.xword3.xbit10_d)=0 v(xcore.xword3.xbit10_db)={vdd} v(xcore.xword3.xbit11_d)=0 v(xcore.xword3.xbit11_db)={vdd}
.ic v(xcore.xword3.xbit12_d)=0 v(xcore.xword3.xbit12_db)={vdd} v(xcore.xword3.xbit13_d)={vdd} v(xcore.xword3.xbit13_db)=0 v(xcore.xword3.xbit14_d)=0 v(xcore.xword3.xbit14_db)={vdd} v(xcore.xword3.xbit15_d)=0 v(xcore.xword3.xbit15_db)={vdd}
.ic v(xcore.xword4.xbit0_d)=0 v(xcore.xword4.xbit0_db)={vdd} v(xcore.xword4.xbit1_d)={vdd} v(xcore.xword4.xbit1_db)=0 v(xcore.xword4.xbit2_d)=0 v(xcore.xword4.xbit2_db)={vdd} v(xcore.xword4.xbit3_d)={vdd} v(xcore.xword4.xbit3_db)=0
.ic v(xcore.xword4.xbit4_d)=0 v(xcore.xword4.xbit4_db)={vdd} v(xcore.xword4.xbit5_d)=0 v(xcore.xword4.xbit5_db)={vdd} v(xcore.xword4.xbit6_d)={vdd} v(xcore.xword4.xbit6_db)=0 v(xcore.xword4.xbit7_d)={vdd} v(xcore.xword4.xbit7_db)=0
.ic v(xcore.xword4.xbit8_d)={vdd} v(xcore.xword4.xbit8_db)=0 v(xcore.xword4.xbit9_d)={vdd} v(xcore.xword4.xbit9_db)=0 v(xcore.xword4.xbit10_d)={vdd} v(xcore.xword4.xbit10_db)=0 v(xcore.xword4.xbit11_d)=0 v(xcore.xword4.xbit11_db)={vdd}
.ic v(xcore.xword4.xbit12_d)={vdd} v(xcore.xword4.xbit12_db)=0 v(xcore.xword4.xbit13_d)={vdd} v(xcore.xword4.xbit13_db)=0 v(xcore.xword4.xbit14_d)={vdd} v(xcore.xword4.xbit14_db)=0 v(xcore.xword4.xbit15_d)=0 v(xcore.xword4.xbit15_db)={vdd}
.ic v(xcore.xword5.xbit0_d)={vdd} v(xcore.xword5.xbit0_db)=0 v(xcore.xword5.xbit1_d)=0 v(xcore.xword5.xbit1_db)={vdd} v(xcore.xword5.xbit2_d)={vdd} v(xcore.xword5.xbit2_db)=0 v(xcore.xword5.xbit3_d)=0 v(xcore.xword5.xbit3_db)={vdd}
.ic v(xcore.xword5.xbit4_d)={vdd} v(xcore.xword5.xbit4_db)=0 v(xcore.xword5.xbit5_d)={vdd} v(xcore.xword5.xbit5_db)=0 v(xcore.xword5.xbit6_d)={vdd} v(xcore.xword5.xbit6_db)=0 v(xcore.xword5.xbit7_d)={vdd} v(xcore.xword5.xbit7_db)=0
.ic v(xcore.xword5.xbit8_d)=0 v(xcore.xword5.xbit8_db)={vdd} v(xcore.xword5.xbit9_d)=0 v(xcore.xword5.xbit9_db)={vdd} v(xcore.xword5.xbit10_d)=0 v(xcore.xword5.xbit10_db)={vdd} v(xcore.xword5.xbit11_d)={vdd} v(xcore.xword5.xbit11_db)=0
.ic v(xcore.xword5.xbit12_d)={vdd} v(xcore.xword5.xbit12_db)=0 v(xcore.xword5.xbit13_d)={vdd} v(xcore.xword5.xbit13_db)=0 v(xcore.xword5.xbit14_d)={vdd} v(xcore.xword5.xbit14_db)=0 v(xcore.xword5.xbit15_d)=0 v(xcore.xword5.xbit15_db)={vdd}
.ic v(xcore.xword6.xbit0_d)={vdd} v(xcore.xword6.xbit0_db)=0 v(xcore.xword6.xbit1_d)=0 v(xcore.xword6.xbit1_db)={vdd} v(xcore.xword6.xbit2_d)=0 v(xcore.xword6.xbit2_db)={vdd} v(xcore.xword6.xbit3_d)={vdd} v(xcore.xword6.xbit3_db)=0
.ic v(xcore.xword6.xbit4_d)=0 v(xcore.xword6.xbit4_db)={vdd} v(xcore.xword6.xbit5_d)={vdd} v(xcore.xword6.xbit5_db)=0 v(xcore.xword6.xbit6_d)={vdd} v(xcore.xword6.xbit6_db)=0 v(xcore.xword6.xbit7_d)=0 v(xcore.xword6.xbit7_db)={vdd}
.ic v(xcore.xword6.xbit8_d)={vdd} v(xcore.xword6.xbit8_db)=0 v(xcore.xword6.xbit9_d)={vdd} v(xcore.xword6.xbit9_db)=0 v(xcore.xword6.xbit10_d)=0 v(xcore.xword6.xbit10_db)={vdd} v(xcore.xword6.xbit11_d)=0 v(xcore.xword6.xbit11_db)={vdd}
.ic v(xcore.xword6.xbit12_d)=0 v(xcore.xword6.xbit12_db)={vdd} v(xcore.xword6.xbit13_d)=0 v(xcore.xword6.xbit13_db)={vdd} v(xcore.xword6.xbit14_d)={vdd} v(xcore.xword6.xbit14_db)=0 v(xcore.xword6.xbit15_d)=0 v(xcore.xword6.xbit15_db)={vdd}
.ic v(xcore.xword7.xbit0_d)=0 v(xcore.xword7.xbit0_db)={vdd} v(xcore.xword7.xbit1_d)={vdd} v(xcore.xword7.xbit1_db)=0 v(xcore.xword7.xbit2_d)=0 v(xcore.xword7.xbit2_db)={vdd} v(xcore.xword7.xbit3_d)={vdd} v(xcore.xword7.xbit3_db)=0
.ic v(xcore.xword7.xbit4_d)={vdd} v(xcore.xword7.xbit4_db)=0 v(xcore.xword7.xbit5_d)=0 v(xcore.xword7.xbit5_db)={vdd} v(xcore.xword7.xbit6_d)={vdd} v(xcore.xword7.xbit6_db)=0 v(xcore.xword7.xbit7_d)={vdd} v(xcore.xword7.xbit7_db)=0
.ic v(xcore.xword7.xbit8_d)={vdd} v(xcore.xword7.xbit8_db)=0 v(xcore.xword7.xbit9_d)={vdd} v(xcore.xword7.xbit9_db)=0 v(xcore.xword7.xbit10_d)=0 v(xcore.xword7.xbit10_db)={vdd} v(xcore.xword7.xbit11_d)={vdd} v(xcore.xword7.xbit11_db)=0
.ic v(xcore.xword7.xbit12_d)={vdd} v(xcore.xword7.xbit12_db)=0 v(xcore.xword7.xbit13_d)=0 v(xcore.xword7.xbit13_db)={vdd} v(xcore.xword7.xbit14_d)=0 v(xcore.xword7.xbit14_db)={vdd} v(xcore.xword7.xbit15_d)=0 v(xcore.xword7.xbit15_db)={vdd}
.ic v(xcore.xword8.xbit0_d)=0 v(xcore.xword8.xbit0_db)={vdd} v(xcore.xword8.xbit1_d)={vdd} v(xcore.xword8.xbit1_db)=0 v(xcore.xword8.xbit2_d)={vdd} v(xcore.xword8.xbit2_db)=0 v(xcore.xword8.xbit3_d)={vdd} v(xcore.xword8.xbit3_db)=0
.ic v(xcore.xword8.xbit4_d)={vdd} v(xcore.xword8.xbit4_db)=0 v(xcore.xword8.xbit5_d)=0 v(xcore.xword8.xbit5_db)={vdd} v(xcore.xword8.xbit6_d)=0 v(xcore.xword8.xbit6_db)={vdd} v(xcore.xword8.xbit7_d)={vdd} v(xcore.xword8.xbit7_db)=0
.ic v(xcore.xword8.xbit8_d)={vdd} v(xcore.xword8.xbit8_db)=0 v(xcore.xword8.xbit9_d)={vdd} v(xcore.xword8.xbit9_db)=0 v(xcore.xword8.xbit10_d)=0 v(xcore.xword8.xbit10_db)={vdd} v(xcore.xword8.xbit11_d)=0 v(xcore.xword8.xbit11_db)={vdd}
.ic v(xcore.xword8.xbit12_d)=0 v(xcore.xword8.xbit12_db)={vdd} v(xcore.xword8.xbit13_d)={vdd} v(xcore.xword8.xbit13_db)=0 v(xcore.xword8.xbit14_d)={vdd} v(xcore.xword8.xbit14_db)=0 v(xcore.xword8.xbit15_d)=0 v(xcore.xword8.xbit15_db)={vdd}
.ic v(xcore.xword9.xbit0_d)=0 v(xcore.xword9.xbit0_db)={vdd} v(xcore.xword9.xbit1_d)={vdd} v(xcore.xword9.xbit1_db)=0 v(xcore.xword9.xbit2_d)={vdd} v(xcore.xword9.xbit2_db)=0 v(xcore.xword9.xbit3_d)={vdd} v(xcore.xword9.xbit3_db)=0
.ic v(xcore.xword9.xbit4_d)={vdd} v(xcore.xword9.xbit4_db)=0 v(xcore.xword9.xbit5_d)=0 v(xcore.xword9.xbit5_db)={vdd} v(xcore.xword9.xbit6_d)=0 v(xcore.xword9.xbit6_db)={vdd} v(xcore.xword9.xbit7_d)={vdd} v(xcore.xword9.xbit7_db)=0
.ic v(xcore.xword9.xbit8_d)={vdd} v(xcore.xword9.xbit8_db)=0 v(xcore.xword9.xbit9_d)={vdd} v(xcore.xword9.xbit9_db)=0 v(xcore.xword9.xbit10_d)={vdd} v(xcore.xword9.xbit10_db)=0 v(xcore.xword9.xbit11_d)=0 v(xcore.xword9.xbit11_db)={vdd}
.ic v(xcore.xword9.xbit12_d)=0 v(xcore.xword9.xbit12_db)={vdd} v(xcore.xword9.xbit13_d)=0 v(xcore.xword9.xbit13_db)={vdd} v(xcore.xword9.xbit14_d)=0 v(xcore.xword9.xbit14_db)={vdd} v(xcore.xword9.xbit15_d)={vdd} v(xcore.xword9.xbit15_db)=0
.ic v(xcore.xword10.xbit0_d)=0 v(xcore.xword10.xbit0_db)={vdd} v(xcore.xword10.xbit1_d)={vdd} v(xcore.xword10.xbit1_db)=0 v(xcore.xword10.xbit2_d)=0 v(xcore.xword10.xbit2_db)={vdd} v(xcore.xword10.xbit3_d)=0 v(xcore.xword10.xbit3_db)={vdd}
.ic v(xcore.xword10.xbit4_d)={vdd} v(xcore.xword10.xbit4_db)=0 v(xcore.xword10.xbit5_d)=0 v(xcore.xword10.xbit5_db)={vdd} v(xcore.xword10.xbit6_d)={vdd} v(xcore.xword10.xbit6_db)=0 v(xcore.xword10.xbit7_d)=0 v(xcore.xword10.xbit7_db)={vdd}
.ic v(xcore.xword10.xbit8_d)={vdd} v(xcore.xword10.xbit8_db)=0 v(xcore.xword10.xbit9_d)={vdd} v(xcore.xword10.xbit9_db)=0 v(xcore.xword10.xbit10_d)={vdd} v(xcore.xword10.xbit10_db)=0 v(xcore.xword10.xbit11_d)={vdd} v(xcore.xword10.xbit11_db)=0
.ic v(xcore.xword10.xbit12_d)=0 v(xcore.xword10.xbit12_db)={vdd} v(xcore.xword10.xbit13_d)={vdd} v(xcore.xword10.xbit13_db)=0 v(xcore.xword10.xbit14_d)={vdd} v(xcore.xword10.xbit14_db)=0 v(xcore.xword10.xbit15_d)=0 v(xcore.xword10.xbit15_db)={vdd}
.ic v(xcore.xword11.xbit0_d)={vdd} v(xcore.xword11.xbit0_db)=0 v(xcore.xword11.xbit1_d)=0 v(xcore.xword11.xbit1_db)={vdd} v(xcore.xword11.xbit2_d)={vdd} v(xcore.xword11.xbit2_db)=0 v(xcore.xword11.xbit3_d)=0 v(xcore.xword11.xbit3_db)={vdd}
.ic v(xcore.xword11.xbit4_d)=0 v(xcore.xword11.xbit4_db)={vdd} v(xcore.xword11.xbit5_d)={vdd} v(xcore.xword11.xbit5_db)=0 v(xcore.xword11.xbit6_d)={vdd} v(xcore.xword11.xbit6_db)=0 v(xcore.xword11.xbit7_d)={vdd} v(xcore.xword11.xbit7_db)=0
.ic v(xcore.xword11.xbit8_d)=0 v(xcore.xword11.xbit8_db)={vdd} v(xcore.xword11.xbit9_d)={vdd} v(xcore.xword11.xbit9_db)=0 v(xcore.xword11.xbit10_d)={vdd} v(xcore.xword11.xbit10_db)=0 v(xcore.xword11.xbit11_d)=0 v(xcore.xword11.xbit11_db)={vdd}
.ic v(xcore.xword11.xbit12_d)={vdd} v(xcore.xword11.xbit12_db)=0 v(xcore.xword11.xbit13_d)={vdd} v(xcore.xword11.xbit13_db)=0 v(xcore.xword11.xbit14_d)=0 v(xcore.xword11.xbit14_db)={vdd} v(xcore.xword11.xbit15_d)=0 v(xcore.xword11.xbit15_db)={vdd}
.ic v(xcore.xword12.xbit0_d)=0 v(xcore.xword12.xbit0_db)={vdd} v(xcore.xword12.xbit1_d)=0 v(xcore.xword12.xbit1_db)={vdd} v(xcore.xword12.xbit2_d)=0 v(xcore.xword12.xbit2_db)={vdd} v(xcore.xword12.xbit3_d)=0 v(xcore.xword12.xbit3_db)={vdd}
.ic v(xcore.xword12.xbit4_d)=0 v(xcore.xword12.xbit4_db)={vdd} v(xcore.xword12.xbit5_d)=0 v(xcore.xword12.xbit5_db)={vdd} v(xcore.xword12.xbit6_d)=0 v(xcore.xword12.xbit6_db)={vdd} v(xcore.xword12.xbit7_d)=0 v(xcore.xword12.xbit7_db)={vdd}
.ic v(xcore.xword12.xbit8_d)=0 v(xcore.xword12.xbit8_db)={vdd} v(xcore.xword12.xbit9_d)=0 v(xcore.xword12.xbit9_db)={vdd} v(xcore.xword12.xbit10_d)=0 v(xcore.xword12.xbit10_db)={vdd} v(xcore.xword12.xbit11_d)=0 v(xcore.xword12.xbit11_db)={vdd}
.ic v(xcore.xword12.xbit12_d)=0 v(xcore.xword12.xbit12_db)={vdd} v(xcore.xword12.xbit13_d)=0 v(xcore.xword12.xbit13_db)={vdd} v(xcore.xword12.xbit14_d)=0 v(xcore.xword12.xbit14_db)={vdd} v(xcore.xword12.xbit15_d)=0 v(xcore.xword12.xbit15_db)={vdd}
.ic v(xcore.xword13.xbit0_d)=0 v(xcore.xword13.xbit0_db)={vdd} v(xcore.xword13.xbit1_d)=0 v(xcore.xword13.xbit1_db)={vdd} v(xcore.xword13.xbit2_d)=0 v(xcore.xword13.xbit2_db)={vdd} v(xcore.xword13.xbit3_d)=0 v(xcore.xword13.xbit3_db)={vdd}
.ic v(xcore.xword13.xbit4_d)=0 v(xcore.xword13.xbit4_db)={vdd} v(xcore.xword13.xbit5_d)=0 v(xcore.xword13.xbit5_db)={vdd} v(xcore.xword13.xbit6_d)=0 v(xcore.xword13.xbit6_db)={vdd} v(xcore.xword13.xbit7_d)=0 v(xcore.xword13.xbit7_db)={vdd}
.ic v(xcore.xword13.xbit8_d)=0 v(xcore.xword13.xbit8_db)={vdd} v(xcore.xword13.xbit9_d)=0 v(xcore.xword13.xbit9_db)={vdd} v(xcore.xword13.xbit10_d)=0 v(xcore.xword13.xbit10_db)={vdd} v(xcore.xword13.xbit11_d)=0 v(xcore.xword13.xbit11_db)={vdd}
.ic v(xcore.xword13.xbit12_d)=0 v(xcore.xword13.xbit12_db)={vdd} v(xcore.xword13.xbit13_d)=0 v(xcore.xword13.xbit13_db)={vdd} v(xcore.xword13.xbit14_d)=0 v(xcore.xword13.xbit14_db)={vdd} v(xcore.xword13.xbit15_d)=0 v(xcore.xword13.xbit15_db)={vdd}
.ic v(xcore.xword14.xbit0_d)=0 v(xcore.xword14.xbit0_db)={vdd} v(xcore.xword14.xbit1_d)=0 v(xcore.xword14.xbit1_db)={vdd} v(xcore.xword14.xbit2_d)=0 v(xcore.xword14.xbit2_db)={vdd} v(xcore.xword14.xbit3_d)=0 v(xcore.xword14.xbit3_db)={vdd}
.ic v(xcore.xword14.xbit4_d)=0 v(xcore.xword14.xbit4_db)={vdd} v(xcore.xword14.xbit5_d)=0 v(xcore.xword14.xbit5_db)={vdd} v(xcore.xword14.xbit6_d)=0 v(xcore.xword14.xbit6_db)={vdd} v(xcore.xword14.xbit7_d)=0 v(xcore.xword14.xbit7_db)={vdd}
.ic v(xcore.xword14.xbit8_d)=0 v(xcore.xword14.xbit8_db)={vdd} v(xcore.xword14.xbit9_d)=0 v(xcore.xword14.xbit9_db)={vdd} v(xcore.xword14.xbit10_d)=0 v(xcore.xword14.xbit10_db)={vdd} v(xcore.xword14.xbit11_d)=0 v(xcore.xword14.xbit11_db)={vdd}
.ic v(xcore.xword14.xbit12_d)=0 v(xcore.xword14.xbit12_db)={vdd} v(xcore.xword14.xbit13_d)=0 v(xcore.xword14.xbit13_db)={vdd} v(xcore.xword14.xbit14_d)=0 v(xcore.xword14.xbit14_db)={vdd} v(xcore.xword14.xbit15_d)=0 v(xcore.xword14.xbit15_db)={vdd}
.ic v(xcore.xword15.xbit0_d)=0 v(xcore.xword15.xbit0_db)={vdd} v(xcore.xword15.xbit1_d)=0 v(xcore.xword15.xbit1_db)={vdd} v(xcore.xword15.xbit2_d)=0 v(xcore.xword15.xbit2_db)={vdd} v(xcore.xword15.xbit3_d)=0 v(xcore.xword15.xbit3_db)={vdd}
.ic v(xcore.xword15.xbit4_d)=0 v(xcore.xword15.xbit4_db)={vdd} v(xcore.xword15.xbit5_d)=0 v(xcore.xword15.xbit5_db)={vdd} v(xcore.xword15.xbit6_d)=0 v(xcore.xword15.xbit6_db)={vdd} v(xcore.xword15.xbit7_d)=0 v(xcore.xword15.xbit7_db)={vdd}
.ic v(xcore.xword15.xbit8_d)=0 v(xcore.xword15.xbit8_db)={vdd} v(xcore.xword15.xbit9_d)=0 v(xcore.xword15.xbit9_db)={vdd} v(xcore.xword15.xbit10_d)=0 v(xcore.xword15.xbit10_db)={vdd} v(xcore.xword15.xbit11_d)=0 v(xcore.xword15.xbit11_db)={vdd}
.ic v(xcore.xword15.xbit12_d)=0 v(xcore.xword15.xbit12_db)={vdd} v(xcore.xword15.xbit13_d)=0 v(xcore.xword15.xbit13_db)={vdd} v(xcore.xword15.xbit14_d)=0 v(xcore.xword15.xbit14_db)={vdd} v(xcore.xword15.xbit15_d)=0 v(xcore.xword15.xbit15_db)={vdd}

* KLU halves the run time of the stock ngspice build on a netlist of this size
* ngspice lowers trtol to 1 in a deck with an XSPICE device. This deck has none, and at the default
* of 7 the delay line's slow ramps took long steps and the strobe came 0.27 ns late.
.option klu trtol=1
.csparam tstop={stop_time}
.control
set num_threads=1
save v(clk) v(req) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3)
save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
save v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
save v(rflag) v(xcore.xperiphery.stb)
save vrail_clock#branch vrail_logic#branch vrail_array#branch vrail_esl#branch vrail_nsl#branch vrail_write#branch vrail_ctrl#branch vrail_timing#branch vrail_flag#branch
save v(xcore.xword0.xbit0_d) v(xcore.xword0.xbit1_d) v(xcore.xword0.xbit2_d) v(xcore.xword0.xbit3_d) v(xcore.xword0.xbit4_d) v(xcore.xword0.xbit5_d) v(xcore.xword0.xbit6_d) v(xcore.xword0.xbit7_d)
save v(xcore.xword0.xbit8_d) v(xcore.xword0.xbit9_d) v(xcore.xword0.xbit10_d) v(xcore.xword0.xbit11_d) v(xcore.xword0.xbit12_d) v(xcore.xword0.xbit13_d) v(xcore.xword0.xbit14_d) v(xcore.xword0.xbit15_d)
save v(xcore.xword1.xbit0_d) v(xcore.xword1.xbit1_d) v(xcore.xword1.xbit2_d) v(xcore.xword1.xbit3_d) v(xcore.xword1.xbit4_d) v(xcore.xword1.xbit5_d) v(xcore.xword1.xbit6_d) v(xcore.xword1.xbit7_d)
save v(xcore.xword1.xbit8_d) v(xcore.xword1.xbit9_d) v(xcore.xword1.xbit10_d) v(xcore.xword1.xbit11_d) v(xcore.xword1.xbit12_d) v(xcore.xword1.xbit13_d) v(xcore.xword1.xbit14_d) v(xcore.xword1.xbit15_d)
save v(xcore.xword2.xbit0_d) v(xcore.xword2.xbit1_d) v(xcore.xword2.xbit2_d) v(xcore.xword2.xbit3_d) v(xcore.xword2.xbit4_d) v(xcore.xword2.xbit5_d) v(xcore.xword2.xbit6_d) v(xcore.xword2.xbit7_d)
save v(xcore.xword2.xbit8_d) v(xcore.xword2.xbit9_d) v(xcore.xword2.xbit10_d) v(xcore.xword2.xbit11_d) v(xcore.xword2.xbit12_d) v(xcore.xword2.xbit13_d) v(xcore.xword2.xbit14_d) v(xcore.xword2.xbit15_d)
save v(xcore.xword3.xbit0_d) v(xcore.xword3.xbit1_d) v(xcore.xword3.xbit2_d) v(xcore.xword3.xbit3_d) v(xcore.xword3.xbit4_d) v(xcore.xword3.xbit5_d) v(xcore.xword3.xbit6_d) v(xcore.xword3.xbit7_d)
save v(xcore.xword3.xbit8_d) v(xcore.xword3.xbit9_d) v(xcore.xword3.xbit10_d) v(xcore.xword3.xbit11_d) v(xcore.xword3.xbit12_d) v(xcore.xword3.xbit13_d) v(xcore.xword3.xbit14_d) v(xcore.xword3.xbit15_d)
save v(xcore.xword4.xbit0_d) v(xcore.xword4.xbit1_d) v(xcore.xword4.xbit2_d) v(xcore.xword4.xbit3_d) v(xcore.xword4.xbit4_d) v(xcore.xword4.xbit5_d) v(xcore.xword4.xbit6_d) v(xcore.xword4.xbit7_d)
save v(xcore.xword4.xbit8_d) v(xcore.xword4.xbit9_d) v(xcore.xword4.xbit10_d) v(xcore.xword4.xbit11_d) v(xcore.xword4.xbit12_d) v(xcore.xword4.xbit13_d) v(xcore.xword4.xbit14_d) v(xcore.xword4.xbit15_d)
save v(xcore.xword5.xbit0_d) v(xcore.xword5.xbit1_d) v(xcore.xword5.xbit2_d) v(xcore.xword5.xbit3_d) v(xcore.xword5.xbit4_d) v(xcore.xword5.xbit5_d) v(xcore.xword5.xbit6_d) v(xcore.xword5.xbit7_d)
save v(xcore.xword5.xbit8_d) v(xcore.xword5.xbit9_d) v(xcore.xword5.xbit10_d) v(xcore.xword5.xbit11_d) v(xcore.xword5.xbit12_d) v(xcore.xword5.xbit13_d) v(xcore.xword5.xbit14_d) v(xcore.xword5.xbit15_d)
save v(xcore.xword6.xbit0_d) v(xcore.xword6.xbit1_d) v(xcore.xword6.xbit2_d) v(xcore.xword6.xbit3_d) v(xcore.xword6.xbit4_d) v(xcore.xword6.xbit5_d) v(xcore.xword6.xbit6_d) v(xcore.xword6.xbit7_d)
save v(xcore.xword6.xbit8_d) v(xcore.xword6.xbit9_d) v(xcore.xword6.xbit10_d) v(xcore.xword6.xbit11_d) v(xcore.xword6.xbit12_d) v(xcore.xword6.xbit13_d) v(xcore.xword6.xbit14_d) v(xcore.xword6.xbit15_d)
save v(xcore.xword7.xbit0_d) v(xcore.xword7.xbit1_d) v(xcore.xword7.xbit2_d) v(xcore.xword7.xbit3_d) v(xcore.xword7.xbit4_d) v(xcore.xword7.xbit5_d) v(xcore.xword7.xbit6_d) v(xcore.xword7.xbit7_d)
save v(xcore.xword7.xbit8_d) v(xcore.xword7.xbit9_d) v(xcore.xword7.xbit10_d) v(xcore.xword7.xbit11_d) v(xcore.xword7.xbit12_d) v(xcore.xword7.xbit13_d) v(xcore.xword7.xbit14_d) v(xcore.xword7.xbit15_d)
save v(xcore.xword8.xbit0_d) v(xcore.xword8.xbit1_d) v(xcore.xword8.xbit2_d) v(xcore.xword8.xbit3_d) v(xcore.xword8.xbit4_d) v(xcore.xword8.xbit5_d) v(xcore.xword8.xbit6_d) v(xcore.xword8.xbit7_d)
save v(xcore.xword8.xbit8_d) v(xcore.xword8.xbit9_d) v(xcore.xword8.xbit10_d) v(xcore.xword8.xbit11_d) v(xcore.xword8.xbit12_d) v(xcore.xword8.xbit13_d) v(xcore.xword8.xbit14_d) v(xcore.xword8.xbit15_d)
save v(xcore.xword9.xbit0_d) v(xcore.xword9.xbit1_d) v(xcore.xword9.xbit2_d) v(xcore.xword9.xbit3_d) v(xcore.xword9.xbit4_d) v(xcore.xword9.xbit5_d) v(xcore.xword9.xbit6_d) v(xcore.xword9.xbit7_d)
save v(xcore.xword9.xbit8_d) v(xcore.xword9.xbit9_d) v(xcore.xword9.xbit10_d) v(xcore.xword9.xbit11_d) v(xcore.xword9.xbit12_d) v(xcore.xword9.xbit13_d) v(xcore.xword9.xbit14_d) v(xcore.xword9.xbit15_d)
save v(xcore.xword10.xbit0_d) v(xcore.xword10.xbit1_d) v(xcore.xword10.xbit2_d) v(xcore.xword10.xbit3_d) v(xcore.xword10.xbit4_d) v(xcore.xword10.xbit5_d) v(xcore.xword10.xbit6_d) v(xcore.xword10.xbit7_d)
save v(xcore.xword10.xbit8_d) v(xcore.xword10.xbit9_d) v(xcore.xword10.xbit10_d) v(xcore.xword10.xbit11_d) v(xcore.xword10.xbit12_d) v(xcore.xword10.xbit13_d) v(xcore.xword10.xbit14_d) v(xcore.xword10.xbit15_d)
save v(xcore.xword11.xbit0_d) v(xcore.xword11.xbit1_d) v(xcore.xword11.xbit2_d) v(xcore.xword11.xbit3_d) v(xcore.xword11.xbit4_d) v(xcore.xword11.xbit5_d) v(xcore.xword11.xbit6_d) v(xcore.xword11.xbit7_d)
save v(xcore.xword11.xbit8_d) v(xcore.xword11.xbit9_d) v(xcore.xword11.xbit10_d) v(xcore.xword11.xbit11_d) v(xcore.xword11.xbit12_d) v(xcore.xword11.xbit13_d) v(xcore.xword11.xbit14_d) v(xcore.xword11.xbit15_d)
save v(xcore.xword12.xbit0_d) v(xcore.xword12.xbit1_d) v(xcore.xword12.xbit2_d) v(xcore.xword12.xbit3_d) v(xcore.xword12.xbit4_d) v(xcore.xword12.xbit5_d) v(xcore.xword12.xbit6_d) v(xcore.xword12.xbit7_d)
save v(xcore.xword12.xbit8_d) v(xcore.xword12.xbit9_d) v(xcore.xword12.xbit10_d) v(xcore.xword12.xbit11_d) v(xcore.xword12.xbit12_d) v(xcore.xword12.xbit13_d) v(xcore.xword12.xbit14_d) v(xcore.xword12.xbit15_d)
save v(xcore.xword13.xbit0_d) v(xcore.xword13.xbit1_d) v(xcore.xword13.xbit2_d) v(xcore.xword13.xbit3_d) v(xcore.xword13.xbit4_d) v(xcore.xword13.xbit5_d) v(xcore.xword13.xbit6_d) v(xcore.xword13.xbit7_d)
save v(xcore.xword13.xbit8_d) v(xcore.xword13.xbit9_d) v(xcore.xword13.xbit10_d) v(xcore.xword13.xbit11_d) v(xcore.xword13.xbit12_d) v(xcore.xword13.xbit13_d) v(xcore.xword13.xbit14_d) v(xcore.xword13.xbit15_d)
save v(xcore.xword14.xbit0_d) v(xcore.xword14.xbit1_d) v(xcore.xword14.xbit2_d) v(xcore.xword14.xbit3_d) v(xcore.xword14.xbit4_d) v(xcore.xword14.xbit5_d) v(xcore.xword14.xbit6_d) v(xcore.xword14.xbit7_d)
save v(xcore.xword14.xbit8_d) v(xcore.xword14.xbit9_d) v(xcore.xword14.xbit10_d) v(xcore.xword14.xbit11_d) v(xcore.xword14.xbit12_d) v(xcore.xword14.xbit13_d) v(xcore.xword14.xbit14_d) v(xcore.xword14.xbit15_d)
save v(xcore.xword15.xbit0_d) v(xcore.xword15.xbit1_d) v(xcore.xword15.xbit2_d) v(xcore.xword15.xbit3_d) v(xcore.xword15.xbit4_d) v(xcore.xword15.xbit5_d) v(xcore.xword15.xbit6_d) v(xcore.xword15.xbit7_d)
save v(xcore.xword15.xbit8_d) v(xcore.xword15.xbit9_d) v(xcore.xword15.xbit10_d) v(xcore.xword15.xbit11_d) v(xcore.xword15.xbit12_d) v(xcore.xword15.xbit13_d) v(xcore.xword15.xbit14_d) v(xcore.xword15.xbit15_d)
tran 100p $&tstop uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata array.dat v(clk) v(req) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(rflag) v(xcore.xperiphery.stb) vrail_clock#branch vrail_logic#branch vrail_array#branch vrail_esl#branch vrail_nsl#branch vrail_write#branch vrail_ctrl#branch vrail_timing#branch vrail_flag#branch v(xcore.xword0.xbit0_d) v(xcore.xword0.xbit1_d) v(xcore.xword0.xbit2_d) v(xcore.xword0.xbit3_d) v(xcore.xword0.xbit4_d) v(xcore.xword0.xbit5_d) v(xcore.xword0.xbit6_d) v(xcore.xword0.xbit7_d) v(xcore.xword0.xbit8_d) v(xcore.xword0.xbit9_d) v(xcore.xword0.xbit10_d) v(xcore.xword0.xbit11_d) v(xcore.xword0.xbit12_d) v(xcore.xword0.xbit13_d) v(xcore.xword0.xbit14_d) v(xcore.xword0.xbit15_d) v(xcore.xword1.xbit0_d) v(xcore.xword1.xbit1_d) v(xcore.xword1.xbit2_d) v(xcore.xword1.xbit3_d) v(xcore.xword1.xbit4_d) v(xcore.xword1.xbit5_d) v(xcore.xword1.xbit6_d) v(xcore.xword1.xbit7_d) v(xcore.xword1.xbit8_d) v(xcore.xword1.xbit9_d) v(xcore.xword1.xbit10_d) v(xcore.xword1.xbit11_d) v(xcore.xword1.xbit12_d) v(xcore.xword1.xbit13_d) v(xcore.xword1.xbit14_d) v(xcore.xword1.xbit15_d) v(xcore.xword2.xbit0_d) v(xcore.xword2.xbit1_d) v(xcore.xword2.xbit2_d) v(xcore.xword2.xbit3_d) v(xcore.xword2.xbit4_d) v(xcore.xword2.xbit5_d) v(xcore.xword2.xbit6_d) v(xcore.xword2.xbit7_d) v(xcore.xword2.xbit8_d) v(xcore.xword2.xbit9_d) v(xcore.xword2.xbit10_d) v(xcore.xword2.xbit11_d) v(xcore.xword2.xbit12_d) v(xcore.xword2.xbit13_d) v(xcore.xword2.xbit14_d) v(xcore.xword2.xbit15_d) v(xcore.xword3.xbit0_d) v(xcore.xword3.xbit1_d) v(xcore.xword3.xbit2_d) v(xcore.xword3.xbit3_d) v(xcore.xword3.xbit4_d) v(xcore.xword3.xbit5_d) v(xcore.xword3.xbit6_d) v(xcore.xword3.xbit7_d) v(xcore.xword3.xbit8_d) v(xcore.xword3.xbit9_d) v(xcore.xword3.xbit10_d) v(xcore.xword3.xbit11_d) v(xcore.xword3.xbit12_d) v(xcore.xword3.xbit13_d) v(xcore.xword3.xbit14_d) v(xcore.xword3.xbit15_d) v(xcore.xword4.xbit0_d) v(xcore.xword4.xbit1_d) v(xcore.xword4.xbit2_d) v(xcore.xword4.xbit3_d) v(xcore.xword4.xbit4_d) v(xcore.xword4.xbit5_d) v(xcore.xword4.xbit6_d) v(xcore.xword4.xbit7_d) v(xcore.xword4.xbit8_d) v(xcore.xword4.xbit9_d) v(xcore.xword4.xbit10_d) v(xcore.xword4.xbit11_d) v(xcore.xword4.xbit12_d) v(xcore.xword4.xbit13_d) v(xcore.xword4.xbit14_d) v(xcore.xword4.xbit15_d) v(xcore.xword5.xbit0_d) v(xcore.xword5.xbit1_d) v(xcore.xword5.xbit2_d) v(xcore.xword5.xbit3_d) v(xcore.xword5.xbit4_d) v(xcore.xword5.xbit5_d) v(xcore.xword5.xbit6_d) v(xcore.xword5.xbit7_d) v(xcore.xword5.xbit8_d) v(xcore.xword5.xbit9_d) v(xcore.xword5.xbit10_d) v(xcore.xword5.xbit11_d) v(xcore.xword5.xbit12_d) v(xcore.xword5.xbit13_d) v(xcore.xword5.xbit14_d) v(xcore.xword5.xbit15_d) v(xcore.xword6.xbit0_d) v(xcore.xword6.xbit1_d) v(xcore.xword6.xbit2_d) v(xcore.xword6.xbit3_d) v(xcore.xword6.xbit4_d) v(xcore.xword6.xbit5_d) v(xcore.xword6.xbit6_d) v(xcore.xword6.xbit7_d) v(xcore.xword6.xbit8_d) v(xcore.xword6.xbit9_d) v(xcore.xword6.xbit10_d) v(xcore.xword6.xbit11_d) v(xcore.xword6.xbit12_d) v(xcore.xword6.xbit13_d) v(xcore.xword6.xbit14_d) v(xcore.xword6.xbit15_d) v(xcore.xword7.xbit0_d) v(xcore.xword7.xbit1_d) v(xcore.xword7.xbit2_d) v(xcore.xword7.xbit3_d) v(xcore.xword7.xbit4_d) v(xcore.xword7.xbit5_d) v(xcore.xword7.xbit6_d) v(xcore.xword7.xbit7_d) v(xcore.xword7.xbit8_d) v(xcore.xword7.xbit9_d) v(xcore.xword7.xbit10_d) v(xcore.xword7.xbit11_d) v(xcore.xword7.xbit12_d) v(xcore.xword7.xbit13_d) v(xcore.xword7.xbit14_d) v(xcore.xword7.xbit15_d) v(xcore.xword8.xbit0_d) v(xcore.xword8.xbit1_d) v(xcore.xword8.xbit2_d) v(xcore.xword8.xbit3_d) v(xcore.xword8.xbit4_d) v(xcore.xword8.xbit5_d) v(xcore.xword8.xbit6_d) v(xcore.xword8.xbit7_d) v(xcore.xword8.xbit8_d) v(xcore.xword8.xbit9_d) v(xcore.xword8.xbit10_d) v(xcore.xword8.xbit11_d) v(xcore.xword8.xbit12_d) v(xcore.xword8.xbit13_d) v(xcore.xword8.xbit14_d) v(xcore.xword8.xbit15_d) v(xcore.xword9.xbit0_d) v(xcore.xword9.xbit1_d) v(xcore.xword9.xbit2_d) v(xcore.xword9.xbit3_d) v(xcore.xword9.xbit4_d) v(xcore.xword9.xbit5_d) v(xcore.xword9.xbit6_d) v(xcore.xword9.xbit7_d) v(xcore.xword9.xbit8_d) v(xcore.xword9.xbit9_d) v(xcore.xword9.xbit10_d) v(xcore.xword9.xbit11_d) v(xcore.xword9.xbit12_d) v(xcore.xword9.xbit13_d) v(xcore.xword9.xbit14_d) v(xcore.xword9.xbit15_d) v(xcore.xword10.xbit0_d) v(xcore.xword10.xbit1_d) v(xcore.xword10.xbit2_d) v(xcore.xword10.xbit3_d) v(xcore.xword10.xbit4_d) v(xcore.xword10.xbit5_d) v(xcore.xword10.xbit6_d) v(xcore.xword10.xbit7_d) v(xcore.xword10.xbit8_d) v(xcore.xword10.xbit9_d) v(xcore.xword10.xbit10_d) v(xcore.xword10.xbit11_d) v(xcore.xword10.xbit12_d) v(xcore.xword10.xbit13_d) v(xcore.xword10.xbit14_d) v(xcore.xword10.xbit15_d) v(xcore.xword11.xbit0_d) v(xcore.xword11.xbit1_d) v(xcore.xword11.xbit2_d) v(xcore.xword11.xbit3_d) v(xcore.xword11.xbit4_d) v(xcore.xword11.xbit5_d) v(xcore.xword11.xbit6_d) v(xcore.xword11.xbit7_d) v(xcore.xword11.xbit8_d) v(xcore.xword11.xbit9_d) v(xcore.xword11.xbit10_d) v(xcore.xword11.xbit11_d) v(xcore.xword11.xbit12_d) v(xcore.xword11.xbit13_d) v(xcore.xword11.xbit14_d) v(xcore.xword11.xbit15_d) v(xcore.xword12.xbit0_d) v(xcore.xword12.xbit1_d) v(xcore.xword12.xbit2_d) v(xcore.xword12.xbit3_d) v(xcore.xword12.xbit4_d) v(xcore.xword12.xbit5_d) v(xcore.xword12.xbit6_d) v(xcore.xword12.xbit7_d) v(xcore.xword12.xbit8_d) v(xcore.xword12.xbit9_d) v(xcore.xword12.xbit10_d) v(xcore.xword12.xbit11_d) v(xcore.xword12.xbit12_d) v(xcore.xword12.xbit13_d) v(xcore.xword12.xbit14_d) v(xcore.xword12.xbit15_d) v(xcore.xword13.xbit0_d) v(xcore.xword13.xbit1_d) v(xcore.xword13.xbit2_d) v(xcore.xword13.xbit3_d) v(xcore.xword13.xbit4_d) v(xcore.xword13.xbit5_d) v(xcore.xword13.xbit6_d) v(xcore.xword13.xbit7_d) v(xcore.xword13.xbit8_d) v(xcore.xword13.xbit9_d) v(xcore.xword13.xbit10_d) v(xcore.xword13.xbit11_d) v(xcore.xword13.xbit12_d) v(xcore.xword13.xbit13_d) v(xcore.xword13.xbit14_d) v(xcore.xword13.xbit15_d) v(xcore.xword14.xbit0_d) v(xcore.xword14.xbit1_d) v(xcore.xword14.xbit2_d) v(xcore.xword14.xbit3_d) v(xcore.xword14.xbit4_d) v(xcore.xword14.xbit5_d) v(xcore.xword14.xbit6_d) v(xcore.xword14.xbit7_d) v(xcore.xword14.xbit8_d) v(xcore.xword14.xbit9_d) v(xcore.xword14.xbit10_d) v(xcore.xword14.xbit11_d) v(xcore.xword14.xbit12_d) v(xcore.xword14.xbit13_d) v(xcore.xword14.xbit14_d) v(xcore.xword14.xbit15_d) v(xcore.xword15.xbit0_d) v(xcore.xword15.xbit1_d) v(xcore.xword15.xbit2_d) v(xcore.xword15.xbit3_d) v(xcore.xword15.xbit4_d) v(xcore.xword15.xbit5_d) v(xcore.xword15.xbit6_d) v(xcore.xword15.xbit7_d) v(xcore.xword15.xbit8_d) v(xcore.xword15.xbit9_d) v(xcore.xword15.xbit10_d) v(xcore.xword15.xbit11_d) v(xcore.xword15.xbit12_d) v(xcore.xword15.xbit13_d) v(xcore.xword15.xbit14_d) v(xcore.xword15.xbit15_d)
.endc
.end
