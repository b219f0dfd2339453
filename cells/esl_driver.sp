.subckt esl_driver key sl slb vdd vss

* key complement
xin_p key_b key vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the sl output stage, 0.18 long to cut idle leakage at ff
xin_n key_b key vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the sl output stage

* outputs, 16 pass gates with their miss nodes and energizer gates, and 60 um of wire each
* slb is driven straight from the key pin, so sl follows one stage later.
xsl_p sl key_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.2 ps=10.2 ; 50 fF, en settles inside the dis pulse at ss, 0.18 long to cut idle leakage at ff
xsl_n sl key_b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 fF, en settles inside the dis pulse at ss
xslb_p slb key vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.2 ps=10.2 ; 50 fF, en settles inside the dis pulse at ss, 0.18 long to cut idle leakage at ff
xslb_n slb key vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 fF, en settles inside the dis pulse at ss

.ends esl_driver
