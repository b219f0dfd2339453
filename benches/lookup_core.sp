* cam_core with word 15, the replica row and the bit-15 column as transistors.
* Each other line carries the cells it would hold as one load device of their summed width, and
* the wire capacitance that the extracted word row gives them (benches/loads.py).
.subckt lookup_core vdd vss rst req we
+ key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ code0 code1 code2 code3
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 rflag

xperiphery vdd vdd vdd vdd vdd vdd vss rst req we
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
+ pre_b active cam_periphery

* far word and replica, drawn
* Their extracted netlists are flat, so a storage node is named as labelled (xbit3_d).
xword15 ml15 wl15 pre_b active
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd vss word_row
xreplica rml pre_b active
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd vss replica_row

* bit 15 of words 0 to 14
xcolumn0 wl0 bl15 blb15 sl15 slb15 ml0 vdd vss nor_cell
xcolumn1 wl1 bl15 blb15 sl15 slb15 ml1 vdd vss nor_cell
xcolumn2 wl2 bl15 blb15 sl15 slb15 ml2 vdd vss nor_cell
xcolumn3 wl3 bl15 blb15 sl15 slb15 ml3 vdd vss nor_cell
xcolumn4 wl4 bl15 blb15 sl15 slb15 ml4 vdd vss nor_cell
xcolumn5 wl5 bl15 blb15 sl15 slb15 ml5 vdd vss nor_cell
xcolumn6 wl6 bl15 blb15 sl15 slb15 ml6 vdd vss nor_cell
xcolumn7 wl7 bl15 blb15 sl15 slb15 ml7 vdd vss nor_cell
xcolumn8 wl8 bl15 blb15 sl15 slb15 ml8 vdd vss nor_cell
xcolumn9 wl9 bl15 blb15 sl15 slb15 ml9 vdd vss nor_cell
xcolumn10 wl10 bl15 blb15 sl15 slb15 ml10 vdd vss nor_cell
xcolumn11 wl11 bl15 blb15 sl15 slb15 ml11 vdd vss nor_cell
xcolumn12 wl12 bl15 blb15 sl15 slb15 ml12 vdd vss nor_cell
xcolumn13 wl13 bl15 blb15 sl15 slb15 ml13 vdd vss nor_cell
xcolumn14 wl14 bl15 blb15 sl15 slb15 ml14 vdd vss nor_cell

* wire loads of the bit-15 column cells, taken from the extracted word row (benches/loads.py)
cw_col_ml0 ml0 vss 1.20f
cw_col_wl0 wl0 vss 1.08f
cw_col_ml1 ml1 vss 1.20f
cw_col_wl1 wl1 vss 1.08f
cw_col_ml2 ml2 vss 1.20f
cw_col_wl2 wl2 vss 1.08f
cw_col_ml3 ml3 vss 1.20f
cw_col_wl3 wl3 vss 1.08f
cw_col_ml4 ml4 vss 1.20f
cw_col_wl4 wl4 vss 1.08f
cw_col_ml5 ml5 vss 1.20f
cw_col_wl5 wl5 vss 1.08f
cw_col_ml6 ml6 vss 1.20f
cw_col_wl6 wl6 vss 1.08f
cw_col_ml7 ml7 vss 1.20f
cw_col_wl7 wl7 vss 1.08f
cw_col_ml8 ml8 vss 1.20f
cw_col_wl8 wl8 vss 1.08f
cw_col_ml9 ml9 vss 1.20f
cw_col_wl9 wl9 vss 1.08f
cw_col_ml10 ml10 vss 1.20f
cw_col_wl10 wl10 vss 1.08f
cw_col_ml11 ml11 vss 1.20f
cw_col_wl11 wl11 vss 1.08f
cw_col_ml12 ml12 vss 1.20f
cw_col_wl12 wl12 vss 1.08f
cw_col_ml13 ml13 vss 1.20f
cw_col_wl13 wl13 vss 1.08f
cw_col_ml14 ml14 vss 1.20f
cw_col_wl14 wl14 vss 1.08f
cw_col_bl15 bl15 vss 17.17f
cw_col_blb15 blb15 vss 13.13f
cw_col_sl15 sl15 vss 19.56f
cw_col_slb15 slb15 vss 19.49f

