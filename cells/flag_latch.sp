.subckt flag_latch ml dis stb match vdd vss

* set while strobed with the match line still high
xset_p1 set_b ml vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate load on the match line
xset_p2 set_b stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the shared strobe
xset_n1 set_b ml set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate load on the match line
xset_n2 set_mid stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on the shared strobe

* latch, q is the flag
* The row's clamp holds the match line at ground from done to the next request, so dis only
* resets the latch, through one nmos on q.
xrst q dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on dis, beats the 0.42/0.18 pull-up of q
xq_p1 q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, 0.18 long to cut its idle leakage
xq_p2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, 0.18 long to cut its idle leakage
xq_n1 q set_b q_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; series pair beats one pull-up
xq_n2 q_mid q_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; series pair beats one pull-up
xqb_p q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, 0.18 long to cut its idle leakage
xqb_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* output buffer keeps the pin load off the latch
xout_p match q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a 10 fF output route, 0.18 long to cut its idle leakage
xout_n match q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives a 10 fF output route

.ends flag_latch
