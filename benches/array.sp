towline-cam full-array bench: twelve words preset, four written, hits and random searches

.include $ROOT/benches/array_stimulus.sp
.include $ROOT/cells/cam_periphery.sp
.include $ROOT/cells/cam_core.sp

.include $ROOT/benches/harness.sp

* supplies, the kit buffers apart and one for each block group of the core
vdd vdd 0 {vdd}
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
.ic v(xcore.xword0.xbit0.d)=0 v(xcore.xword0.xbit0.db)={vdd} v(xcore.xword0.xbit1.d)=0 v(xcore.xword0.xbit1.db)={vdd} v(xcore.xword0.xbit2.d)=0 v(xcore.xword0.xbit2.db)={vdd} v(xcore.xword0.xbit3.d)=0 v(xcore.xword0.xbit3.db)={vdd}
.ic v(xcore.xword0.xbit4.d)=0 v(xcore.xword0.xbit4.db)={vdd} v(xcore.xword0.xbit5.d)=0 v(xcore.xword0.xbit5.db)={vdd} v(xcore.xword0.xbit6.d)=0 v(xcore.xword0.xbit6.db)={vdd} v(xcore.xword0.xbit7.d)=0 v(xcore.xword0.xbit7.db)={vdd}
.ic v(xcore.xword0.xbit8.d)=0 v(xcore.xword0.xbit8.db)={vdd} v(xcore.xword0.xbit9.d)=0 v(xcore.xword0.xbit9.db)={vdd} v(xcore.xword0.xbit10.d)=0 v(xcore.xword0.xbit10.db)={vdd} v(xcore.xword0.xbit11.d)={vdd} v(xcore.xword0.xbit11.db)=0
.ic v(xcore.xword0.xbit12.d)={vdd} v(xcore.xword0.xbit12.db)=0 v(xcore.xword0.xbit13.d)=0 v(xcore.xword0.xbit13.db)={vdd} v(xcore.xword0.xbit14.d)=0 v(xcore.xword0.xbit14.db)={vdd} v(xcore.xword0.xbit15.d)=0 v(xcore.xword0.xbit15.db)={vdd}
.ic v(xcore.xword1.xbit0.d)=0 v(xcore.xword1.xbit0.db)={vdd} v(xcore.xword1.xbit1.d)=0 v(xcore.xword1.xbit1.db)={vdd} v(xcore.xword1.xbit2.d)={vdd} v(xcore.xword1.xbit2.db)=0 v(xcore.xword1.xbit3.d)={vdd} v(xcore.xword1.xbit3.db)=0
.ic v(xcore.xword1.xbit4.d)={vdd} v(xcore.xword1.xbit4.db)=0 v(xcore.xword1.xbit5.d)={vdd} v(xcore.xword1.xbit5.db)=0 v(xcore.xword1.xbit6.d)=0 v(xcore.xword1.xbit6.db)={vdd} v(xcore.xword1.xbit7.d)=0 v(xcore.xword1.xbit7.db)={vdd}
.ic v(xcore.xword1.xbit8.d)=0 v(xcore.xword1.xbit8.db)={vdd} v(xcore.xword1.xbit9.d)=0 v(xcore.xword1.xbit9.db)={vdd} v(xcore.xword1.xbit10.d)={vdd} v(xcore.xword1.xbit10.db)=0 v(xcore.xword1.xbit11.d)=0 v(xcore.xword1.xbit11.db)={vdd}
.ic v(xcore.xword1.xbit12.d)=0 v(xcore.xword1.xbit12.db)={vdd} v(xcore.xword1.xbit13.d)={vdd} v(xcore.xword1.xbit13.db)=0 v(xcore.xword1.xbit14.d)=0 v(xcore.xword1.xbit14.db)={vdd} v(xcore.xword1.xbit15.d)=0 v(xcore.xword1.xbit15.db)={vdd}
.ic v(xcore.xword2.xbit0.d)=0 v(xcore.xword2.xbit0.db)={vdd} v(xcore.xword2.xbit1.d)=0 v(xcore.xword2.xbit1.db)={vdd} v(xcore.xword2.xbit2.d)={vdd} v(xcore.xword2.xbit2.db)=0 v(xcore.xword2.xbit3.d)={vdd} v(xcore.xword2.xbit3.db)=0
.ic v(xcore.xword2.xbit4.d)=0 v(xcore.xword2.xbit4.db)={vdd} v(xcore.xword2.xbit5.d)={vdd} v(xcore.xword2.xbit5.db)=0 v(xcore.xword2.xbit6.d)=0 v(xcore.xword2.xbit6.db)={vdd} v(xcore.xword2.xbit7.d)={vdd} v(xcore.xword2.xbit7.db)=0
.ic v(xcore.xword2.xbit8.d)=0 v(xcore.xword2.xbit8.db)={vdd} v(xcore.xword2.xbit9.d)=0 v(xcore.xword2.xbit9.db)={vdd} v(xcore.xword2.xbit10.d)={vdd} v(xcore.xword2.xbit10.db)=0 v(xcore.xword2.xbit11.d)=0 v(xcore.xword2.xbit11.db)={vdd}
.ic v(xcore.xword2.xbit12.d)=0 v(xcore.xword2.xbit12.db)={vdd} v(xcore.xword2.xbit13.d)={vdd} v(xcore.xword2.xbit13.db)=0 v(xcore.xword2.xbit14.d)={vdd} v(xcore.xword2.xbit14.db)=0 v(xcore.xword2.xbit15.d)={vdd} v(xcore.xword2.xbit15.db)=0
.ic v(xcore.xword3.xbit0.d)={vdd} v(xcore.xword3.xbit0.db)=0 v(xcore.xword3.xbit1.d)={vdd} v(xcore.xword3.xbit1.db)=0 v(xcore.xword3.xbit2.d)=0 v(xcore.xword3.xbit2.db)={vdd} v(xcore.xword3.xbit3.d)=0 v(xcore.xword3.xbit3.db)={vdd}
.ic v(xcore.xword3.xbit4.d)=0 v(xcore.xword3.xbit4.db)={vdd} v(xcore.xword3.xbit5.d)=0 v(xcore.xword3.xbit5.db)={vdd} v(xcore.xword3.xbit6.d)=0 v(xcore.xword3.xbit6.db)={vdd} v(xcore.xword3.xbit7.d)=0 v(xcore.xword3.xbit7.db)={vdd}
.ic v(xcore.xword3.xbit8.d)=0 v(xcore.xword3.xbit8.db)={vdd} v(xcore.xword3.xbit9.d)={vdd} v(xcore.xword3.xbit9.db)=0 v(xcore.xword3.xbit10.d)=0 v(xcore.xword3.xbit10.db)={vdd} v(xcore.xword3.xbit11.d)=0 v(xcore.xword3.xbit11.db)={vdd}
.ic v(xcore.xword3.xbit12.d)=0 v(xcore.xword3.xbit12.db)={vdd} v(xcore.xword3.xbit13.d)={vdd} v(xcore.xword3.xbit13.db)=0 v(xcore.xword3.xbit14.d)=0 v(xcore.xword3.xbit14.db)={vdd} v(xcore.xword3.xbit15.d)=0 v(xcore.xword3.xbit15.db)={vdd}
.ic v(xcore.xword4.xbit0.d)=0 v(xcore.xword4.xbit0.db)={vdd} v(xcore.xword4.xbit1.d)={vdd} v(xcore.xword4.xbit1.db)=0 v(xcore.xword4.xbit2.d)=0 v(xcore.xword4.xbit2.db)={vdd} v(xcore.xword4.xbit3.d)={vdd} v(xcore.xword4.xbit3.db)=0
.ic v(xcore.xword4.xbit4.d)=0 v(xcore.xword4.xbit4.db)={vdd} v(xcore.xword4.xbit5.d)=0 v(xcore.xword4.xbit5.db)={vdd} v(xcore.xword4.xbit6.d)={vdd} v(xcore.xword4.xbit6.db)=0 v(xcore.xword4.xbit7.d)={vdd} v(xcore.xword4.xbit7.db)=0
.ic v(xcore.xword4.xbit8.d)={vdd} v(xcore.xword4.xbit8.db)=0 v(xcore.xword4.xbit9.d)={vdd} v(xcore.xword4.xbit9.db)=0 v(xcore.xword4.xbit10.d)={vdd} v(xcore.xword4.xbit10.db)=0 v(xcore.xword4.xbit11.d)=0 v(xcore.xword4.xbit11.db)={vdd}
.ic v(xcore.xword4.xbit12.d)={vdd} v(xcore.xword4.xbit12.db)=0 v(xcore.xword4.xbit13.d)={vdd} v(xcore.xword4.xbit13.db)=0 v(xcore.xword4.xbit14.d)={vdd} v(xcore.xword4.xbit14.db)=0 v(xcore.xword4.xbit15.d)=0 v(xcore.xword4.xbit15.db)={vdd}
.ic v(xcore.xword5.xbit0.d)={vdd} v(xcore.xword5.xbit0.db)=0 v(xcore.xword5.xbit1.d)=0 v(xcore.xword5.xbit1.db)={vdd} v(xcore.xword5.xbit2.d)={vdd} v(xcore.xword5.xbit2.db)=0 v(xcore.xword5.xbit3.d)=0 v(xcore.xword5.xbit3.db)={vdd}
.ic v(xcore.xword5.xbit4.d)={vdd} v(xcore.xword5.xbit4.db)=0 v(xcore.xword5.xbit5.d)={vdd} v(xcore.xword5.xbit5.db)=0 v(xcore.xword5.xbit6.d)={vdd} v(xcore.xword5.xbit6.db)=0 v(xcore.xword5.xbit7.d)={vdd} v(xcore.xword5.xbit7.db)=0
.ic v(xcore.xword5.xbit8.d)=0 v(xcore.xword5.xbit8.db)={vdd} v(xcore.xword5.xbit9.d)=0 v(xcore.xword5.xbit9.db)={vdd} v(xcore.xword5.xbit10.d)=0 v(xcore.xword5.xbit10.db)={vdd} v(xcore.xword5.xbit11.d)={vdd} v(xcore.xword5.xbit11.db)=0
.ic v(xcore.xword5.xbit12.d)={vdd} v(xcore.xword5.xbit12.db)=0 v(xcore.xword5.xbit13.d)={vdd} v(xcore.xword5.xbit13.db)=0 v(xcore.xword5.xbit14.d)={vdd} v(xcore.xword5.xbit14.db)=0 v(xcore.xword5.xbit15.d)=0 v(xcore.xword5.xbit15.db)={vdd}
.ic v(xcore.xword6.xbit0.d)={vdd} v(xcore.xword6.xbit0.db)=0 v(xcore.xword6.xbit1.d)=0 v(xcore.xword6.xbit1.db)={vdd} v(xcore.xword6.xbit2.d)=0 v(xcore.xword6.xbit2.db)={vdd} v(xcore.xword6.xbit3.d)={vdd} v(xcore.xword6.xbit3.db)=0
.ic v(xcore.xword6.xbit4.d)=0 v(xcore.xword6.xbit4.db)={vdd} v(xcore.xword6.xbit5.d)={vdd} v(xcore.xword6.xbit5.db)=0 v(xcore.xword6.xbit6.d)={vdd} v(xcore.xword6.xbit6.db)=0 v(xcore.xword6.xbit7.d)=0 v(xcore.xword6.xbit7.db)={vdd}
.ic v(xcore.xword6.xbit8.d)={vdd} v(xcore.xword6.xbit8.db)=0 v(xcore.xword6.xbit9.d)={vdd} v(xcore.xword6.xbit9.db)=0 v(xcore.xword6.xbit10.d)=0 v(xcore.xword6.xbit10.db)={vdd} v(xcore.xword6.xbit11.d)=0 v(xcore.xword6.xbit11.db)={vdd}
.ic v(xcore.xword6.xbit12.d)=0 v(xcore.xword6.xbit12.db)={vdd} v(xcore.xword6.xbit13.d)=0 v(xcore.xword6.xbit13.db)={vdd} v(xcore.xword6.xbit14.d)={vdd} v(xcore.xword6.xbit14.db)=0 v(xcore.xword6.xbit15.d)=0 v(xcore.xword6.xbit15.db)={vdd}
.ic v(xcore.xword7.xbit0.d)=0 v(xcore.xword7.xbit0.db)={vdd} v(xcore.xword7.xbit1.d)={vdd} v(xcore.xword7.xbit1.db)=0 v(xcore.xword7.xbit2.d)=0 v(xcore.xword7.xbit2.db)={vdd} v(xcore.xword7.xbit3.d)={vdd} v(xcore.xword7.xbit3.db)=0
.ic v(xcore.xword7.xbit4.d)={vdd} v(xcore.xword7.xbit4.db)=0 v(xcore.xword7.xbit5.d)=0 v(xcore.xword7.xbit5.db)={vdd} v(xcore.xword7.xbit6.d)={vdd} v(xcore.xword7.xbit6.db)=0 v(xcore.xword7.xbit7.d)={vdd} v(xcore.xword7.xbit7.db)=0
.ic v(xcore.xword7.xbit8.d)={vdd} v(xcore.xword7.xbit8.db)=0 v(xcore.xword7.xbit9.d)={vdd} v(xcore.xword7.xbit9.db)=0 v(xcore.xword7.xbit10.d)=0 v(xcore.xword7.xbit10.db)={vdd} v(xcore.xword7.xbit11.d)={vdd} v(xcore.xword7.xbit11.db)=0
.ic v(xcore.xword7.xbit12.d)={vdd} v(xcore.xword7.xbit12.db)=0 v(xcore.xword7.xbit13.d)=0 v(xcore.xword7.xbit13.db)={vdd} v(xcore.xword7.xbit14.d)=0 v(xcore.xword7.xbit14.db)={vdd} v(xcore.xword7.xbit15.d)=0 v(xcore.xword7.xbit15.db)={vdd}
.ic v(xcore.xword8.xbit0.d)=0 v(xcore.xword8.xbit0.db)={vdd} v(xcore.xword8.xbit1.d)={vdd} v(xcore.xword8.xbit1.db)=0 v(xcore.xword8.xbit2.d)={vdd} v(xcore.xword8.xbit2.db)=0 v(xcore.xword8.xbit3.d)={vdd} v(xcore.xword8.xbit3.db)=0
.ic v(xcore.xword8.xbit4.d)={vdd} v(xcore.xword8.xbit4.db)=0 v(xcore.xword8.xbit5.d)=0 v(xcore.xword8.xbit5.db)={vdd} v(xcore.xword8.xbit6.d)=0 v(xcore.xword8.xbit6.db)={vdd} v(xcore.xword8.xbit7.d)={vdd} v(xcore.xword8.xbit7.db)=0
.ic v(xcore.xword8.xbit8.d)={vdd} v(xcore.xword8.xbit8.db)=0 v(xcore.xword8.xbit9.d)={vdd} v(xcore.xword8.xbit9.db)=0 v(xcore.xword8.xbit10.d)=0 v(xcore.xword8.xbit10.db)={vdd} v(xcore.xword8.xbit11.d)=0 v(xcore.xword8.xbit11.db)={vdd}
.ic v(xcore.xword8.xbit12.d)=0 v(xcore.xword8.xbit12.db)={vdd} v(xcore.xword8.xbit13.d)={vdd} v(xcore.xword8.xbit13.db)=0 v(xcore.xword8.xbit14.d)={vdd} v(xcore.xword8.xbit14.db)=0 v(xcore.xword8.xbit15.d)=0 v(xcore.xword8.xbit15.db)={vdd}
.ic v(xcore.xword9.xbit0.d)=0 v(xcore.xword9.xbit0.db)={vdd} v(xcore.xword9.xbit1.d)={vdd} v(xcore.xword9.xbit1.db)=0 v(xcore.xword9.xbit2.d)={vdd} v(xcore.xword9.xbit2.db)=0 v(xcore.xword9.xbit3.d)={vdd} v(xcore.xword9.xbit3.db)=0
.ic v(xcore.xword9.xbit4.d)={vdd} v(xcore.xword9.xbit4.db)=0 v(xcore.xword9.xbit5.d)=0 v(xcore.xword9.xbit5.db)={vdd} v(xcore.xword9.xbit6.d)=0 v(xcore.xword9.xbit6.db)={vdd} v(xcore.xword9.xbit7.d)={vdd} v(xcore.xword9.xbit7.db)=0
.ic v(xcore.xword9.xbit8.d)={vdd} v(xcore.xword9.xbit8.db)=0 v(xcore.xword9.xbit9.d)={vdd} v(xcore.xword9.xbit9.db)=0 v(xcore.xword9.xbit10.d)={vdd} v(xcore.xword9.xbit10.db)=0 v(xcore.xword9.xbit11.d)=0 v(xcore.xword9.xbit11.db)={vdd}
.ic v(xcore.xword9.xbit12.d)=0 v(xcore.xword9.xbit12.db)={vdd} v(xcore.xword9.xbit13.d)=0 v(xcore.xword9.xbit13.db)={vdd} v(xcore.xword9.xbit14.d)=0 v(xcore.xword9.xbit14.db)={vdd} v(xcore.xword9.xbit15.d)={vdd} v(xcore.xword9.xbit15.db)=0
.ic v(xcore.xword10.xbit0.d)=0 v(xcore.xword10.xbit0.db)={vdd} v(xcore.xword10.xbit1.d)={vdd} v(xcore.xword10.xbit1.db)=0 v(xcore.xword10.xbit2.d)=0 v(xcore.xword10.xbit2.db)={vdd} v(xcore.xword10.xbit3.d)=0 v(xcore.xword10.xbit3.db)={vdd}
.ic v(xcore.xword10.xbit4.d)={vdd} v(xcore.xword10.xbit4.db)=0 v(xcore.xword10.xbit5.d)=0 v(xcore.xword10.xbit5.db)={vdd} v(xcore.xword10.xbit6.d)={vdd} v(xcore.xword10.xbit6.db)=0 v(xcore.xword10.xbit7.d)=0 v(xcore.xword10.xbit7.db)={vdd}
.ic v(xcore.xword10.xbit8.d)={vdd} v(xcore.xword10.xbit8.db)=0 v(xcore.xword10.xbit9.d)={vdd} v(xcore.xword10.xbit9.db)=0 v(xcore.xword10.xbit10.d)={vdd} v(xcore.xword10.xbit10.db)=0 v(xcore.xword10.xbit11.d)={vdd} v(xcore.xword10.xbit11.db)=0
.ic v(xcore.xword10.xbit12.d)=0 v(xcore.xword10.xbit12.db)={vdd} v(xcore.xword10.xbit13.d)={vdd} v(xcore.xword10.xbit13.db)=0 v(xcore.xword10.xbit14.d)={vdd} v(xcore.xword10.xbit14.db)=0 v(xcore.xword10.xbit15.d)=0 v(xcore.xword10.xbit15.db)={vdd}
.ic v(xcore.xword11.xbit0.d)={vdd} v(xcore.xword11.xbit0.db)=0 v(xcore.xword11.xbit1.d)=0 v(xcore.xword11.xbit1.db)={vdd} v(xcore.xword11.xbit2.d)={vdd} v(xcore.xword11.xbit2.db)=0 v(xcore.xword11.xbit3.d)=0 v(xcore.xword11.xbit3.db)={vdd}
.ic v(xcore.xword11.xbit4.d)=0 v(xcore.xword11.xbit4.db)={vdd} v(xcore.xword11.xbit5.d)={vdd} v(xcore.xword11.xbit5.db)=0 v(xcore.xword11.xbit6.d)={vdd} v(xcore.xword11.xbit6.db)=0 v(xcore.xword11.xbit7.d)={vdd} v(xcore.xword11.xbit7.db)=0
.ic v(xcore.xword11.xbit8.d)=0 v(xcore.xword11.xbit8.db)={vdd} v(xcore.xword11.xbit9.d)={vdd} v(xcore.xword11.xbit9.db)=0 v(xcore.xword11.xbit10.d)={vdd} v(xcore.xword11.xbit10.db)=0 v(xcore.xword11.xbit11.d)=0 v(xcore.xword11.xbit11.db)={vdd}
.ic v(xcore.xword11.xbit12.d)={vdd} v(xcore.xword11.xbit12.db)=0 v(xcore.xword11.xbit13.d)={vdd} v(xcore.xword11.xbit13.db)=0 v(xcore.xword11.xbit14.d)=0 v(xcore.xword11.xbit14.db)={vdd} v(xcore.xword11.xbit15.d)=0 v(xcore.xword11.xbit15.db)={vdd}
.ic v(xcore.xword12.xbit0.d)=0 v(xcore.xword12.xbit0.db)={vdd} v(xcore.xword12.xbit1.d)=0 v(xcore.xword12.xbit1.db)={vdd} v(xcore.xword12.xbit2.d)=0 v(xcore.xword12.xbit2.db)={vdd} v(xcore.xword12.xbit3.d)=0 v(xcore.xword12.xbit3.db)={vdd}
.ic v(xcore.xword12.xbit4.d)=0 v(xcore.xword12.xbit4.db)={vdd} v(xcore.xword12.xbit5.d)=0 v(xcore.xword12.xbit5.db)={vdd} v(xcore.xword12.xbit6.d)=0 v(xcore.xword12.xbit6.db)={vdd} v(xcore.xword12.xbit7.d)=0 v(xcore.xword12.xbit7.db)={vdd}
.ic v(xcore.xword12.xbit8.d)=0 v(xcore.xword12.xbit8.db)={vdd} v(xcore.xword12.xbit9.d)=0 v(xcore.xword12.xbit9.db)={vdd} v(xcore.xword12.xbit10.d)=0 v(xcore.xword12.xbit10.db)={vdd} v(xcore.xword12.xbit11.d)=0 v(xcore.xword12.xbit11.db)={vdd}
.ic v(xcore.xword12.xbit12.d)=0 v(xcore.xword12.xbit12.db)={vdd} v(xcore.xword12.xbit13.d)=0 v(xcore.xword12.xbit13.db)={vdd} v(xcore.xword12.xbit14.d)=0 v(xcore.xword12.xbit14.db)={vdd} v(xcore.xword12.xbit15.d)=0 v(xcore.xword12.xbit15.db)={vdd}
.ic v(xcore.xword13.xbit0.d)=0 v(xcore.xword13.xbit0.db)={vdd} v(xcore.xword13.xbit1.d)=0 v(xcore.xword13.xbit1.db)={vdd} v(xcore.xword13.xbit2.d)=0 v(xcore.xword13.xbit2.db)={vdd} v(xcore.xword13.xbit3.d)=0 v(xcore.xword13.xbit3.db)={vdd}
.ic v(xcore.xword13.xbit4.d)=0 v(xcore.xword13.xbit4.db)={vdd} v(xcore.xword13.xbit5.d)=0 v(xcore.xword13.xbit5.db)={vdd} v(xcore.xword13.xbit6.d)=0 v(xcore.xword13.xbit6.db)={vdd} v(xcore.xword13.xbit7.d)=0 v(xcore.xword13.xbit7.db)={vdd}
.ic v(xcore.xword13.xbit8.d)=0 v(xcore.xword13.xbit8.db)={vdd} v(xcore.xword13.xbit9.d)=0 v(xcore.xword13.xbit9.db)={vdd} v(xcore.xword13.xbit10.d)=0 v(xcore.xword13.xbit10.db)={vdd} v(xcore.xword13.xbit11.d)=0 v(xcore.xword13.xbit11.db)={vdd}
.ic v(xcore.xword13.xbit12.d)=0 v(xcore.xword13.xbit12.db)={vdd} v(xcore.xword13.xbit13.d)=0 v(xcore.xword13.xbit13.db)={vdd} v(xcore.xword13.xbit14.d)=0 v(xcore.xword13.xbit14.db)={vdd} v(xcore.xword13.xbit15.d)=0 v(xcore.xword13.xbit15.db)={vdd}
.ic v(xcore.xword14.xbit0.d)=0 v(xcore.xword14.xbit0.db)={vdd} v(xcore.xword14.xbit1.d)=0 v(xcore.xword14.xbit1.db)={vdd} v(xcore.xword14.xbit2.d)=0 v(xcore.xword14.xbit2.db)={vdd} v(xcore.xword14.xbit3.d)=0 v(xcore.xword14.xbit3.db)={vdd}
.ic v(xcore.xword14.xbit4.d)=0 v(xcore.xword14.xbit4.db)={vdd} v(xcore.xword14.xbit5.d)=0 v(xcore.xword14.xbit5.db)={vdd} v(xcore.xword14.xbit6.d)=0 v(xcore.xword14.xbit6.db)={vdd} v(xcore.xword14.xbit7.d)=0 v(xcore.xword14.xbit7.db)={vdd}
.ic v(xcore.xword14.xbit8.d)=0 v(xcore.xword14.xbit8.db)={vdd} v(xcore.xword14.xbit9.d)=0 v(xcore.xword14.xbit9.db)={vdd} v(xcore.xword14.xbit10.d)=0 v(xcore.xword14.xbit10.db)={vdd} v(xcore.xword14.xbit11.d)=0 v(xcore.xword14.xbit11.db)={vdd}
.ic v(xcore.xword14.xbit12.d)=0 v(xcore.xword14.xbit12.db)={vdd} v(xcore.xword14.xbit13.d)=0 v(xcore.xword14.xbit13.db)={vdd} v(xcore.xword14.xbit14.d)=0 v(xcore.xword14.xbit14.db)={vdd} v(xcore.xword14.xbit15.d)=0 v(xcore.xword14.xbit15.db)={vdd}
.ic v(xcore.xword15.xbit0.d)=0 v(xcore.xword15.xbit0.db)={vdd} v(xcore.xword15.xbit1.d)=0 v(xcore.xword15.xbit1.db)={vdd} v(xcore.xword15.xbit2.d)=0 v(xcore.xword15.xbit2.db)={vdd} v(xcore.xword15.xbit3.d)=0 v(xcore.xword15.xbit3.db)={vdd}
.ic v(xcore.xword15.xbit4.d)=0 v(xcore.xword15.xbit4.db)={vdd} v(xcore.xword15.xbit5.d)=0 v(xcore.xword15.xbit5.db)={vdd} v(xcore.xword15.xbit6.d)=0 v(xcore.xword15.xbit6.db)={vdd} v(xcore.xword15.xbit7.d)=0 v(xcore.xword15.xbit7.db)={vdd}
.ic v(xcore.xword15.xbit8.d)=0 v(xcore.xword15.xbit8.db)={vdd} v(xcore.xword15.xbit9.d)=0 v(xcore.xword15.xbit9.db)={vdd} v(xcore.xword15.xbit10.d)=0 v(xcore.xword15.xbit10.db)={vdd} v(xcore.xword15.xbit11.d)=0 v(xcore.xword15.xbit11.db)={vdd}
.ic v(xcore.xword15.xbit12.d)=0 v(xcore.xword15.xbit12.db)={vdd} v(xcore.xword15.xbit13.d)=0 v(xcore.xword15.xbit13.db)={vdd} v(xcore.xword15.xbit14.d)=0 v(xcore.xword15.xbit14.db)={vdd} v(xcore.xword15.xbit15.d)=0 v(xcore.xword15.xbit15.db)={vdd}