* words 0 to 14, bits 0 to 14 of each word line: 30 access gates
xload_wl0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl0 wl0 vss 16.23f
xload_wl1 vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl1 wl1 vss 16.23f
xload_wl2 vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl2 wl2 vss 16.23f
xload_wl3 vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl3 wl3 vss 16.23f
xload_wl4 vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl4 wl4 vss 16.23f
xload_wl5 vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl5 wl5 vss 16.23f
xload_wl6 vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl6 wl6 vss 16.23f
xload_wl7 vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl7 wl7 vss 16.23f
xload_wl8 vss wl8 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl8 wl8 vss 16.23f
xload_wl9 vss wl9 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl9 wl9 vss 16.23f
xload_wl10 vss wl10 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl10 wl10 vss 16.23f
xload_wl11 vss wl11 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl11 wl11 vss 16.23f
xload_wl12 vss wl12 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl12 wl12 vss 16.23f
xload_wl13 vss wl13 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl13 wl13 vss 16.23f
xload_wl14 vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
cload_wl14 wl14 vss 16.23f

* words 0 to 14, match line: bits 3 to 14 search and clamp drains, precharge and keeper drains, keeper-inverter gates
xload_ml0 ml0 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n0 vss ml0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p0 vdd ml0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp0 ml0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml0 ml0 vss 14.36f
xload_ml1 ml1 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n1 vss ml1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p1 vdd ml1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp1 ml1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml1 ml1 vss 14.36f
xload_ml2 ml2 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n2 vss ml2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p2 vdd ml2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp2 ml2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml2 ml2 vss 14.36f
xload_ml3 ml3 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n3 vss ml3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p3 vdd ml3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp3 ml3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml3 ml3 vss 14.36f
xload_ml4 ml4 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n4 vss ml4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p4 vdd ml4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp4 ml4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml4 ml4 vss 14.36f
xload_ml5 ml5 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n5 vss ml5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p5 vdd ml5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp5 ml5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml5 ml5 vss 14.36f
xload_ml6 ml6 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n6 vss ml6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p6 vdd ml6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp6 ml6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml6 ml6 vss 14.36f
xload_ml7 ml7 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n7 vss ml7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p7 vdd ml7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp7 ml7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml7 ml7 vss 14.36f
xload_ml8 ml8 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n8 vss ml8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p8 vdd ml8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp8 ml8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml8 ml8 vss 14.36f
xload_ml9 ml9 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n9 vss ml9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p9 vdd ml9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp9 ml9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml9 ml9 vss 14.36f
xload_ml10 ml10 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n10 vss ml10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p10 vdd ml10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp10 ml10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml10 ml10 vss 14.36f
xload_ml11 ml11 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n11 vss ml11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p11 vdd ml11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp11 ml11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml11 ml11 vss 14.36f
xload_ml12 ml12 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n12 vss ml12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p12 vdd ml12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp12 ml12 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml12 ml12 vss 14.36f
xload_ml13 ml13 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n13 vss ml13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p13 vdd ml13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp13 ml13 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml13 ml13 vss 14.36f
xload_ml14 ml14 vss vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xload_mlg_n14 vss ml14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlg_p14 vdd ml14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_mlp14 ml14 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cload_ml14 ml14 vss 14.36f

* words 0 to 14, bit lines of bits 0 to 14: access drains
xload_bl0 bl0 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl0 bl0 vss 11.78f
xload_blb0 blb0 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb0 blb0 vss 16.81f
xload_bl1 bl1 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl1 bl1 vss 14.99f
xload_blb1 blb1 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb1 blb1 vss 16.79f
xload_bl2 bl2 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl2 bl2 vss 15.00f
xload_blb2 blb2 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb2 blb2 vss 16.79f
xload_bl3 bl3 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl3 bl3 vss 16.91f
xload_blb3 blb3 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb3 blb3 vss 17.18f
xload_bl4 bl4 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl4 bl4 vss 17.17f
xload_blb4 blb4 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb4 blb4 vss 17.18f
xload_bl5 bl5 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl5 bl5 vss 17.17f
xload_blb5 blb5 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb5 blb5 vss 17.18f
xload_bl6 bl6 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl6 bl6 vss 17.17f
xload_blb6 blb6 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb6 blb6 vss 17.18f
xload_bl7 bl7 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl7 bl7 vss 17.17f
xload_blb7 blb7 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb7 blb7 vss 17.18f
xload_bl8 bl8 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl8 bl8 vss 17.17f
xload_blb8 blb8 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb8 blb8 vss 17.18f
xload_bl9 bl9 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl9 bl9 vss 17.17f
xload_blb9 blb9 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb9 blb9 vss 17.18f
xload_bl10 bl10 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl10 bl10 vss 17.17f
xload_blb10 blb10 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb10 blb10 vss 17.18f
xload_bl11 bl11 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl11 bl11 vss 17.17f
xload_blb11 blb11 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb11 blb11 vss 17.18f
xload_bl12 bl12 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl12 bl12 vss 17.17f
xload_blb12 blb12 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb12 blb12 vss 17.18f
xload_bl13 bl13 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl13 bl13 vss 17.17f
xload_blb13 blb13 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb13 blb13 vss 17.18f
xload_bl14 bl14 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_bl14 bl14 vss 17.17f
xload_blb14 blb14 vss vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_blb14 blb14 vss 17.18f

