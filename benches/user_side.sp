* user-side key and word selects through kit buffers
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
xbuf_wsel0 wsel_in0 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
xbuf_wsel1 wsel_in1 0 0 vdd vdd wsel1 sky130_fd_sc_hd__buf_2
xbuf_wsel2 wsel_in2 0 0 vdd vdd wsel2 sky130_fd_sc_hd__buf_2
xbuf_wsel3 wsel_in3 0 0 vdd vdd wsel3 sky130_fd_sc_hd__buf_2
xbuf_wsel4 wsel_in4 0 0 vdd vdd wsel4 sky130_fd_sc_hd__buf_2
xbuf_wsel5 wsel_in5 0 0 vdd vdd wsel5 sky130_fd_sc_hd__buf_2
xbuf_wsel6 wsel_in6 0 0 vdd vdd wsel6 sky130_fd_sc_hd__buf_2
xbuf_wsel7 wsel_in7 0 0 vdd vdd wsel7 sky130_fd_sc_hd__buf_2
xbuf_wsel8 wsel_in8 0 0 vdd vdd wsel8 sky130_fd_sc_hd__buf_2
xbuf_wsel9 wsel_in9 0 0 vdd vdd wsel9 sky130_fd_sc_hd__buf_2
xbuf_wsel10 wsel_in10 0 0 vdd vdd wsel10 sky130_fd_sc_hd__buf_2
xbuf_wsel11 wsel_in11 0 0 vdd vdd wsel11 sky130_fd_sc_hd__buf_2
xbuf_wsel12 wsel_in12 0 0 vdd vdd wsel12 sky130_fd_sc_hd__buf_2
xbuf_wsel13 wsel_in13 0 0 vdd vdd wsel13 sky130_fd_sc_hd__buf_2
xbuf_wsel14 wsel_in14 0 0 vdd vdd wsel14 sky130_fd_sc_hd__buf_2
xbuf_wsel15 wsel_in15 0 0 vdd vdd wsel15 sky130_fd_sc_hd__buf_2

* output routes
cmatch0 match0 0 10f
cmatch1 match1 0 10f
cmatch2 match2 0 10f
cmatch3 match3 0 10f
cmatch4 match4 0 10f
cmatch5 match5 0 10f
cmatch6 match6 0 10f
cmatch7 match7 0 10f
cmatch8 match8 0 10f
cmatch9 match9 0 10f
cmatch10 match10 0 10f
cmatch11 match11 0 10f
cmatch12 match12 0 10f
cmatch13 match13 0 10f
cmatch14 match14 0 10f
cmatch15 match15 0 10f
crflag rflag 0 10f
