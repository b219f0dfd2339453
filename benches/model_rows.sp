towline-cam model bench, rows: the drawn word row and replica row with their drivers, ctrl and timing path

.include $ROOT/benches/array_loads.sp

* supplies, one a block group; the kit buffers, the lumped words and the bit-15 column on vdd
vdd vdd 0 {vdd}
vrail_word vdd_word 0 {vdd}
vrail_replica vdd_replica 0 {vdd}
vrail_esl vdd_esl 0 {vdd}
vrail_nsl vdd_nsl 0 {vdd}
vrail_bl vdd_bl 0 {vdd}
vrail_wl vdd_wl 0 {vdd}
vrail_ctrl vdd_ctrl 0 {vdd}
vrail_timing vdd_timing 0 {vdd}
vrail_flag vdd_flag 0 {vdd}

* sequencing and the timing path, at code 8
xctrl rst req done we dis pre_b nsl_en delay_start bias_en active we_hold vdd_ctrl 0 ctrl
xbias bias_en rst bias vdd_timing 0 delay_bias
xdelay delay_start 0 0 0 vdd bias tap vdd_timing 0 delay_line
xstrobe tap stb done vdd_timing 0 strobe_driver
xspine dis stb pre_b active nsl_en we_hold delay_start bias 0 spine_loads

* word 15 and the replica, drawn
xword15 ml15 wl15 pre_b active
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd_word 0 word_row
xreplica rml pre_b active
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd_replica 0 replica_row

* bit 15 of words 0 to 14
xcolumn0 0 bl15 blb15 sl15 slb15 ml0 vdd 0 nor_cell
xcolumn1 0 bl15 blb15 sl15 slb15 ml1 vdd 0 nor_cell
xcolumn2 0 bl15 blb15 sl15 slb15 ml2 vdd 0 nor_cell
xcolumn3 0 bl15 blb15 sl15 slb15 ml3 vdd 0 nor_cell
xcolumn4 0 bl15 blb15 sl15 slb15 ml4 vdd 0 nor_cell
xcolumn5 0 bl15 blb15 sl15 slb15 ml5 vdd 0 nor_cell
xcolumn6 0 bl15 blb15 sl15 slb15 ml6 vdd 0 nor_cell
xcolumn7 0 bl15 blb15 sl15 slb15 ml7 vdd 0 nor_cell
xcolumn8 0 bl15 blb15 sl15 slb15 ml8 vdd 0 nor_cell
xcolumn9 0 bl15 blb15 sl15 slb15 ml9 vdd 0 nor_cell
xcolumn10 0 bl15 blb15 sl15 slb15 ml10 vdd 0 nor_cell
xcolumn11 0 bl15 blb15 sl15 slb15 ml11 vdd 0 nor_cell
xcolumn12 0 bl15 blb15 sl15 slb15 ml12 vdd 0 nor_cell
xcolumn13 0 bl15 blb15 sl15 slb15 ml13 vdd 0 nor_cell
xcolumn14 0 bl15 blb15 sl15 slb15 ml14 vdd 0 nor_cell

* words 0 to 14, lumped, with the wire of every line they share
xloads 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ pre_b active vdd 0 word_loads

* energizer search lines
xesl0 key0 sl0 slb0 vdd_esl 0 esl_driver
xesl1 key1 sl1 slb1 vdd_esl 0 esl_driver
xesl2 key2 sl2 slb2 vdd_esl 0 esl_driver

* match-line search lines
xsl3 key3 nsl_en sl3 slb3 vdd_nsl 0 sl_driver
xsl4 key4 nsl_en sl4 slb4 vdd_nsl 0 sl_driver
xsl5 key5 nsl_en sl5 slb5 vdd_nsl 0 sl_driver
xsl6 key6 nsl_en sl6 slb6 vdd_nsl 0 sl_driver
xsl7 key7 nsl_en sl7 slb7 vdd_nsl 0 sl_driver
xsl8 key8 nsl_en sl8 slb8 vdd_nsl 0 sl_driver
xsl9 key9 nsl_en sl9 slb9 vdd_nsl 0 sl_driver
xsl10 key10 nsl_en sl10 slb10 vdd_nsl 0 sl_driver
xsl11 key11 nsl_en sl11 slb11 vdd_nsl 0 sl_driver
xsl12 key12 nsl_en sl12 slb12 vdd_nsl 0 sl_driver
xsl13 key13 nsl_en sl13 slb13 vdd_nsl 0 sl_driver
xsl14 key14 nsl_en sl14 slb14 vdd_nsl 0 sl_driver
xsl15 key15 nsl_en sl15 slb15 vdd_nsl 0 sl_driver

