.subckt sl_driver key nsl_en sl slb vdd vss

* key complement
xinv_p key_b key vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static, minimum drive, 0.18 long to cut its idle leakage
xinv_n key_b key vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, minimum drive

* sl = key and nsl_en
xna_p1 sl_n key vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; falls only when search ends
xna_p2 sl_n nsl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; falls only when search ends
xna_n1 sl_n nsl_en sl_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; critical edge, drives the output pull-up
xna_n2 sl_s key vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; critical edge, drives the output pull-up
xsl_p sl sl_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 25 fF line at half supply in 0.35 ns at ss, 0.18 long to cut its idle leakage
xsl_n sl sl_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge is not timed

* slb = not key and nsl_en
xnb_p1 slb_n key_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; falls only when search ends
xnb_p2 slb_n nsl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; falls only when search ends
xnb_n1 slb_n nsl_en slb_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; critical edge, drives the output pull-up
xnb_n2 slb_s key_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; critical edge, drives the output pull-up
xslb_p slb slb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 25 fF line at half supply in 0.35 ns at ss, 0.18 long to cut its idle leakage
xslb_n slb slb_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge is not timed

.ends sl_driver
