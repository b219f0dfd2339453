delay line with bias and strobe driver, every code, three searches

.csparam vsup={vdd}

* one timing path as in the periphery
* Each path has its own ctrl, so the bias gets the same lead ahead of the start as in the
* macro, and the path's own done ends its bias and start.
.subckt timing_path rst req code0 code1 code2 code3 start bias_en stb done vdd vdd_ctrl vdd_load vss
xctrl rst req done vss dis pre_b nsl_en start bias_en active we_hold vdd_ctrl vss ctrl
xbias bias_en rst bias vdd vss delay_bias
xline start code0 code1 code2 code3 bias out vdd vss delay_line
xstrobe out stb done vdd vss strobe_driver
xload stb vdd_load vss flag_load
cw_start start vss 2f
cw_bias bias vss 3f
cw_stb stb vss 13.65f
cw_dis dis vss 60f
cw_pre pre_b vss 80f
cw_nsl nsl_en vss 90f
cw_active active vss 40f
.ends

* flag latch nand inputs and wire
.subckt flag_load line vdd vss
xn1 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp5 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp6 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp7 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn8 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp8 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn9 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp9 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn10 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp10 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn11 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp11 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp12 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn13 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp13 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn14 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp14 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn15 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp15 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn16 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp16 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn17 vss line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp17 vdd line vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire line vss 10f
.ends

* supplies and stimuli
vsupply vdd 0 {vdd}
vctrl vdd_ctrl 0 {vdd}
vload vdd_load 0 {vdd}
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
* three searches, then a quiet tail so the last check sees the slowest path idle
vreq req 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0
+ 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0)

* one path for each code
xpath0 rst req 0 0 0 0 start0 bias_en0 stb0 done0 vdd vdd_ctrl vdd_load 0 timing_path
xpath1 rst req vdd 0 0 0 start1 bias_en1 stb1 done1 vdd vdd_ctrl vdd_load 0 timing_path
xpath2 rst req 0 vdd 0 0 start2 bias_en2 stb2 done2 vdd vdd_ctrl vdd_load 0 timing_path
xpath3 rst req vdd vdd 0 0 start3 bias_en3 stb3 done3 vdd vdd_ctrl vdd_load 0 timing_path
xpath4 rst req 0 0 vdd 0 start4 bias_en4 stb4 done4 vdd vdd_ctrl vdd_load 0 timing_path
xpath5 rst req vdd 0 vdd 0 start5 bias_en5 stb5 done5 vdd vdd_ctrl vdd_load 0 timing_path
xpath6 rst req 0 vdd vdd 0 start6 bias_en6 stb6 done6 vdd vdd_ctrl vdd_load 0 timing_path
xpath7 rst req vdd vdd vdd 0 start7 bias_en7 stb7 done7 vdd vdd_ctrl vdd_load 0 timing_path
xpath8 rst req 0 0 0 vdd start8 bias_en8 stb8 done8 vdd vdd_ctrl vdd_load 0 timing_path
xpath9 rst req vdd 0 0 vdd start9 bias_en9 stb9 done9 vdd vdd_ctrl vdd_load 0 timing_path
xpath10 rst req 0 vdd 0 vdd start10 bias_en10 stb10 done10 vdd vdd_ctrl vdd_load 0 timing_path
xpath11 rst req vdd vdd 0 vdd start11 bias_en11 stb11 done11 vdd vdd_ctrl vdd_load 0 timing_path
xpath12 rst req 0 0 vdd vdd start12 bias_en12 stb12 done12 vdd vdd_ctrl vdd_load 0 timing_path
xpath13 rst req vdd 0 vdd vdd start13 bias_en13 stb13 done13 vdd vdd_ctrl vdd_load 0 timing_path
xpath14 rst req 0 vdd vdd vdd start14 bias_en14 stb14 done14 vdd vdd_ctrl vdd_load 0 timing_path
xpath15 rst req vdd vdd vdd vdd start15 bias_en15 stb15 done15 vdd vdd_ctrl vdd_load 0 timing_path

.control
set num_threads=1
let vhalf = vsup/2

* leakage with rst high and the bias off
op
let leak_na = -i(vsupply)*1e9/16
set leak = "$&leak_na"

