.subckt energizer miss0 miss1 miss2 en vdd vss

* series pull-up sources the row's precharge
xpu_0 vdd miss0 stack_0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series carry the whole match-line charge
xpu_1 stack_0 miss1 stack_1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series carry the whole match-line charge
xpu_2 stack_1 miss2 en vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; three in series carry the whole match-line charge

* any miss grounds en
xpd_0 en miss0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en must fall within the discharge phase only
xpd_1 en miss1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en must fall within the discharge phase only
xpd_2 en miss2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; en must fall within the discharge phase only

.ends energizer
