.subckt sl_driver key nsl_en sl slb vdd vss

* key complement
xinv_p key_b key vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, two nand inputs, 0.18 long to cut its idle leakage
xinv_n key_b key vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, two nand inputs

* shared nsl_en footer
* Only one of key and key_b is high, so the two nands can share the device that nsl_en drives.
xfoot foot nsl_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; critical edge, the only nsl_en gate on it

* sl = key and nsl_en
xna_p1 sl_n key vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, holds sl_n while key is low
xna_p2 sl_n nsl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; return edge, light on nsl_en
xna_n sl_n key foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; critical edge, in series with the footer
xsl_p sl sl_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 33 fF line, half supply within 0.35 ns of pre_b at ss, 0.18 long to cut its idle leakage
xsl_n sl sl_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; return edge, small to limit the crowbar as sl_n rises

* slb = not key and nsl_en
xnb_p1 slb_n key_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, holds slb_n while key_b is low
xnb_p2 slb_n nsl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; return edge, light on nsl_en
xnb_n slb_n key_b foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; critical edge, in series with the footer
xslb_p slb slb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 33 fF line, half supply within 0.35 ns of pre_b at ss, 0.18 long to cut its idle leakage
xslb_n slb slb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; return edge, small to limit the crowbar as slb_n rises

.ends sl_driver
