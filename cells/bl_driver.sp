.subckt bl_driver key we_hold bl blb vdd vss

* key complement
xinv_p key_b key vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum drive, 0.18 long to cut its idle leakage
xinv_n key_b key vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum drive

* bl = not (we_hold and not key), idles high
xbl_p1 bl we_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the idle level between writes
xbl_p2 bl key_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the idle level between writes
xbl_n1 bl we_hold bl_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; pulls 15 fF low through the access device of a far cell
xbl_n2 bl_s key_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; pulls 15 fF low through the access device of a far cell

* blb = not (we_hold and key), idles high
xblb_p1 blb we_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the idle level between writes
xblb_p2 blb key vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the idle level between writes
xblb_n1 blb we_hold blb_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; pulls 15 fF low through the access device of a far cell
xblb_n2 blb_s key vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; pulls 15 fF low through the access device of a far cell

.ends bl_driver
