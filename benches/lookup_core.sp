* cam_core with word 15, the replica row and the bit-15 column as transistors.
* Each other line carries the cells it would hold as one load device of their summed width, and
* the wire capacitance of a word inside the extracted array_top (benches/array_loads.sp).
.include array_loads.sp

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

* words 0 to 14, lumped, with the wire of every line they share (bit 15's column included)
xloads wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ pre_b active vdd vss word_loads

.ends lookup_core
