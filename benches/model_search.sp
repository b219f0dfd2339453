towline-cam model bench, whole search: the lookup core at the model's code, two hits and a bit-15 miss

.include $ROOT/cells/cam_periphery.sp
.include $ROOT/benches/lookup_core.sp
.include model_code.sp

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}

xcore vdd_core 0 rst req we
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ code0 code1 code2 code3
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 rflag
+ lookup_core

* word 15 holds 0xb3a2, the column's other words hold 0 in bit 15
.ic v(xcore.xword15.xbit0_d)=0 v(xcore.xword15.xbit0_db)={vdd} v(xcore.xword15.xbit1_d)={vdd} v(xcore.xword15.xbit1_db)=0 v(xcore.xword15.xbit2_d)=0 v(xcore.xword15.xbit2_db)={vdd} v(xcore.xword15.xbit3_d)=0 v(xcore.xword15.xbit3_db)={vdd}
.ic v(xcore.xword15.xbit4_d)=0 v(xcore.xword15.xbit4_db)={vdd} v(xcore.xword15.xbit5_d)={vdd} v(xcore.xword15.xbit5_db)=0 v(xcore.xword15.xbit6_d)=0 v(xcore.xword15.xbit6_db)={vdd} v(xcore.xword15.xbit7_d)={vdd} v(xcore.xword15.xbit7_db)=0
.ic v(xcore.xword15.xbit8_d)={vdd} v(xcore.xword15.xbit8_db)=0 v(xcore.xword15.xbit9_d)={vdd} v(xcore.xword15.xbit9_db)=0 v(xcore.xword15.xbit10_d)=0 v(xcore.xword15.xbit10_db)={vdd} v(xcore.xword15.xbit11_d)=0 v(xcore.xword15.xbit11_db)={vdd}
.ic v(xcore.xword15.xbit12_d)={vdd} v(xcore.xword15.xbit12_db)=0 v(xcore.xword15.xbit13_d)={vdd} v(xcore.xword15.xbit13_db)=0 v(xcore.xword15.xbit14_d)=0 v(xcore.xword15.xbit14_db)={vdd} v(xcore.xword15.xbit15_d)={vdd} v(xcore.xword15.xbit15_db)=0
.ic v(xcore.xcolumn0.d)=0 v(xcore.xcolumn0.db)={vdd} v(xcore.xcolumn1.d)=0 v(xcore.xcolumn1.db)={vdd} v(xcore.xcolumn2.d)=0 v(xcore.xcolumn2.db)={vdd} v(xcore.xcolumn3.d)=0 v(xcore.xcolumn3.db)={vdd}
.ic v(xcore.xcolumn4.d)=0 v(xcore.xcolumn4.db)={vdd} v(xcore.xcolumn5.d)=0 v(xcore.xcolumn5.db)={vdd} v(xcore.xcolumn6.d)=0 v(xcore.xcolumn6.db)={vdd} v(xcore.xcolumn7.d)=0 v(xcore.xcolumn7.db)={vdd}
.ic v(xcore.xcolumn8.d)=0 v(xcore.xcolumn8.db)={vdd} v(xcore.xcolumn9.d)=0 v(xcore.xcolumn9.db)={vdd} v(xcore.xcolumn10.d)=0 v(xcore.xcolumn10.db)={vdd} v(xcore.xcolumn11.d)=0 v(xcore.xcolumn11.db)={vdd}
.ic v(xcore.xcolumn12.d)=0 v(xcore.xcolumn12.db)={vdd} v(xcore.xcolumn13.d)=0 v(xcore.xcolumn13.db)={vdd} v(xcore.xcolumn14.d)=0 v(xcore.xcolumn14.db)={vdd}

* control inputs through kit buffers
xbuf_rst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_req req_in 0 0 vdd vdd req sky130_fd_sc_hd__buf_2
xbuf_we 0 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbuf_code0 code_in0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code_in1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code_in2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 code_in3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

vrst_in rst_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vcode_in0 code_in0 0 {vdd*code_bit0}
vcode_in1 code_in1 0 {vdd*code_bit1}
vcode_in2 code_in2 0 {vdd*code_bit2}
vcode_in3 code_in3 0 {vdd*code_bit3}

* requests at 2, 10 and 18 ns, half a clock each: two hits, then the miss in bit 15
* The second hit is measured, so that the delay line runs after a search at the same code.
vreq_in req_in 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0)

