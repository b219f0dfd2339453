.subckt word_row ml wl pre_b active
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd vss

* energizer bits
xbit0 wl bl0 blb0 sl0 slb0 miss0 vdd vss xor_cell
xbit1 wl bl1 blb1 sl1 slb1 miss1 vdd vss xor_cell
xbit2 wl bl2 blb2 sl2 slb2 miss2 vdd vss xor_cell

* energizer and precharge
xenergizer miss0 miss1 miss2 en vdd vss energizer
xprecharge ml pre_b en vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; two fingers, the drawn match line reaches 0.85 vdd by the strobe at ss

* keeper restores the match line after charge sharing into the cell stacks
xkeep_inv_p ml_b ml vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the match line
xkeep_inv_n ml_b ml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the match line
xkeeper ml ml_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, a single miss still wins by about 7 to 1 at ss

* an energizer miss, or no search in flight, holds the match line low
xclamp_pa en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static during a search
xclamp_pb en_b active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static during a search
xclamp_na en_b en clamp_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; releases the clamp inside the discharge pulse
xclamp_nb clamp_s active vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; releases the clamp inside the discharge pulse
xclamp ml en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sinks the charge of twelve stack nodes well below half supply

* match-line bits
xbit3 wl bl3 blb3 sl3 slb3 ml vdd vss nor_cell
xbit4 wl bl4 blb4 sl4 slb4 ml vdd vss nor_cell
xbit5 wl bl5 blb5 sl5 slb5 ml vdd vss nor_cell
xbit6 wl bl6 blb6 sl6 slb6 ml vdd vss nor_cell
xbit7 wl bl7 blb7 sl7 slb7 ml vdd vss nor_cell
xbit8 wl bl8 blb8 sl8 slb8 ml vdd vss nor_cell
xbit9 wl bl9 blb9 sl9 slb9 ml vdd vss nor_cell
xbit10 wl bl10 blb10 sl10 slb10 ml vdd vss nor_cell
xbit11 wl bl11 blb11 sl11 slb11 ml vdd vss nor_cell
xbit12 wl bl12 blb12 sl12 slb12 ml vdd vss nor_cell
xbit13 wl bl13 blb13 sl13 slb13 ml vdd vss nor_cell
xbit14 wl bl14 blb14 sl14 slb14 ml vdd vss nor_cell
xbit15 wl bl15 blb15 sl15 slb15 ml vdd vss nor_cell

.ends word_row
