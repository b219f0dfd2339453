.subckt ctrl rst req done we dis pre_b nsl_en delay_start bias_en active we_hold vdd vss

* input buffers
xreq_in_p req_b req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xreq_in_n req_b req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xreq_buf_p go req_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; drives the discharge gate and the first delay
xreq_buf_n go req_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the discharge gate and the first delay
xrst_in_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xrst_in_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* dis pulse, ended by three slow stages
* The row clamps hold every match line at ground until active rises, so dis only resets the flags.
xdis_d1_p dis_t1 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the pulse width
xdis_d1_n dis_t1 go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the pulse width
xdis_d2_p dis_t2 dis_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the pulse width
xdis_d2_n dis_t2 dis_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the pulse width
xdis_d3_p dis_end_b dis_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the pulse width
xdis_d3_n dis_end_b dis_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the pulse width
xdis_gate_pa dis_n go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulse while go is high and the delay has not caught up
xdis_gate_pb dis_n dis_end_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulse while go is high and the delay has not caught up
xdis_gate_na dis_n go dis_gate_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulse while go is high and the delay has not caught up
xdis_gate_nb dis_gate_s dis_end_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulse while go is high and the delay has not caught up
xdis_rst_pa dis_and dis_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rst holds the discharge on
xdis_rst_pb dis_and rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rst holds the discharge on
xdis_rst_na dis_and dis_n dis_rst_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rst holds the discharge on
xdis_rst_nb dis_rst_s rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; rst holds the discharge on
xdis_mid_p dis_mid_b dis_and vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; taper to the output stage
xdis_mid_n dis_mid_b dis_and vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; taper to the output stage
xdis_out_p dis dis_mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; full swing inside the short pulse at ss, 17 latch resets and 24 fF of spine, 0.18 long to cut idle leakage at ff
xdis_out_n dis dis_mid_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 17 latch resets and 24 fF of spine

* precharge window, after the dis pulse has ended
* The five timer stages are 0.5 um long so that a drawn match line reaches 0.85 vdd by the strobe at ss.
xpre_d0_p pre_start dis_end_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gap after the discharge pulse, sets the start of the window
xpre_d0_n pre_start dis_end_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gap after the discharge pulse, sets the start of the window
xpre_d0b_p pre_start_b pre_start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gap after the discharge pulse, sets the start of the window
xpre_d0b_n pre_start_b pre_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gap after the discharge pulse, sets the start of the window
xpre_d0c_p pre_go pre_start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gap after the discharge pulse, sets the start of the window
xpre_d0c_n pre_go pre_start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gap after the discharge pulse, sets the start of the window
xpre_d1_p pre_t1 pre_go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d1_n pre_t1 pre_go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d2_p pre_t2 pre_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d2_n pre_t2 pre_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d3_p pre_t3 pre_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d3_n pre_t3 pre_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d4_p pre_t4 pre_t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d4_n pre_t4 pre_t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d5_p pre_end_b pre_t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_d5_n pre_end_b pre_t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the window
xpre_gate_pa pre_n pre_go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low for the window, held high by rst
xpre_gate_pb pre_n pre_end_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low for the window, held high by rst
xpre_gate_pc pre_n rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low for the window, held high by rst
xpre_gate_na pre_n pre_go pre_gate_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low for the window, held high by rst
xpre_gate_nb pre_gate_s1 pre_end_b pre_gate_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low for the window, held high by rst
xpre_gate_nc pre_gate_s2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low for the window, held high by rst
xpre_mid_p pre_mid_b pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper to the output stage, 0.18 long to cut idle leakage at ff
xpre_mid_n pre_mid_b pre_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper to the output stage
xpre_out_p pre_b pre_mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 17 precharge gates of 2.52 um and 30 fF of spine, rising edge ends the window
xpre_out_n pre_b pre_mid_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 17 precharge gates of 2.52 um and 30 fF of spine, falling edge opens the window

* evaluate set pulse, one stage after the end of the precharge window
xeval_in_p eval_go pre_end_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; the load on pre_end_b that the timer was set with
xeval_in_n eval_go pre_end_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the load on pre_end_b that the timer was set with
xeval_d2_p eval_t1 eval_go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, the set pulse must outlast the latch flip
xeval_d2_n eval_t1 eval_go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, the set pulse must outlast the latch flip
xeval_d3_p eval_t2 eval_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, the set pulse must outlast the latch flip
xeval_d3_n eval_t2 eval_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, the set pulse must outlast the latch flip
xeval_d4_p eval_t3 eval_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, the set pulse must outlast the latch flip
xeval_d4_n eval_t3 eval_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, the set pulse must outlast the latch flip
xeval_set_pa set_b eval_go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulse on the rising edge only
xeval_set_pb set_b eval_t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulse on the rising edge only
xeval_set_na set_b eval_go eval_set_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; timed edge, drives the nsl_en pull-up
xeval_set_nb eval_set_s eval_t3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; timed edge, drives the nsl_en pull-up