* KLU halves the run time of the stock ngspice build on a netlist of this size
.option klu
.csparam tstop={stop_time}
.control
set num_threads=1
save v(clk) v(req) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3)
save v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
save v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
save v(rflag) v(xcore.xperiphery.stb)
save vrail_array#branch vrail_esl#branch vrail_nsl#branch vrail_write#branch vrail_ctrl#branch vrail_timing#branch vrail_flag#branch
save v(xcore.xword0.xbit0.d) v(xcore.xword0.xbit1.d) v(xcore.xword0.xbit2.d) v(xcore.xword0.xbit3.d) v(xcore.xword0.xbit4.d) v(xcore.xword0.xbit5.d) v(xcore.xword0.xbit6.d) v(xcore.xword0.xbit7.d)
save v(xcore.xword0.xbit8.d) v(xcore.xword0.xbit9.d) v(xcore.xword0.xbit10.d) v(xcore.xword0.xbit11.d) v(xcore.xword0.xbit12.d) v(xcore.xword0.xbit13.d) v(xcore.xword0.xbit14.d) v(xcore.xword0.xbit15.d)
save v(xcore.xword1.xbit0.d) v(xcore.xword1.xbit1.d) v(xcore.xword1.xbit2.d) v(xcore.xword1.xbit3.d) v(xcore.xword1.xbit4.d) v(xcore.xword1.xbit5.d) v(xcore.xword1.xbit6.d) v(xcore.xword1.xbit7.d)
save v(xcore.xword1.xbit8.d) v(xcore.xword1.xbit9.d) v(xcore.xword1.xbit10.d) v(xcore.xword1.xbit11.d) v(xcore.xword1.xbit12.d) v(xcore.xword1.xbit13.d) v(xcore.xword1.xbit14.d) v(xcore.xword1.xbit15.d)
save v(xcore.xword2.xbit0.d) v(xcore.xword2.xbit1.d) v(xcore.xword2.xbit2.d) v(xcore.xword2.xbit3.d) v(xcore.xword2.xbit4.d) v(xcore.xword2.xbit5.d) v(xcore.xword2.xbit6.d) v(xcore.xword2.xbit7.d)
save v(xcore.xword2.xbit8.d) v(xcore.xword2.xbit9.d) v(xcore.xword2.xbit10.d) v(xcore.xword2.xbit11.d) v(xcore.xword2.xbit12.d) v(xcore.xword2.xbit13.d) v(xcore.xword2.xbit14.d) v(xcore.xword2.xbit15.d)
save v(xcore.xword3.xbit0.d) v(xcore.xword3.xbit1.d) v(xcore.xword3.xbit2.d) v(xcore.xword3.xbit3.d) v(xcore.xword3.xbit4.d) v(xcore.xword3.xbit5.d) v(xcore.xword3.xbit6.d) v(xcore.xword3.xbit7.d)
save v(xcore.xword3.xbit8.d) v(xcore.xword3.xbit9.d) v(xcore.xword3.xbit10.d) v(xcore.xword3.xbit11.d) v(xcore.xword3.xbit12.d) v(xcore.xword3.xbit13.d) v(xcore.xword3.xbit14.d) v(xcore.xword3.xbit15.d)
save v(xcore.xword4.xbit0.d) v(xcore.xword4.xbit1.d) v(xcore.xword4.xbit2.d) v(xcore.xword4.xbit3.d) v(xcore.xword4.xbit4.d) v(xcore.xword4.xbit5.d) v(xcore.xword4.xbit6.d) v(xcore.xword4.xbit7.d)
save v(xcore.xword4.xbit8.d) v(xcore.xword4.xbit9.d) v(xcore.xword4.xbit10.d) v(xcore.xword4.xbit11.d) v(xcore.xword4.xbit12.d) v(xcore.xword4.xbit13.d) v(xcore.xword4.xbit14.d) v(xcore.xword4.xbit15.d)
save v(xcore.xword5.xbit0.d) v(xcore.xword5.xbit1.d) v(xcore.xword5.xbit2.d) v(xcore.xword5.xbit3.d) v(xcore.xword5.xbit4.d) v(xcore.xword5.xbit5.d) v(xcore.xword5.xbit6.d) v(xcore.xword5.xbit7.d)
save v(xcore.xword5.xbit8.d) v(xcore.xword5.xbit9.d) v(xcore.xword5.xbit10.d) v(xcore.xword5.xbit11.d) v(xcore.xword5.xbit12.d) v(xcore.xword5.xbit13.d) v(xcore.xword5.xbit14.d) v(xcore.xword5.xbit15.d)
save v(xcore.xword6.xbit0.d) v(xcore.xword6.xbit1.d) v(xcore.xword6.xbit2.d) v(xcore.xword6.xbit3.d) v(xcore.xword6.xbit4.d) v(xcore.xword6.xbit5.d) v(xcore.xword6.xbit6.d) v(xcore.xword6.xbit7.d)
save v(xcore.xword6.xbit8.d) v(xcore.xword6.xbit9.d) v(xcore.xword6.xbit10.d) v(xcore.xword6.xbit11.d) v(xcore.xword6.xbit12.d) v(xcore.xword6.xbit13.d) v(xcore.xword6.xbit14.d) v(xcore.xword6.xbit15.d)
save v(xcore.xword7.xbit0.d) v(xcore.xword7.xbit1.d) v(xcore.xword7.xbit2.d) v(xcore.xword7.xbit3.d) v(xcore.xword7.xbit4.d) v(xcore.xword7.xbit5.d) v(xcore.xword7.xbit6.d) v(xcore.xword7.xbit7.d)
save v(xcore.xword7.xbit8.d) v(xcore.xword7.xbit9.d) v(xcore.xword7.xbit10.d) v(xcore.xword7.xbit11.d) v(xcore.xword7.xbit12.d) v(xcore.xword7.xbit13.d) v(xcore.xword7.xbit14.d) v(xcore.xword7.xbit15.d)
save v(xcore.xword8.xbit0.d) v(xcore.xword8.xbit1.d) v(xcore.xword8.xbit2.d) v(xcore.xword8.xbit3.d) v(xcore.xword8.xbit4.d) v(xcore.xword8.xbit5.d) v(xcore.xword8.xbit6.d) v(xcore.xword8.xbit7.d)
save v(xcore.xword8.xbit8.d) v(xcore.xword8.xbit9.d) v(xcore.xword8.xbit10.d) v(xcore.xword8.xbit11.d) v(xcore.xword8.xbit12.d) v(xcore.xword8.xbit13.d) v(xcore.xword8.xbit14.d) v(xcore.xword8.xbit15.d)
save v(xcore.xword9.xbit0.d) v(xcore.xword9.xbit1.d) v(xcore.xword9.xbit2.d) v(xcore.xword9.xbit3.d) v(xcore.xword9.xbit4.d) v(xcore.xword9.xbit5.d) v(xcore.xword9.xbit6.d) v(xcore.xword9.xbit7.d)
save v(xcore.xword9.xbit8.d) v(xcore.xword9.xbit9.d) v(xcore.xword9.xbit10.d) v(xcore.xword9.xbit11.d) v(xcore.xword9.xbit12.d) v(xcore.xword9.xbit13.d) v(xcore.xword9.xbit14.d) v(xcore.xword9.xbit15.d)
save v(xcore.xword10.xbit0.d) v(xcore.xword10.xbit1.d) v(xcore.xword10.xbit2.d) v(xcore.xword10.xbit3.d) v(xcore.xword10.xbit4.d) v(xcore.xword10.xbit5.d) v(xcore.xword10.xbit6.d) v(xcore.xword10.xbit7.d)
save v(xcore.xword10.xbit8.d) v(xcore.xword10.xbit9.d) v(xcore.xword10.xbit10.d) v(xcore.xword10.xbit11.d) v(xcore.xword10.xbit12.d) v(xcore.xword10.xbit13.d) v(xcore.xword10.xbit14.d) v(xcore.xword10.xbit15.d)
save v(xcore.xword11.xbit0.d) v(xcore.xword11.xbit1.d) v(xcore.xword11.xbit2.d) v(xcore.xword11.xbit3.d) v(xcore.xword11.xbit4.d) v(xcore.xword11.xbit5.d) v(xcore.xword11.xbit6.d) v(xcore.xword11.xbit7.d)
save v(xcore.xword11.xbit8.d) v(xcore.xword11.xbit9.d) v(xcore.xword11.xbit10.d) v(xcore.xword11.xbit11.d) v(xcore.xword11.xbit12.d) v(xcore.xword11.xbit13.d) v(xcore.xword11.xbit14.d) v(xcore.xword11.xbit15.d)
save v(xcore.xword12.xbit0.d) v(xcore.xword12.xbit1.d) v(xcore.xword12.xbit2.d) v(xcore.xword12.xbit3.d) v(xcore.xword12.xbit4.d) v(xcore.xword12.xbit5.d) v(xcore.xword12.xbit6.d) v(xcore.xword12.xbit7.d)
save v(xcore.xword12.xbit8.d) v(xcore.xword12.xbit9.d) v(xcore.xword12.xbit10.d) v(xcore.xword12.xbit11.d) v(xcore.xword12.xbit12.d) v(xcore.xword12.xbit13.d) v(xcore.xword12.xbit14.d) v(xcore.xword12.xbit15.d)
save v(xcore.xword13.xbit0.d) v(xcore.xword13.xbit1.d) v(xcore.xword13.xbit2.d) v(xcore.xword13.xbit3.d) v(xcore.xword13.xbit4.d) v(xcore.xword13.xbit5.d) v(xcore.xword13.xbit6.d) v(xcore.xword13.xbit7.d)
save v(xcore.xword13.xbit8.d) v(xcore.xword13.xbit9.d) v(xcore.xword13.xbit10.d) v(xcore.xword13.xbit11.d) v(xcore.xword13.xbit12.d) v(xcore.xword13.xbit13.d) v(xcore.xword13.xbit14.d) v(xcore.xword13.xbit15.d)
save v(xcore.xword14.xbit0.d) v(xcore.xword14.xbit1.d) v(xcore.xword14.xbit2.d) v(xcore.xword14.xbit3.d) v(xcore.xword14.xbit4.d) v(xcore.xword14.xbit5.d) v(xcore.xword14.xbit6.d) v(xcore.xword14.xbit7.d)
save v(xcore.xword14.xbit8.d) v(xcore.xword14.xbit9.d) v(xcore.xword14.xbit10.d) v(xcore.xword14.xbit11.d) v(xcore.xword14.xbit12.d) v(xcore.xword14.xbit13.d) v(xcore.xword14.xbit14.d) v(xcore.xword14.xbit15.d)
save v(xcore.xword15.xbit0.d) v(xcore.xword15.xbit1.d) v(xcore.xword15.xbit2.d) v(xcore.xword15.xbit3.d) v(xcore.xword15.xbit4.d) v(xcore.xword15.xbit5.d) v(xcore.xword15.xbit6.d) v(xcore.xword15.xbit7.d)
save v(xcore.xword15.xbit8.d) v(xcore.xword15.xbit9.d) v(xcore.xword15.xbit10.d) v(xcore.xword15.xbit11.d) v(xcore.xword15.xbit12.d) v(xcore.xword15.xbit13.d) v(xcore.xword15.xbit14.d) v(xcore.xword15.xbit15.d)
tran 100p $&tstop uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata array.dat v(clk) v(req) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(rflag) v(xcore.xperiphery.stb) vrail_array#branch vrail_esl#branch vrail_nsl#branch vrail_write#branch vrail_ctrl#branch vrail_timing#branch vrail_flag#branch v(xcore.xword0.xbit0.d) v(xcore.xword0.xbit1.d) v(xcore.xword0.xbit2.d) v(xcore.xword0.xbit3.d) v(xcore.xword0.xbit4.d) v(xcore.xword0.xbit5.d) v(xcore.xword0.xbit6.d) v(xcore.xword0.xbit7.d) v(xcore.xword0.xbit8.d) v(xcore.xword0.xbit9.d) v(xcore.xword0.xbit10.d) v(xcore.xword0.xbit11.d) v(xcore.xword0.xbit12.d) v(xcore.xword0.xbit13.d) v(xcore.xword0.xbit14.d) v(xcore.xword0.xbit15.d) v(xcore.xword1.xbit0.d) v(xcore.xword1.xbit1.d) v(xcore.xword1.xbit2.d) v(xcore.xword1.xbit3.d) v(xcore.xword1.xbit4.d) v(xcore.xword1.xbit5.d) v(xcore.xword1.xbit6.d) v(xcore.xword1.xbit7.d) v(xcore.xword1.xbit8.d) v(xcore.xword1.xbit9.d) v(xcore.xword1.xbit10.d) v(xcore.xword1.xbit11.d) v(xcore.xword1.xbit12.d) v(xcore.xword1.xbit13.d) v(xcore.xword1.xbit14.d) v(xcore.xword1.xbit15.d) v(xcore.xword2.xbit0.d) v(xcore.xword2.xbit1.d) v(xcore.xword2.xbit2.d) v(xcore.xword2.xbit3.d) v(xcore.xword2.xbit4.d) v(xcore.xword2.xbit5.d) v(xcore.xword2.xbit6.d) v(xcore.xword2.xbit7.d) v(xcore.xword2.xbit8.d) v(xcore.xword2.xbit9.d) v(xcore.xword2.xbit10.d) v(xcore.xword2.xbit11.d) v(xcore.xword2.xbit12.d) v(xcore.xword2.xbit13.d) v(xcore.xword2.xbit14.d) v(xcore.xword2.xbit15.d) v(xcore.xword3.xbit0.d) v(xcore.xword3.xbit1.d) v(xcore.xword3.xbit2.d) v(xcore.xword3.xbit3.d) v(xcore.xword3.xbit4.d) v(xcore.xword3.xbit5.d) v(xcore.xword3.xbit6.d) v(xcore.xword3.xbit7.d) v(xcore.xword3.xbit8.d) v(xcore.xword3.xbit9.d) v(xcore.xword3.xbit10.d) v(xcore.xword3.xbit11.d) v(xcore.xword3.xbit12.d) v(xcore.xword3.xbit13.d) v(xcore.xword3.xbit14.d) v(xcore.xword3.xbit15.d) v(xcore.xword4.xbit0.d) v(xcore.xword4.xbit1.d) v(xcore.xword4.xbit2.d) v(xcore.xword4.xbit3.d) v(xcore.xword4.xbit4.d) v(xcore.xword4.xbit5.d) v(xcore.xword4.xbit6.d) v(xcore.xword4.xbit7.d) v(xcore.xword4.xbit8.d) v(xcore.xword4.xbit9.d) v(xcore.xword4.xbit10.d) v(xcore.xword4.xbit11.d) v(xcore.xword4.xbit12.d) v(xcore.xword4.xbit13.d) v(xcore.xword4.xbit14.d) v(xcore.xword4.xbit15.d) v(xcore.xword5.xbit0.d) v(xcore.xword5.xbit1.d) v(xcore.xword5.xbit2.d) v(xcore.xword5.xbit3.d) v(xcore.xword5.xbit4.d) v(xcore.xword5.xbit5.d) v(xcore.xword5.xbit6.d) v(xcore.xword5.xbit7.d) v(xcore.xword5.xbit8.d) v(xcore.xword5.xbit9.d) v(xcore.xword5.xbit10.d) v(xcore.xword5.xbit11.d) v(xcore.xword5.xbit12.d) v(xcore.xword5.xbit13.d) v(xcore.xword5.xbit14.d) v(xcore.xword5.xbit15.d) v(xcore.xword6.xbit0.d) v(xcore.xword6.xbit1.d) v(xcore.xword6.xbit2.d) v(xcore.xword6.xbit3.d) v(xcore.xword6.xbit4.d) v(xcore.xword6.xbit5.d) v(xcore.xword6.xbit6.d) v(xcore.xword6.xbit7.d) v(xcore.xword6.xbit8.d) v(xcore.xword6.xbit9.d) v(xcore.xword6.xbit10.d) v(xcore.xword6.xbit11.d) v(xcore.xword6.xbit12.d) v(xcore.xword6.xbit13.d) v(xcore.xword6.xbit14.d) v(xcore.xword6.xbit15.d) v(xcore.xword7.xbit0.d) v(xcore.xword7.xbit1.d) v(xcore.xword7.xbit2.d) v(xcore.xword7.xbit3.d) v(xcore.xword7.xbit4.d) v(xcore.xword7.xbit5.d) v(xcore.xword7.xbit6.d) v(xcore.xword7.xbit7.d) v(xcore.xword7.xbit8.d) v(xcore.xword7.xbit9.d) v(xcore.xword7.xbit10.d) v(xcore.xword7.xbit11.d) v(xcore.xword7.xbit12.d) v(xcore.xword7.xbit13.d) v(xcore.xword7.xbit14.d) v(xcore.xword7.xbit15.d) v(xcore.xword8.xbit0.d) v(xcore.xword8.xbit1.d) v(xcore.xword8.xbit2.d) v(xcore.xword8.xbit3.d) v(xcore.xword8.xbit4.d) v(xcore.xword8.xbit5.d) v(xcore.xword8.xbit6.d) v(xcore.xword8.xbit7.d) v(xcore.xword8.xbit8.d) v(xcore.xword8.xbit9.d) v(xcore.xword8.xbit10.d) v(xcore.xword8.xbit11.d) v(xcore.xword8.xbit12.d) v(xcore.xword8.xbit13.d) v(xcore.xword8.xbit14.d) v(xcore.xword8.xbit15.d) v(xcore.xword9.xbit0.d) v(xcore.xword9.xbit1.d) v(xcore.xword9.xbit2.d) v(xcore.xword9.xbit3.d) v(xcore.xword9.xbit4.d) v(xcore.xword9.xbit5.d) v(xcore.xword9.xbit6.d) v(xcore.xword9.xbit7.d) v(xcore.xword9.xbit8.d) v(xcore.xword9.xbit9.d) v(xcore.xword9.xbit10.d) v(xcore.xword9.xbit11.d) v(xcore.xword9.xbit12.d) v(xcore.xword9.xbit13.d) v(xcore.xword9.xbit14.d) v(xcore.xword9.xbit15.d) v(xcore.xword10.xbit0.d) v(xcore.xword10.xbit1.d) v(xcore.xword10.xbit2.d) v(xcore.xword10.xbit3.d) v(xcore.xword10.xbit4.d) v(xcore.xword10.xbit5.d) v(xcore.xword10.xbit6.d) v(xcore.xword10.xbit7.d) v(xcore.xword10.xbit8.d) v(xcore.xword10.xbit9.d) v(xcore.xword10.xbit10.d) v(xcore.xword10.xbit11.d) v(xcore.xword10.xbit12.d) v(xcore.xword10.xbit13.d) v(xcore.xword10.xbit14.d) v(xcore.xword10.xbit15.d) v(xcore.xword11.xbit0.d) v(xcore.xword11.xbit1.d) v(xcore.xword11.xbit2.d) v(xcore.xword11.xbit3.d) v(xcore.xword11.xbit4.d) v(xcore.xword11.xbit5.d) v(xcore.xword11.xbit6.d) v(xcore.xword11.xbit7.d) v(xcore.xword11.xbit8.d) v(xcore.xword11.xbit9.d) v(xcore.xword11.xbit10.d) v(xcore.xword11.xbit11.d) v(xcore.xword11.xbit12.d) v(xcore.xword11.xbit13.d) v(xcore.xword11.xbit14.d) v(xcore.xword11.xbit15.d) v(xcore.xword12.xbit0.d) v(xcore.xword12.xbit1.d) v(xcore.xword12.xbit2.d) v(xcore.xword12.xbit3.d) v(xcore.xword12.xbit4.d) v(xcore.xword12.xbit5.d) v(xcore.xword12.xbit6.d) v(xcore.xword12.xbit7.d) v(xcore.xword12.xbit8.d) v(xcore.xword12.xbit9.d) v(xcore.xword12.xbit10.d) v(xcore.xword12.xbit11.d) v(xcore.xword12.xbit12.d) v(xcore.xword12.xbit13.d) v(xcore.xword12.xbit14.d) v(xcore.xword12.xbit15.d) v(xcore.xword13.xbit0.d) v(xcore.xword13.xbit1.d) v(xcore.xword13.xbit2.d) v(xcore.xword13.xbit3.d) v(xcore.xword13.xbit4.d) v(xcore.xword13.xbit5.d) v(xcore.xword13.xbit6.d) v(xcore.xword13.xbit7.d) v(xcore.xword13.xbit8.d) v(xcore.xword13.xbit9.d) v(xcore.xword13.xbit10.d) v(xcore.xword13.xbit11.d) v(xcore.xword13.xbit12.d) v(xcore.xword13.xbit13.d) v(xcore.xword13.xbit14.d) v(xcore.xword13.xbit15.d) v(xcore.xword14.xbit0.d) v(xcore.xword14.xbit1.d) v(xcore.xword14.xbit2.d) v(xcore.xword14.xbit3.d) v(xcore.xword14.xbit4.d) v(xcore.xword14.xbit5.d) v(xcore.xword14.xbit6.d) v(xcore.xword14.xbit7.d) v(xcore.xword14.xbit8.d) v(xcore.xword14.xbit9.d) v(xcore.xword14.xbit10.d) v(xcore.xword14.xbit11.d) v(xcore.xword14.xbit12.d) v(xcore.xword14.xbit13.d) v(xcore.xword14.xbit14.d) v(xcore.xword14.xbit15.d) v(xcore.xword15.xbit0.d) v(xcore.xword15.xbit1.d) v(xcore.xword15.xbit2.d) v(xcore.xword15.xbit3.d) v(xcore.xword15.xbit4.d) v(xcore.xword15.xbit5.d) v(xcore.xword15.xbit6.d) v(xcore.xword15.xbit7.d) v(xcore.xword15.xbit8.d) v(xcore.xword15.xbit9.d) v(xcore.xword15.xbit10.d) v(xcore.xword15.xbit11.d) v(xcore.xword15.xbit12.d) v(xcore.xword15.xbit13.d) v(xcore.xword15.xbit14.d) v(xcore.xword15.xbit15.d)
.endc
.end