* bit lines, and the word line of word 15; the other word lines stay low
xbl0 key0 we_hold bl0 blb0 vdd_bl 0 bl_driver
xbl1 key1 we_hold bl1 blb1 vdd_bl 0 bl_driver
xbl2 key2 we_hold bl2 blb2 vdd_bl 0 bl_driver
xbl3 key3 we_hold bl3 blb3 vdd_bl 0 bl_driver
xbl4 key4 we_hold bl4 blb4 vdd_bl 0 bl_driver
xbl5 key5 we_hold bl5 blb5 vdd_bl 0 bl_driver
xbl6 key6 we_hold bl6 blb6 vdd_bl 0 bl_driver
xbl7 key7 we_hold bl7 blb7 vdd_bl 0 bl_driver
xbl8 key8 we_hold bl8 blb8 vdd_bl 0 bl_driver
xbl9 key9 we_hold bl9 blb9 vdd_bl 0 bl_driver
xbl10 key10 we_hold bl10 blb10 vdd_bl 0 bl_driver
xbl11 key11 we_hold bl11 blb11 vdd_bl 0 bl_driver
xbl12 key12 we_hold bl12 blb12 vdd_bl 0 bl_driver
xbl13 key13 we_hold bl13 blb13 vdd_bl 0 bl_driver
xbl14 key14 we_hold bl14 blb14 vdd_bl 0 bl_driver
xbl15 key15 we_hold bl15 blb15 vdd_bl 0 bl_driver
xwl15 wsel15 we wl15 vdd_wl 0 wl_driver

* flags
xflag0 ml0 dis stb match0 vdd_flag 0 flag_latch
xflag1 ml1 dis stb match1 vdd_flag 0 flag_latch
xflag2 ml2 dis stb match2 vdd_flag 0 flag_latch
xflag3 ml3 dis stb match3 vdd_flag 0 flag_latch
xflag4 ml4 dis stb match4 vdd_flag 0 flag_latch
xflag5 ml5 dis stb match5 vdd_flag 0 flag_latch
xflag6 ml6 dis stb match6 vdd_flag 0 flag_latch
xflag7 ml7 dis stb match7 vdd_flag 0 flag_latch
xflag8 ml8 dis stb match8 vdd_flag 0 flag_latch
xflag9 ml9 dis stb match9 vdd_flag 0 flag_latch
xflag10 ml10 dis stb match10 vdd_flag 0 flag_latch
xflag11 ml11 dis stb match11 vdd_flag 0 flag_latch
xflag12 ml12 dis stb match12 vdd_flag 0 flag_latch
xflag13 ml13 dis stb match13 vdd_flag 0 flag_latch
xflag14 ml14 dis stb match14 vdd_flag 0 flag_latch
xflag15 ml15 dis stb match15 vdd_flag 0 flag_latch
xflag_replica rml dis stb rflag vdd_flag 0 flag_latch
xnext_match15 match15 0 0 vdd vdd match15_out sky130_fd_sc_hd__buf_2
xnext_rflag rflag 0 0 vdd vdd rflag_out sky130_fd_sc_hd__buf_2

* inputs through kit buffers
xbuf_rst rst_in 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_req req_in 0 0 vdd vdd req sky130_fd_sc_hd__buf_2
xbuf_we we_in 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbuf_wsel15 wsel15_in 0 0 vdd vdd wsel15 sky130_fd_sc_hd__buf_2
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

* run = 0 holds req, we and wsel15 low, for the idle run after the searches
.param run=1

* reset, then a write of 0xb3a2 over its complement: key and wsel15 at 2 ns, we from 6 to 14 ns
vrst_in rst_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vwsel_in wsel15_in 0 pwl(0 0 2n 0 2.1n {vdd*run} 18n {vdd*run} 18.1n 0)
vwe_in we_in 0 pwl(0 0 6n 0 6.1n {vdd*run} 14n {vdd*run} 14.1n 0)

* searches at 18, 26, 34 and 42 ns: a hit, a miss in bit 15, a miss in bits 0 to 2, a hit
vreq_in req_in 0 pwl(0 0 18n 0 18.1n {vdd*run} 22n {vdd*run} 22.1n 0 26n 0 26.1n {vdd*run} 30n {vdd*run} 30.1n 0 34n 0 34.1n {vdd*run} 38n {vdd*run} 38.1n 0 42n 0 42.1n {vdd*run} 46n {vdd*run} 46.1n 0)

* key, also the write data
vkey_in0 key_in0 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 34n 0 34.1n {vdd} 42n {vdd} 42.1n 0)
vkey_in1 key_in1 0 pwl(0 0 2n 0 2.1n {vdd} 34n {vdd} 34.1n 0 42n 0 42.1n {vdd})
vkey_in2 key_in2 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 34n 0 34.1n {vdd} 42n {vdd} 42.1n 0)
vkey_in3 key_in3 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vkey_in4 key_in4 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vkey_in5 key_in5 0 pwl(0 0 2n 0 2.1n {vdd})
vkey_in6 key_in6 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vkey_in7 key_in7 0 pwl(0 0 2n 0 2.1n {vdd})
vkey_in8 key_in8 0 pwl(0 0 2n 0 2.1n {vdd})
vkey_in9 key_in9 0 pwl(0 0 2n 0 2.1n {vdd})
vkey_in10 key_in10 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vkey_in11 key_in11 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vkey_in12 key_in12 0 pwl(0 0 2n 0 2.1n {vdd})
vkey_in13 key_in13 0 pwl(0 0 2n 0 2.1n {vdd})
vkey_in14 key_in14 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vkey_in15 key_in15 0 pwl(0 0 2n 0 2.1n {vdd} 26n {vdd} 26.1n 0 42n 0 42.1n {vdd})