* words 0 to 14, energizer search lines
* Every word holds the far word's bit, so all fifteen on transmission gates hang their miss
* nodes and energizer gates on the line that the far word's miss follows (stored 1: slb).
xload_ton_n0 slb0 vdd miss_load0 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_ton_p0 slb0 vss miss_load0 vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_toff_n0 sl0 vss miss_load0 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_toff_p0 sl0 vdd miss_load0 vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_en_p0 vdd miss_load0 vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98
xload_en_n0 vss miss_load0 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_miss0 miss_load0 vss 67.95f
cload_sl0 sl0 vss 26.10f
cload_slb0 slb0 vss 24.58f

xload_ton_n1 slb1 vdd miss_load1 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_ton_p1 slb1 vss miss_load1 vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_toff_n1 sl1 vss miss_load1 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_toff_p1 sl1 vdd miss_load1 vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_en_p1 vdd miss_load1 vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98
xload_en_n1 vss miss_load1 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_miss1 miss_load1 vss 83.05f
cload_sl1 sl1 vss 26.08f
cload_slb1 slb1 vss 24.59f

xload_ton_n2 sl2 vdd miss_load2 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_ton_p2 sl2 vss miss_load2 vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_toff_n2 slb2 vss miss_load2 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_toff_p2 slb2 vdd miss_load2 vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_en_p2 vdd miss_load2 vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98
xload_en_n2 vss miss_load2 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_miss2 miss_load2 vss 76.52f
cload_sl2 sl2 vss 26.10f
cload_slb2 slb2 vss 24.64f

* words 0 to 14, match-line search lines: search gates
xload_sl3 vss sl3 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl3 sl3 vss 19.55f
xload_slb3 vss slb3 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb3 slb3 vss 19.56f
xload_sl4 vss sl4 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl4 sl4 vss 19.56f
xload_slb4 vss slb4 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb4 slb4 vss 19.56f
xload_sl5 vss sl5 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl5 sl5 vss 19.56f
xload_slb5 vss slb5 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb5 slb5 vss 19.56f
xload_sl6 vss sl6 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl6 sl6 vss 19.56f
xload_slb6 vss slb6 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb6 slb6 vss 19.56f
xload_sl7 vss sl7 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl7 sl7 vss 19.56f
xload_slb7 vss slb7 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb7 slb7 vss 19.56f
xload_sl8 vss sl8 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl8 sl8 vss 19.56f
xload_slb8 vss slb8 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb8 slb8 vss 19.56f
xload_sl9 vss sl9 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl9 sl9 vss 19.56f
xload_slb9 vss slb9 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb9 slb9 vss 19.56f
xload_sl10 vss sl10 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl10 sl10 vss 19.56f
xload_slb10 vss slb10 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb10 slb10 vss 19.56f
xload_sl11 vss sl11 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl11 sl11 vss 19.56f
xload_slb11 vss slb11 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb11 slb11 vss 19.56f
xload_sl12 vss sl12 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl12 sl12 vss 19.56f
xload_slb12 vss slb12 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb12 slb12 vss 19.56f
xload_sl13 vss sl13 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl13 sl13 vss 19.56f
xload_slb13 vss slb13 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb13 slb13 vss 19.56f
xload_sl14 vss sl14 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_sl14 sl14 vss 19.56f
xload_slb14 vss slb14 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
cload_slb14 slb14 vss 19.56f

* words 0 to 14, clamp nand gates
xload_active_n vss active vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
xload_active_p vdd active vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18

* words 0 to 14, precharge gates
xload_pre vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 ad=10.962 as=10.962 pd=76.18 ps=76.18

.ends lookup_core
