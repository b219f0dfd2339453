towline-cam word row bench: one word written and searched through its own drivers and ctrl

.include $ROOT/cells/ctrl.sp
.include $ROOT/cells/wl_driver.sp
.include $ROOT/cells/bl_driver.sp
.include $ROOT/cells/sl_driver.sp
.include $ROOT/cells/esl_driver.sp
.include $ROOT/cells/flag_latch.sp

vdd vdd 0 {vdd}

* word under test
xrow ml wl pre_b active
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd 0 word_row

* flag latch on the match line
xflag ml dis stb match vdd 0 flag_latch
cmatch match 0 10f

* sequencing
xctrl rst req done we dis pre_b nsl_en delay_start bias_en active we_hold vdd 0 ctrl

* wire loads as in cam_periphery
cw_dis dis 0 7f
cw_pre pre_b 0 7f
cw_stb stb 0 7f
cw_nsl nsl_en 0 7f
cw_start delay_start 0 2f
cw_active active 0 7f
cw_hold we_hold 0 8f

* energizer search lines
xesl0 key0 sl0 slb0 vdd 0 esl_driver
xesl1 key1 sl1 slb1 vdd 0 esl_driver
xesl2 key2 sl2 slb2 vdd 0 esl_driver

* match-line search lines
xsl3 key3 nsl_en sl3 slb3 vdd 0 sl_driver
xsl4 key4 nsl_en sl4 slb4 vdd 0 sl_driver
xsl5 key5 nsl_en sl5 slb5 vdd 0 sl_driver
xsl6 key6 nsl_en sl6 slb6 vdd 0 sl_driver
xsl7 key7 nsl_en sl7 slb7 vdd 0 sl_driver
xsl8 key8 nsl_en sl8 slb8 vdd 0 sl_driver
xsl9 key9 nsl_en sl9 slb9 vdd 0 sl_driver
xsl10 key10 nsl_en sl10 slb10 vdd 0 sl_driver
xsl11 key11 nsl_en sl11 slb11 vdd 0 sl_driver
xsl12 key12 nsl_en sl12 slb12 vdd 0 sl_driver
xsl13 key13 nsl_en sl13 slb13 vdd 0 sl_driver
xsl14 key14 nsl_en sl14 slb14 vdd 0 sl_driver
xsl15 key15 nsl_en sl15 slb15 vdd 0 sl_driver

* bit lines
xbl0 key0 we_hold bl0 blb0 vdd 0 bl_driver
xbl1 key1 we_hold bl1 blb1 vdd 0 bl_driver
xbl2 key2 we_hold bl2 blb2 vdd 0 bl_driver
xbl3 key3 we_hold bl3 blb3 vdd 0 bl_driver
xbl4 key4 we_hold bl4 blb4 vdd 0 bl_driver
xbl5 key5 we_hold bl5 blb5 vdd 0 bl_driver
xbl6 key6 we_hold bl6 blb6 vdd 0 bl_driver
xbl7 key7 we_hold bl7 blb7 vdd 0 bl_driver
xbl8 key8 we_hold bl8 blb8 vdd 0 bl_driver
xbl9 key9 we_hold bl9 blb9 vdd 0 bl_driver
xbl10 key10 we_hold bl10 blb10 vdd 0 bl_driver
xbl11 key11 we_hold bl11 blb11 vdd 0 bl_driver
xbl12 key12 we_hold bl12 blb12 vdd 0 bl_driver
xbl13 key13 we_hold bl13 blb13 vdd 0 bl_driver
xbl14 key14 we_hold bl14 blb14 vdd 0 bl_driver
xbl15 key15 we_hold bl15 blb15 vdd 0 bl_driver

* word line
xwl wsel we wl vdd 0 wl_driver

* inputs through kit buffers
xbuf_rst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_req req_in 0 0 vdd vdd req sky130_fd_sc_hd__buf_2
xbuf_we we_in 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbuf_wsel wsel_in 0 0 vdd vdd wsel sky130_fd_sc_hd__buf_2
xbuf_stb stb_in 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2
xbuf_done done_in 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_key0 key_in0 0 0 vdd vdd key0 sky130_fd_sc_hd__buf_2
xbuf_key1 key_in1 0 0 vdd vdd key1 sky130_fd_sc_hd__buf_2
xbuf_key2 key_in2 0 0 vdd vdd key2 sky130_fd_sc_hd__buf_2
xbuf_key3 key_in3 0 0 vdd vdd key3 sky130_fd_sc_hd__buf_2
xbuf_key4 key_in4 0 0 vdd vdd key4 sky130_fd_sc_hd__buf_2
xbuf_key5 key_in5 0 0 vdd vdd key5 sky130_fd_sc_hd__buf_2
xbuf_key6 key_in6 0 0 vdd vdd key6 sky130_fd_sc_hd__buf_2
xbuf_key7 key_in7 0 0 vdd vdd key7 sky130_fd_sc_hd__buf_2
xbuf_key8 key_in8 0 0 vdd vdd key8 sky130_fd_sc_hd__buf_2
xbuf_key9 key_in9 0 0 vdd vdd key9 sky130_fd_sc_hd__buf_2
xbuf_key10 key_in10 0 0 vdd vdd key10 sky130_fd_sc_hd__buf_2
xbuf_key11 key_in11 0 0 vdd vdd key11 sky130_fd_sc_hd__buf_2
xbuf_key12 key_in12 0 0 vdd vdd key12 sky130_fd_sc_hd__buf_2
xbuf_key13 key_in13 0 0 vdd vdd key13 sky130_fd_sc_hd__buf_2
xbuf_key14 key_in14 0 0 vdd vdd key14 sky130_fd_sc_hd__buf_2
xbuf_key15 key_in15 0 0 vdd vdd key15 sky130_fd_sc_hd__buf_2

