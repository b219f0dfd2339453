.subckt wl_driver wsel we wl vdd vss

* wl = wsel and we
xna_p1 wl_n wsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum-ratio nand
xna_p2 wl_n we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum-ratio nand
xna_n1 wl_n we wl_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, drives one inverter
xna_n2 wl_s wsel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, drives one inverter

* 32 access gates and 60 um of wire
xwl_p wl wl_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 30 fF word line up in 0.2 ns at tt, 0.18 long to cut its idle leakage
xwl_n wl wl_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; word line off before the bit lines are released

.ends wl_driver
