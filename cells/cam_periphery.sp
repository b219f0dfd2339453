.include ../benches/array_loads.sp

.subckt cam_periphery vdd_esl vdd_nsl vdd_write vdd_ctrl vdd_timing vdd_flag vss rst req we
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ code0 code1 code2 code3
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 rflag
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 rml
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ pre_b active

* sequencing
xctrl rst req done we dis pre_b nsl_en delay_start bias_en active we_hold vdd_ctrl vss ctrl
xbias bias_en rst bias vdd_timing vss delay_bias
xdelay delay_start code0 code1 code2 code3 bias tap vdd_timing vss delay_line
xstrobe tap stb done vdd_timing vss strobe_driver

* wire of the lines that span every row or column, from the extracted array_top and the floorplan
xspine dis stb pre_b active nsl_en we_hold delay_start bias vss spine_loads

* energizer search lines
xesl0 key0 sl0 slb0 vdd_esl vss esl_driver
xesl1 key1 sl1 slb1 vdd_esl vss esl_driver
xesl2 key2 sl2 slb2 vdd_esl vss esl_driver

* match-line search lines
xsl3 key3 nsl_en sl3 slb3 vdd_nsl vss sl_driver
xsl4 key4 nsl_en sl4 slb4 vdd_nsl vss sl_driver
xsl5 key5 nsl_en sl5 slb5 vdd_nsl vss sl_driver
xsl6 key6 nsl_en sl6 slb6 vdd_nsl vss sl_driver
xsl7 key7 nsl_en sl7 slb7 vdd_nsl vss sl_driver
xsl8 key8 nsl_en sl8 slb8 vdd_nsl vss sl_driver
xsl9 key9 nsl_en sl9 slb9 vdd_nsl vss sl_driver
xsl10 key10 nsl_en sl10 slb10 vdd_nsl vss sl_driver
xsl11 key11 nsl_en sl11 slb11 vdd_nsl vss sl_driver
xsl12 key12 nsl_en sl12 slb12 vdd_nsl vss sl_driver
xsl13 key13 nsl_en sl13 slb13 vdd_nsl vss sl_driver
xsl14 key14 nsl_en sl14 slb14 vdd_nsl vss sl_driver
xsl15 key15 nsl_en sl15 slb15 vdd_nsl vss sl_driver

* bit lines
xbl0 key0 we_hold bl0 blb0 vdd_write vss bl_driver
xbl1 key1 we_hold bl1 blb1 vdd_write vss bl_driver
xbl2 key2 we_hold bl2 blb2 vdd_write vss bl_driver
xbl3 key3 we_hold bl3 blb3 vdd_write vss bl_driver
xbl4 key4 we_hold bl4 blb4 vdd_write vss bl_driver
xbl5 key5 we_hold bl5 blb5 vdd_write vss bl_driver
xbl6 key6 we_hold bl6 blb6 vdd_write vss bl_driver
xbl7 key7 we_hold bl7 blb7 vdd_write vss bl_driver
xbl8 key8 we_hold bl8 blb8 vdd_write vss bl_driver
xbl9 key9 we_hold bl9 blb9 vdd_write vss bl_driver
xbl10 key10 we_hold bl10 blb10 vdd_write vss bl_driver
xbl11 key11 we_hold bl11 blb11 vdd_write vss bl_driver
xbl12 key12 we_hold bl12 blb12 vdd_write vss bl_driver
xbl13 key13 we_hold bl13 blb13 vdd_write vss bl_driver
xbl14 key14 we_hold bl14 blb14 vdd_write vss bl_driver
xbl15 key15 we_hold bl15 blb15 vdd_write vss bl_driver

* word lines
xwl0 wsel0 we wl0 vdd_write vss wl_driver
xwl1 wsel1 we wl1 vdd_write vss wl_driver
xwl2 wsel2 we wl2 vdd_write vss wl_driver
xwl3 wsel3 we wl3 vdd_write vss wl_driver
xwl4 wsel4 we wl4 vdd_write vss wl_driver
xwl5 wsel5 we wl5 vdd_write vss wl_driver
xwl6 wsel6 we wl6 vdd_write vss wl_driver
xwl7 wsel7 we wl7 vdd_write vss wl_driver
xwl8 wsel8 we wl8 vdd_write vss wl_driver
xwl9 wsel9 we wl9 vdd_write vss wl_driver
xwl10 wsel10 we wl10 vdd_write vss wl_driver
xwl11 wsel11 we wl11 vdd_write vss wl_driver
xwl12 wsel12 we wl12 vdd_write vss wl_driver
xwl13 wsel13 we wl13 vdd_write vss wl_driver
xwl14 wsel14 we wl14 vdd_write vss wl_driver
xwl15 wsel15 we wl15 vdd_write vss wl_driver

* flags
xflag0 ml0 dis stb match0 vdd_flag vss flag_latch
xflag1 ml1 dis stb match1 vdd_flag vss flag_latch
xflag2 ml2 dis stb match2 vdd_flag vss flag_latch
xflag3 ml3 dis stb match3 vdd_flag vss flag_latch
xflag4 ml4 dis stb match4 vdd_flag vss flag_latch
xflag5 ml5 dis stb match5 vdd_flag vss flag_latch
xflag6 ml6 dis stb match6 vdd_flag vss flag_latch
xflag7 ml7 dis stb match7 vdd_flag vss flag_latch
xflag8 ml8 dis stb match8 vdd_flag vss flag_latch
xflag9 ml9 dis stb match9 vdd_flag vss flag_latch
xflag10 ml10 dis stb match10 vdd_flag vss flag_latch
xflag11 ml11 dis stb match11 vdd_flag vss flag_latch
xflag12 ml12 dis stb match12 vdd_flag vss flag_latch
xflag13 ml13 dis stb match13 vdd_flag vss flag_latch
xflag14 ml14 dis stb match14 vdd_flag vss flag_latch
xflag15 ml15 dis stb match15 vdd_flag vss flag_latch
xflag_replica rml dis stb rflag vdd_flag vss flag_latch

.ends cam_periphery