* reset, then writes of 0xb3a2 at 8 ns and 0x33a2 at 72 ns
vrst_in rst_in 0 pwl(
+ 0 {vdd} 6n {vdd} 6.1n 0)
vwsel_in wsel_in 0 pwl(
+ 0 0 8n 0 8.1n {vdd} 24n {vdd} 24.1n 0 72n 0 72.1n {vdd} 88n {vdd} 88.1n 0)
vwe_in we_in 0 pwl(
+ 0 0 12n 0 12.1n {vdd} 20n {vdd} 20.1n 0 76n 0 76.1n {vdd} 84n {vdd} 84.1n 0)

* searches every 8 ns from 24 ns: hit, misses in bits 0, 1 and 2, hit, bit-15 miss,
* then after the rewrite: hit, bit-15 miss, every bit missing, hit
vreq_in req_in 0 pwl(
+ 0 0 24n 0 24.1n {vdd} 28n {vdd} 28.1n 0 32n 0 32.1n {vdd} 36n {vdd} 36.1n 0 40n 0 40.1n {vdd}
+ 44n {vdd} 44.1n 0 48n 0 48.1n {vdd} 52n {vdd} 52.1n 0 56n 0 56.1n {vdd} 60n {vdd} 60.1n 0 64n 0
+ 64.1n {vdd} 68n {vdd} 68.1n 0 88n 0 88.1n {vdd} 92n {vdd} 92.1n 0 96n 0 96.1n {vdd} 100n {vdd}
+ 100.1n 0 104n 0 104.1n {vdd} 108n {vdd} 108.1n 0 112n 0 112.1n {vdd} 116n {vdd} 116.1n 0)

* Evaluation ends where the strobe crosses half supply, 3.6 ns after each request, and ml is
* read there. At ss the slowest single miss (bit 15) is below 0.2 vdd about 0.38 ns earlier.
vstb_in stb_in 0 pwl(
+ 0 0 27.6n 0 27.7n {vdd} 27.9n {vdd} 28n 0 35.6n 0 35.7n {vdd} 35.9n {vdd} 36n 0 43.6n 0
+ 43.7n {vdd} 43.9n {vdd} 44n 0 51.6n 0 51.7n {vdd} 51.9n {vdd} 52n 0 59.6n 0 59.7n {vdd}
+ 59.9n {vdd} 60n 0 67.6n 0 67.7n {vdd} 67.9n {vdd} 68n 0 91.6n 0 91.7n {vdd} 91.9n {vdd} 92n 0
+ 99.6n 0 99.7n {vdd} 99.9n {vdd} 100n 0 107.6n 0 107.7n {vdd} 107.9n {vdd} 108n 0 115.6n 0
+ 115.7n {vdd} 115.9n {vdd} 116n 0)
vdone_in done_in 0 pwl(
+ 0 0 28n 0 28.1n {vdd} 28.5n {vdd} 28.6n 0 36n 0 36.1n {vdd} 36.5n {vdd} 36.6n 0 44n 0 44.1n {vdd}
+ 44.5n {vdd} 44.6n 0 52n 0 52.1n {vdd} 52.5n {vdd} 52.6n 0 60n 0 60.1n {vdd} 60.5n {vdd} 60.6n 0
+ 68n 0 68.1n {vdd} 68.5n {vdd} 68.6n 0 92n 0 92.1n {vdd} 92.5n {vdd} 92.6n 0 100n 0 100.1n {vdd}
+ 100.5n {vdd} 100.6n 0 108n 0 108.1n {vdd} 108.5n {vdd} 108.6n 0 116n 0 116.1n {vdd} 116.5n {vdd}
+ 116.6n 0)