* nsl_en latch, cleared by done or rst
* nsl_en is the latch's own node, so the set pulse raises it in one stage, about when pre_b rises,
* and the search lines follow two stages later, once the precharge devices are off.
xclear_pa reset_b done clear_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xclear_pb clear_s rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xclear_na reset_b done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xclear_nb reset_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xnsl_set_p nsl_en set_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; 13 footers of 1.0 um, 26 pull-ups of 0.42 um and 12 fF of wire, search lines at half supply 0.29 ns after pre_b at ss, 0.18 long to cut idle leakage at ff
xnsl_hold_p nsl_en q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the line after the set pulse, 0.18 long to cut idle leakage at ff
xnsl_na nsl_en set_b nsl_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge after the strobe
xnsl_nb nsl_s q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; return edge after the strobe
xlatch_qb_pa q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross-coupled nand
xlatch_qb_pb q_b nsl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross-coupled nand
xlatch_qb_na q_b reset_b latch_qb_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; cross-coupled nand
xlatch_qb_nb latch_qb_s nsl_en vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; cross-coupled nand
xlatch_q_p q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; copy of nsl_en for the delay-line start
xlatch_q_n q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of nsl_en for the delay-line start

* search in flight, set by the discharge pulse and cleared by done or rst
xarm_pa armed dis_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross-coupled nand
xarm_pb armed armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross-coupled nand
xarm_na armed dis_n arm_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; cross-coupled nand
xarm_nb arm_s armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; cross-coupled nand
xarmb_pa armed_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross-coupled nand
xarmb_pb armed_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross-coupled nand
xarmb_na armed_b reset_b armb_s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; cross-coupled nand
xarmb_nb armb_s armed vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; cross-coupled nand

* delay-line start, delay_start = armed and (early or nsl_en latch)
* The line starts two timer stages before the end of the precharge window, so that code 0
* strobes a step or more before the replica crosses at every corner. The nsl_en latch holds
* the start once the request has fallen, and done clears it with nsl_en.
xearly_p early pre_t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small load on the timer node
xearly_n early pre_t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on the timer node
xstart_pa start_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; release edge only
xstart_pb start_n early start_ps vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, release edge only
xstart_pc start_ps q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, release edge only
xstart_na start_n armed start_ns vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; timed edge through two devices
xstart_nb start_ns early vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; timed edge through two devices
xstart_nc start_ns q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; holds the start once the request falls
xstart_out_p delay_start start_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.2 ps=10.2 ; stage, reset and mux inputs of the delay line, 0.18 long to cut idle leakage at ff
xstart_out_n delay_start start_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stage, reset and mux inputs of the delay line

* delay-line bias, bias_en = armed and (pre_go or nsl_en latch)
* The bias rises with the precharge window, three timer stages ahead of the line, and falls
* with the start when done clears armed.
xbias_gate_pa bias_en_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xbias_gate_pb bias_en_n pre_go bias_gate_ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair
xbias_gate_pc bias_gate_ps q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair
xbias_gate_na bias_en_n armed bias_gate_ns vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series
xbias_gate_nb bias_gate_ns pre_go vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series
xbias_gate_nc bias_gate_ns q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; holds the bias once the request falls
xbias_out_p bias_en bias_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one bias block, 0.18 long to cut idle leakage at ff
xbias_out_n bias_en bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one bias block

* row clamps follow the search in flight
xbias_in_p bias_n armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; drives two output stages
xbias_in_n bias_n armed vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives two output stages
xactive_p active bias_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 17 clamp nand inputs of 0.84 um and 30 fF of spine, 0.18 long to cut idle leakage at ff
xactive_n active bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; return edge after done

* bit-line hold, a copy of we delayed past the far word-line fall
xwe_in_p we_b we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xwe_in_n we_b we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xwe_d1_p we_t1 we_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d1_n we_t1 we_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d2_p we_t2 we_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d2_n we_t2 we_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d3_p we_t3 we_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d3_n we_t3 we_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d4_p we_t4 we_t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d4_n we_t4 we_t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d5_p we_late we_t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xwe_d5_n we_late we_t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the hold
xhold_or_pa hold_n we hold_or_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xhold_or_pb hold_or_s we_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
xhold_or_na hold_n we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xhold_or_nb hold_n we_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xhold_mid_p hold_mid_b hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper to the output stage
xhold_mid_n hold_mid_b hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; taper to the output stage
xhold_mid2_p hold_mid_c hold_mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; taper to the output stage
xhold_mid2_n hold_mid_c hold_mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper to the output stage
xhold_out_p we_hold hold_mid_c vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 48 bit-line driver gates, 54 um in all, and 60 um of wire, 0.18 long to cut idle leakage at ff
xhold_out_n we_hold hold_mid_c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 48 bit-line driver gates, 54 um in all, and 60 um of wire

.ends ctrl
