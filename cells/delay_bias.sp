.subckt delay_bias bias_en rst bias vdd vss

* enable, bias_en and not rst
xrst_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xrst_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xen_pa enable_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xen_pb enable_n rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xen_na enable_n bias_en enable_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series
xen_nb enable_s rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series

* bias to vdd while enabled
* The starved devices are long nmos, so with their gates at vdd each stage draws the current
* of an nmos with its gate at vdd, and nothing draws current while the line waits.
xout_p bias enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 15 starved gates and 7 fF of wire well inside the lead, 0.18 long to cut idle leakage at ff
xout_n bias enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the starved gates at ground between searches

.ends