* key, also the write data
vkey_in0 key_in0 0 pwl(
+ 0 0 32n 0 32.1n {vdd} 40n {vdd} 40.1n 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0)
vkey_in1 key_in1 0 pwl(
+ 0 {vdd} 40n {vdd} 40.1n 0 48n 0 48.1n {vdd} 104n {vdd} 104.1n 0 112n 0 112.1n {vdd})
vkey_in2 key_in2 0 pwl(
+ 0 0 48n 0 48.1n {vdd} 56n {vdd} 56.1n 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0)
vkey_in3 key_in3 0 pwl(
+ 0 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0)
vkey_in4 key_in4 0 pwl(
+ 0 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0)
vkey_in5 key_in5 0 pwl(
+ 0 {vdd} 104n {vdd} 104.1n 0 112n 0 112.1n {vdd})
vkey_in6 key_in6 0 pwl(
+ 0 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0)
vkey_in7 key_in7 0 pwl(
+ 0 {vdd} 104n {vdd} 104.1n 0 112n 0 112.1n {vdd})
vkey_in8 key_in8 0 pwl(
+ 0 {vdd} 104n {vdd} 104.1n 0 112n 0 112.1n {vdd})
vkey_in9 key_in9 0 pwl(
+ 0 {vdd} 104n {vdd} 104.1n 0 112n 0 112.1n {vdd})
vkey_in10 key_in10 0 pwl(
+ 0 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0)
vkey_in11 key_in11 0 pwl(
+ 0 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0)
vkey_in12 key_in12 0 pwl(
+ 0 {vdd} 104n {vdd} 104.1n 0 112n 0 112.1n {vdd})
vkey_in13 key_in13 0 pwl(
+ 0 {vdd} 104n {vdd} 104.1n 0 112n 0 112.1n {vdd})
vkey_in14 key_in14 0 pwl(
+ 0 0 104n 0 104.1n {vdd} 112n {vdd} 112.1n 0)
vkey_in15 key_in15 0 pwl(
+ 0 {vdd} 64n {vdd} 64.1n 0 96n 0 96.1n {vdd} 112n {vdd} 112.1n 0)

* every cell starts at the complement of the first write, so that the write flips all sixteen
.ic v(xrow.xbit0.d)={vdd} v(xrow.xbit0.db)=0 v(xrow.xbit1.d)=0 v(xrow.xbit1.db)={vdd} v(xrow.xbit2.d)={vdd} v(xrow.xbit2.db)=0 v(xrow.xbit3.d)={vdd} v(xrow.xbit3.db)=0
.ic v(xrow.xbit4.d)={vdd} v(xrow.xbit4.db)=0 v(xrow.xbit5.d)=0 v(xrow.xbit5.db)={vdd} v(xrow.xbit6.d)={vdd} v(xrow.xbit6.db)=0 v(xrow.xbit7.d)=0 v(xrow.xbit7.db)={vdd}
.ic v(xrow.xbit8.d)=0 v(xrow.xbit8.db)={vdd} v(xrow.xbit9.d)=0 v(xrow.xbit9.db)={vdd} v(xrow.xbit10.d)={vdd} v(xrow.xbit10.db)=0 v(xrow.xbit11.d)={vdd} v(xrow.xbit11.db)=0
.ic v(xrow.xbit12.d)=0 v(xrow.xbit12.db)={vdd} v(xrow.xbit13.d)=0 v(xrow.xbit13.db)={vdd} v(xrow.xbit14.d)={vdd} v(xrow.xbit14.db)=0 v(xrow.xbit15.d)=0 v(xrow.xbit15.db)={vdd}

.option klu
.control
set num_threads=1
save v(req) v(stb) v(nsl_en) v(ml) v(xrow.xbit0.d) v(xrow.xbit1.d) v(xrow.xbit2.d) v(xrow.xbit3.d) v(xrow.xbit4.d) v(xrow.xbit5.d) v(xrow.xbit6.d) v(xrow.xbit7.d)
save v(xrow.xbit8.d) v(xrow.xbit9.d) v(xrow.xbit10.d) v(xrow.xbit11.d) v(xrow.xbit12.d) v(xrow.xbit13.d) v(xrow.xbit14.d) v(xrow.xbit15.d)
tran 20p 120n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata row.dat v(req) v(stb) v(nsl_en) v(ml) v(xrow.xbit0.d) v(xrow.xbit1.d) v(xrow.xbit2.d) v(xrow.xbit3.d) v(xrow.xbit4.d) v(xrow.xbit5.d) v(xrow.xbit6.d) v(xrow.xbit7.d) v(xrow.xbit8.d) v(xrow.xbit9.d) v(xrow.xbit10.d) v(xrow.xbit11.d) v(xrow.xbit12.d) v(xrow.xbit13.d) v(xrow.xbit14.d) v(xrow.xbit15.d)
.endc
.end