save i(vsupply) v(req) v(start0) v(bias_en0) v(stb0) v(done0) v(xpath0.out) v(xpath0.bias) v(start1) v(bias_en1) v(stb1) v(done1) v(xpath1.out) v(xpath1.bias) v(start2) v(bias_en2) v(stb2) v(done2) v(xpath2.out) v(xpath2.bias) v(start3) v(bias_en3) v(stb3) v(done3) v(xpath3.out) v(xpath3.bias) v(start4) v(bias_en4) v(stb4) v(done4) v(xpath4.out) v(xpath4.bias) v(start5) v(bias_en5) v(stb5) v(done5) v(xpath5.out) v(xpath5.bias) v(start6) v(bias_en6) v(stb6) v(done6) v(xpath6.out) v(xpath6.bias) v(start7) v(bias_en7) v(stb7) v(done7) v(xpath7.out) v(xpath7.bias) v(start8) v(bias_en8) v(stb8) v(done8) v(xpath8.out) v(xpath8.bias) v(start9) v(bias_en9) v(stb9) v(done9) v(xpath9.out) v(xpath9.bias) v(start10) v(bias_en10) v(stb10) v(done10) v(xpath10.out) v(xpath10.bias) v(start11) v(bias_en11) v(stb11) v(done11) v(xpath11.out) v(xpath11.bias) v(start12) v(bias_en12) v(stb12) v(done12) v(xpath12.out) v(xpath12.bias) v(start13) v(bias_en13) v(stb13) v(done13) v(xpath13.out) v(xpath13.bias) v(start14) v(bias_en14) v(stb14) v(done14) v(xpath14.out) v(xpath14.bias) v(start15) v(bias_en15) v(stb15) v(done15) v(xpath15.out) v(xpath15.bias)
save v(xpath15.xline.slow1) v(xpath15.xline.foot1) v(xpath15.xline.tap1) v(xpath15.xline.slow2) v(xpath15.xline.foot2) v(xpath15.xline.tap2) v(xpath15.xline.slow3) v(xpath15.xline.foot3) v(xpath15.xline.tap3) v(xpath15.xline.slow4) v(xpath15.xline.foot4) v(xpath15.xline.tap4) v(xpath15.xline.slow5) v(xpath15.xline.foot5) v(xpath15.xline.tap5) v(xpath15.xline.slow6) v(xpath15.xline.foot6) v(xpath15.xline.tap6) v(xpath15.xline.slow7) v(xpath15.xline.foot7) v(xpath15.xline.tap7) v(xpath15.xline.slow8) v(xpath15.xline.foot8) v(xpath15.xline.tap8) v(xpath15.xline.slow9) v(xpath15.xline.foot9) v(xpath15.xline.tap9) v(xpath15.xline.slow10) v(xpath15.xline.foot10) v(xpath15.xline.tap10) v(xpath15.xline.slow11) v(xpath15.xline.foot11) v(xpath15.xline.tap11) v(xpath15.xline.slow12) v(xpath15.xline.foot12) v(xpath15.xline.tap12) v(xpath15.xline.slow13) v(xpath15.xline.foot13) v(xpath15.xline.tap13) v(xpath15.xline.slow14) v(xpath15.xline.foot14) v(xpath15.xline.tap14) v(xpath15.xline.slow15) v(xpath15.xline.foot15) v(xpath15.xline.tap15) v(xpath15.xline.wide0) v(xpath15.xline.wide1)
save v(xpath15.xstrobe.delay1) v(xpath15.xstrobe.delay2) v(xpath15.xstrobe.delay3) v(xpath15.xstrobe.delay4) v(xpath15.xstrobe.delay5) v(xpath15.xstrobe.delay6) v(xpath15.xstrobe.delay7) v(xpath15.xstrobe.pulse_n) v(xpath15.xstrobe.late_n) v(xpath15.xstrobe.done_n_n) v(xpath15.xstrobe.done_n) v(xpath15.xbias.enable_n) v(xpath15.xbias.rst_b)
tran 10p 30n