* key 0xb3a2, bit 15 falls with the third request
xbuf_key0 0 0 0 vdd vdd key0 sky130_fd_sc_hd__buf_2
xbuf_key1 vdd 0 0 vdd vdd key1 sky130_fd_sc_hd__buf_2
xbuf_key2 0 0 0 vdd vdd key2 sky130_fd_sc_hd__buf_2
xbuf_key3 0 0 0 vdd vdd key3 sky130_fd_sc_hd__buf_2
xbuf_key4 0 0 0 vdd vdd key4 sky130_fd_sc_hd__buf_2
xbuf_key5 vdd 0 0 vdd vdd key5 sky130_fd_sc_hd__buf_2
xbuf_key6 0 0 0 vdd vdd key6 sky130_fd_sc_hd__buf_2
xbuf_key7 vdd 0 0 vdd vdd key7 sky130_fd_sc_hd__buf_2
xbuf_key8 vdd 0 0 vdd vdd key8 sky130_fd_sc_hd__buf_2
xbuf_key9 vdd 0 0 vdd vdd key9 sky130_fd_sc_hd__buf_2
xbuf_key10 0 0 0 vdd vdd key10 sky130_fd_sc_hd__buf_2
xbuf_key11 0 0 0 vdd vdd key11 sky130_fd_sc_hd__buf_2
xbuf_key12 vdd 0 0 vdd vdd key12 sky130_fd_sc_hd__buf_2
xbuf_key13 vdd 0 0 vdd vdd key13 sky130_fd_sc_hd__buf_2
xbuf_key14 0 0 0 vdd vdd key14 sky130_fd_sc_hd__buf_2
xbuf_key15 key_in15 0 0 vdd vdd key15 sky130_fd_sc_hd__buf_2
vkey_in15 key_in15 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)

* no write: every word select low
xbuf_wsel0 0 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
xbuf_wsel1 0 0 0 vdd vdd wsel1 sky130_fd_sc_hd__buf_2
xbuf_wsel2 0 0 0 vdd vdd wsel2 sky130_fd_sc_hd__buf_2
xbuf_wsel3 0 0 0 vdd vdd wsel3 sky130_fd_sc_hd__buf_2
xbuf_wsel4 0 0 0 vdd vdd wsel4 sky130_fd_sc_hd__buf_2
xbuf_wsel5 0 0 0 vdd vdd wsel5 sky130_fd_sc_hd__buf_2
xbuf_wsel6 0 0 0 vdd vdd wsel6 sky130_fd_sc_hd__buf_2
xbuf_wsel7 0 0 0 vdd vdd wsel7 sky130_fd_sc_hd__buf_2
xbuf_wsel8 0 0 0 vdd vdd wsel8 sky130_fd_sc_hd__buf_2
xbuf_wsel9 0 0 0 vdd vdd wsel9 sky130_fd_sc_hd__buf_2
xbuf_wsel10 0 0 0 vdd vdd wsel10 sky130_fd_sc_hd__buf_2
xbuf_wsel11 0 0 0 vdd vdd wsel11 sky130_fd_sc_hd__buf_2
xbuf_wsel12 0 0 0 vdd vdd wsel12 sky130_fd_sc_hd__buf_2
xbuf_wsel13 0 0 0 vdd vdd wsel13 sky130_fd_sc_hd__buf_2
xbuf_wsel14 0 0 0 vdd vdd wsel14 sky130_fd_sc_hd__buf_2
xbuf_wsel15 0 0 0 vdd vdd wsel15 sky130_fd_sc_hd__buf_2

* the flags that switch drive a kit buffer each
xnext_match15 match15 0 0 vdd vdd match15_out sky130_fd_sc_hd__buf_2
xnext_rflag rflag 0 0 vdd vdd rflag_out sky130_fd_sc_hd__buf_2

.option klu
.control
set num_threads=1
save v(req) v(match15) v(rflag) v(xcore.ml15) v(xcore.xperiphery.stb) v(xcore.xperiphery.nsl_en) v(xcore.pre_b)
save v(code0) v(code1) v(code2) v(code3)
tran 15p 26n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_search.dat v(req) v(match15) v(rflag) v(xcore.ml15) v(xcore.xperiphery.stb) v(xcore.xperiphery.nsl_en) v(xcore.pre_b) v(code0) v(code1) v(code2) v(code3)
.endc
.end
