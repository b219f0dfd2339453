.subckt nor_cell wl bl blb sl slb ml vdd vss

* storage
xpu_d d db vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long pull-up eases writes and cuts standby leakage
xpu_db db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long pull-up eases writes and cuts standby leakage
xpd_d d db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no read through the access devices
xpd_db db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no read through the access devices
xax_d bl wl d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; overpowers the long pull-up on a write
xax_db blb wl db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; overpowers the long pull-up on a write

* compare, search device next to the match line
xsearch_1 ml sl mid_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeps search-line energy low
xdata_1 mid_1 db vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; key 1 against stored 0, wider than the search device so a single miss leads the replica
xsearch_0 ml slb mid_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeps search-line energy low
xdata_0 mid_0 d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; key 0 against stored 1, wider than the search device so a single miss leads the replica

.ends nor_cell
