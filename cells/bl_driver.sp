.subckt bl_driver key we_hold bl blb vdd vss

* write enable complement
xhold_p hold_b we_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum drive, 0.18 long to cut its idle leakage
xhold_n hold_b we_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum drive

* bl low = we_hold and not key
* The key reaches bl only through this nor, whose output stays low between writes. A key inverter
* in its place would switch with every search key, about 50 fJ a search on the write rail.
xlo_p1 lo_s key vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair
xlo_p2 bl_lo hold_b lo_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; off between writes, 0.18 long to cut its idle leakage
xlo_n1 bl_lo key vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlo_n2 bl_lo hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds bl_lo low between writes
xbl_p bl bl_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the idle level after a write
xbl_n bl bl_lo vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; pulls 15 fF low through the access device of a far cell, as the stacked pair of 1.26 um did

* blb = not (we_hold and key), idles high
xblb_p1 blb we_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the idle level between writes
xblb_p2 blb key vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the idle level between writes
xblb_n1 blb we_hold blb_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; pulls 15 fF low through the access device of a far cell
xblb_n2 blb_s key vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; pulls 15 fF low through the access device of a far cell

.ends bl_driver