* edges, each path from its own start
let delay = vector(16)
let repeat = 0
let rerun = 0
let width = 1
let gap = 1
let lead = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran start1_$c when v(start$c)=vhalf rise=1
  meas tran start2_$c when v(start$c)=vhalf rise=2
  meas tran start3_$c when v(start$c)=vhalf rise=3
  meas tran enable1_$c when v(bias_en$c)=vhalf rise=1
  meas tran first$c when v(stb$c)=vhalf rise=1
  meas tran second$c when v(stb$c)=vhalf rise=2
  meas tran third$c when v(stb$c)=vhalf rise=3
  meas tran end$c when v(stb$c)=vhalf fall=1
  meas tran low$c when v(stb$c)='0.1*vsup' fall=1
  meas tran ready$c when v(done$c)=vhalf rise=1
  let delay[$c] = first$c - start1_$c
  let repeat = max(repeat, max(abs(second$c - start2_$c - delay[$c]), abs(third$c - start3_$c - delay[$c])))
  let rerun = max(rerun, abs(third$c - start3_$c - second$c + start2_$c))
  let width = min(width, end$c - first$c)
  let gap = min(gap, ready$c - low$c)
  let lead = min(lead, start1_$c - enable1_$c)
end

* steps
let t0_ps = delay[0]*1e12
let t15_ps = delay[15]*1e12
let step_ps = (t15_ps - t0_ps)/15
let steps = delay[1,15] - delay[0,14]
let step01_ps = steps[0]*1e12
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
let stb_width_ps = width*1e12
let done_gap_ps = gap*1e12
let repeat_ps = repeat*1e12
let rerun_ps = rerun*1e12
let lead_ps = lead*1e12

* bias at the start against its level just before code 15 strobes
meas tran bias_start find v(xpath15.bias) at=start1_15
let settled = first15 - 100e-12
meas tran bias_final find v(xpath15.bias) at=settled
let bias_error_pct = 100*abs(bias_final - bias_start)/bias_final

* timing rail of the sixteen paths, the second search
meas tran charge5 integ i(vsupply) from=9n to=17n
let e_all_pj = -charge5*vsup*1e12

echo "t0_ps = $&t0_ps"
echo "step_ps = $&step_ps"
echo "t15_ps = $&t15_ps"
echo "step01_ps = $&step01_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "stb_width_ps = $&stb_width_ps"
echo "repeat_ps = $&repeat_ps"
echo "rerun_ps = $&rerun_ps"
echo "done_gap_ps = $&done_gap_ps"
echo "lead_ps = $&lead_ps"
echo "bias_error_pct = $&bias_error_pct"
echo "rail_16_paths_pj = $&e_all_pj"
let k = 0
while k < 15
  let kk = k + 1
  let sp = steps[k]*1e12
  echo "step $&k to $&kk: $&sp ps"
  let k = k + 1
end

* every node at a rail before each request and after the last search
linearize
let tolerance = 0.1*vsup
let idle_ok = 1
foreach t 190 990 1790 2750
  foreach n slow1 foot1 tap1 slow2 foot2 tap2 slow3 foot3 tap3 slow4 foot4 tap4 slow5 foot5 tap5 slow6 foot6 tap6 slow7 foot7 tap7 slow8 foot8 tap8 slow9 foot9 tap9 slow10 foot10 tap10 slow11 foot11 tap11 slow12 foot12 tap12 slow13 foot13 tap13 slow14 foot14 tap14 slow15 foot15 tap15 wide0 wide1
    let level = v(xpath15.xline.$n)[$t]
    if level > tolerance & level < vsup - tolerance
      let idle_ok = 0
      echo "not idle: node $n at index $t"
    end
  end
  foreach n delay1 delay2 delay3 delay4 delay5 delay6 delay7 pulse_n late_n done_n_n done_n
    let level = v(xpath15.xstrobe.$n)[$t]
    if level > tolerance & level < vsup - tolerance
      let idle_ok = 0
      echo "not idle: node $n at index $t"
    end
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let out_level = v(xpath{$c}.out)[$t]
    let stb_level = v(stb$c)[$t]
    let done_level = v(done$c)[$t]
    let start_level = v(start$c)[$t]
    let enable_level = v(bias_en$c)[$t]
    if out_level > tolerance | stb_level > tolerance | done_level > tolerance | start_level > tolerance | enable_level > tolerance
      let idle_ok = 0
      echo "not idle: path $c out, stb, done, start or bias_en at index $t"
    end
  end
end
foreach n enable_n rst_b
  let level = v(xpath15.xbias.$n)[2750]
  if level > tolerance & level < vsup - tolerance
    let idle_ok = 0
    echo "not idle: bias node $n"
  end
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(xpath{$c}.bias)[2750]
  if level > tolerance
    let idle_ok = 0
    echo "not idle: path $c bias"
  end
end

echo "idle_ok = $&idle_ok"
echo "leak_na = $leak"
.endc

.end
