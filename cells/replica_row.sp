.subckt replica_row ml pre_b active
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ vdd vss

* energizer bits always match, so only the off pass-gate diffusion is kept
xpass0_1n slb0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass0_1p slb0 vdd vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass0_0n sl0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass0_0p sl0 vdd vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass1_1n slb1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass1_1p slb1 vdd vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass1_0n sl1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass1_0p sl1 vdd vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass2_1n slb2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass2_1p slb2 vdd vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass2_0n sl2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only
xpass2_0p sl2 vdd vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off, diffusion only

* energizer and precharge
xenergizer vss vss vss en vdd vss energizer
xprecharge ml pre_b en vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; same as a word row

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

* stack nodes charged as an exact hit leaves them
* A word that missed only in bit 15 straight after a hit keeps the nodes between its search and
* data devices at vdd - Vt, while the replica's would start empty and share charge off its match
* line. Each stack node is charged during precharge through an nmos from vdd, as the hit does.
xpre_inv_p pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 24 charger gates in the precharge window
xpre_inv_n pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 24 charger gates in the precharge window

* bits 3 to 14 never pull down
xsearch3_1 ml sl3 mid3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata3_1 mid3_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge3_1 vdd pre mid3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch3_0 ml slb3 mid3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata3_0 mid3_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge3_0 vdd pre mid3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch4_1 ml sl4 mid4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata4_1 mid4_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge4_1 vdd pre mid4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch4_0 ml slb4 mid4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata4_0 mid4_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge4_0 vdd pre mid4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch5_1 ml sl5 mid5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata5_1 mid5_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge5_1 vdd pre mid5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch5_0 ml slb5 mid5_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata5_0 mid5_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge5_0 vdd pre mid5_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch6_1 ml sl6 mid6_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata6_1 mid6_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge6_1 vdd pre mid6_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch6_0 ml slb6 mid6_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata6_0 mid6_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge6_0 vdd pre mid6_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch7_1 ml sl7 mid7_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata7_1 mid7_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge7_1 vdd pre mid7_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch7_0 ml slb7 mid7_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata7_0 mid7_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge7_0 vdd pre mid7_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch8_1 ml sl8 mid8_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata8_1 mid8_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge8_1 vdd pre mid8_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch8_0 ml slb8 mid8_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata8_0 mid8_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge8_0 vdd pre mid8_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch9_1 ml sl9 mid9_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata9_1 mid9_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge9_1 vdd pre mid9_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch9_0 ml slb9 mid9_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata9_0 mid9_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge9_0 vdd pre mid9_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch10_1 ml sl10 mid10_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata10_1 mid10_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge10_1 vdd pre mid10_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch10_0 ml slb10 mid10_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata10_0 mid10_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge10_0 vdd pre mid10_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch11_1 ml sl11 mid11_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata11_1 mid11_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge11_1 vdd pre mid11_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch11_0 ml slb11 mid11_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata11_0 mid11_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge11_0 vdd pre mid11_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch12_1 ml sl12 mid12_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata12_1 mid12_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge12_1 vdd pre mid12_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch12_0 ml slb12 mid12_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata12_0 mid12_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge12_0 vdd pre mid12_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch13_1 ml sl13 mid13_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata13_1 mid13_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge13_1 vdd pre mid13_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch13_0 ml slb13 mid13_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata13_0 mid13_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge13_0 vdd pre mid13_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch14_1 ml sl14 mid14_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata14_1 mid14_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge14_1 vdd pre mid14_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does
xsearch14_0 ml slb14 mid14_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata14_0 mid14_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data gate tied low
xcharge14_0 vdd pre mid14_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source follower stops at vdd - Vt, as the search device does

* bit 15 misses on either key
xsearch15_1 ml sl15 mid15_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata15_1 mid15_1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica lag, trimmed on the drawn tile against the boundary check at ss, 85 C
xsearch15_0 ml slb15 mid15_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in nor_cell
xdata15_0 mid15_0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica lag, trimmed on the drawn tile against the boundary check at ss, 85 C

.ends replica_row