* every cell of word 15 starts at the complement of the write
.ic v(xword15.xbit0_d)={vdd} v(xword15.xbit0_db)=0 v(xword15.xbit1_d)=0 v(xword15.xbit1_db)={vdd} v(xword15.xbit2_d)={vdd} v(xword15.xbit2_db)=0 v(xword15.xbit3_d)={vdd} v(xword15.xbit3_db)=0
.ic v(xword15.xbit4_d)={vdd} v(xword15.xbit4_db)=0 v(xword15.xbit5_d)=0 v(xword15.xbit5_db)={vdd} v(xword15.xbit6_d)={vdd} v(xword15.xbit6_db)=0 v(xword15.xbit7_d)=0 v(xword15.xbit7_db)={vdd}
.ic v(xword15.xbit8_d)=0 v(xword15.xbit8_db)={vdd} v(xword15.xbit9_d)=0 v(xword15.xbit9_db)={vdd} v(xword15.xbit10_d)={vdd} v(xword15.xbit10_db)=0 v(xword15.xbit11_d)={vdd} v(xword15.xbit11_db)=0
.ic v(xword15.xbit12_d)=0 v(xword15.xbit12_db)={vdd} v(xword15.xbit13_d)=0 v(xword15.xbit13_db)={vdd} v(xword15.xbit14_d)={vdd} v(xword15.xbit14_db)=0 v(xword15.xbit15_d)=0 v(xword15.xbit15_db)={vdd}
.ic v(xcolumn0.d)=0 v(xcolumn0.db)={vdd} v(xcolumn1.d)=0 v(xcolumn1.db)={vdd} v(xcolumn2.d)=0 v(xcolumn2.db)={vdd} v(xcolumn3.d)=0 v(xcolumn3.db)={vdd}
.ic v(xcolumn4.d)=0 v(xcolumn4.db)={vdd} v(xcolumn5.d)=0 v(xcolumn5.db)={vdd} v(xcolumn6.d)=0 v(xcolumn6.db)={vdd} v(xcolumn7.d)=0 v(xcolumn7.db)={vdd}
.ic v(xcolumn8.d)=0 v(xcolumn8.db)={vdd} v(xcolumn9.d)=0 v(xcolumn9.db)={vdd} v(xcolumn10.d)=0 v(xcolumn10.db)={vdd} v(xcolumn11.d)=0 v(xcolumn11.db)={vdd}
.ic v(xcolumn12.d)=0 v(xcolumn12.db)={vdd} v(xcolumn13.d)=0 v(xcolumn13.db)={vdd} v(xcolumn14.d)=0 v(xcolumn14.db)={vdd}

.option klu
.control
set num_threads=1
save v(req) v(we) v(nsl_en) v(stb) v(ml15) v(rml) v(match15) v(xword15.xbit0_d) v(xword15.xbit1_d) v(xword15.xbit2_d) v(xword15.xbit3_d) v(xword15.xbit4_d)
save v(xword15.xbit5_d) v(xword15.xbit6_d) v(xword15.xbit7_d) v(xword15.xbit8_d) v(xword15.xbit9_d) v(xword15.xbit10_d) v(xword15.xbit11_d) v(xword15.xbit12_d) v(xword15.xbit13_d) v(xword15.xbit14_d) v(xword15.xbit15_d) i(vrail_word)
save i(vrail_replica) i(vrail_esl) i(vrail_nsl) i(vrail_bl) i(vrail_wl) i(vrail_ctrl) i(vrail_timing) i(vrail_flag)
tran 15p 50n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_rows.dat v(req) v(we) v(nsl_en) v(stb) v(ml15) v(rml) v(match15) v(xword15.xbit0_d) v(xword15.xbit1_d) v(xword15.xbit2_d) v(xword15.xbit3_d) v(xword15.xbit4_d) v(xword15.xbit5_d) v(xword15.xbit6_d) v(xword15.xbit7_d) v(xword15.xbit8_d) v(xword15.xbit9_d) v(xword15.xbit10_d) v(xword15.xbit11_d) v(xword15.xbit12_d) v(xword15.xbit13_d) v(xword15.xbit14_d) v(xword15.xbit15_d) i(vrail_word) i(vrail_replica) i(vrail_esl) i(vrail_nsl) i(vrail_bl) i(vrail_wl) i(vrail_ctrl) i(vrail_timing) i(vrail_flag)

* idle, clock stopped and data held, for the standby estimate
alterparam run=0
reset
save i(vrail_word) i(vrail_replica) i(vrail_esl) i(vrail_nsl) i(vrail_bl) i(vrail_wl) i(vrail_ctrl) i(vrail_timing) i(vrail_flag) v(req) v(we)
tran 20n 2u
wrdata model_rows_idle.dat i(vrail_word) i(vrail_replica) i(vrail_esl) i(vrail_nsl) i(vrail_bl) i(vrail_wl) i(vrail_ctrl) i(vrail_timing) i(vrail_flag) v(req) v(we)
.endc
.end
