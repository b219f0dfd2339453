delay line with bias and strobe driver, every code, three searches

.csparam vsup={vdd}

* one timing path with its own bias and strobe load
.subckt timing_path bias_en start code0 code1 code2 code3 stb done vdd vdd_load vss
xbias bias_en vss bias vdd vss delay_bias
xline start code0 code1 code2 code3 bias out vdd vss delay_line
xstrobe out stb done vdd vss strobe_driver
xload stb vdd_load vss flag_load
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
vload vdd_load 0 {vdd}
vbias_en bias_en 0 pulse(0 {vdd} 1.2n 50p 50p 5.75n 8n)
vstart start 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)

* one path for each code
xpath0 bias_en start 0 0 0 0 stb0 done0 vdd vdd_load 0 timing_path
xpath1 bias_en start vdd 0 0 0 stb1 done1 vdd vdd_load 0 timing_path
xpath2 bias_en start 0 vdd 0 0 stb2 done2 vdd vdd_load 0 timing_path
xpath3 bias_en start vdd vdd 0 0 stb3 done3 vdd vdd_load 0 timing_path
xpath4 bias_en start 0 0 vdd 0 stb4 done4 vdd vdd_load 0 timing_path
xpath5 bias_en start vdd 0 vdd 0 stb5 done5 vdd vdd_load 0 timing_path
xpath6 bias_en start 0 vdd vdd 0 stb6 done6 vdd vdd_load 0 timing_path
xpath7 bias_en start vdd vdd vdd 0 stb7 done7 vdd vdd_load 0 timing_path
xpath8 bias_en start 0 0 0 vdd stb8 done8 vdd vdd_load 0 timing_path
xpath9 bias_en start vdd 0 0 vdd stb9 done9 vdd vdd_load 0 timing_path
xpath10 bias_en start 0 vdd 0 vdd stb10 done10 vdd vdd_load 0 timing_path
xpath11 bias_en start vdd vdd 0 vdd stb11 done11 vdd vdd_load 0 timing_path
xpath12 bias_en start 0 0 vdd vdd stb12 done12 vdd vdd_load 0 timing_path
xpath13 bias_en start vdd 0 vdd vdd stb13 done13 vdd vdd_load 0 timing_path
xpath14 bias_en start 0 vdd vdd vdd stb14 done14 vdd vdd_load 0 timing_path
xpath15 bias_en start vdd vdd vdd vdd stb15 done15 vdd vdd_load 0 timing_path

.control
set num_threads=1
let vhalf = vsup/2

* leakage with bias_en low
op
let leak_na = -i(vsupply)*1e9/16
set leak = "$&leak_na"

tran 10p 26n

* edges
meas tran start1 when v(start)=vhalf rise=1
meas tran start2 when v(start)=vhalf rise=2
meas tran start3 when v(start)=vhalf rise=3
let delay = vector(16)
let repeat = 0
let rerun = 0
let width = 1
let gap = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran first$c when v(stb$c)=vhalf rise=1
  meas tran second$c when v(stb$c)=vhalf rise=2
  meas tran third$c when v(stb$c)=vhalf rise=3
  meas tran end$c when v(stb$c)=vhalf fall=1
  meas tran low$c when v(stb$c)='0.1*vsup' fall=1
  meas tran ready$c when v(done$c)=vhalf rise=1
  let delay[$c] = first$c - start1
  let repeat = max(repeat, max(abs(second$c - start2 - delay[$c]), abs(third$c - start3 - delay[$c])))
  let rerun = max(rerun, abs(third$c - start3 - second$c + start2))
  let width = min(width, end$c - first$c)
  let gap = min(gap, ready$c - low$c)
end

* steps
let t0_ps = delay[0]*1e12
let t15_ps = delay[15]*1e12
let step_ps = (t15_ps - t0_ps)/15
let steps = delay[1,15] - delay[0,14]
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
let stb_width_ps = width*1e12
let done_gap_ps = gap*1e12
let repeat_ps = repeat*1e12
let rerun_ps = rerun*1e12

* bias settled at the first start
meas tran bias_start find v(xpath0.bias) at=start1
meas tran bias_final find v(xpath0.bias) at=5.9n
let bias_error_pct = 100*abs(bias_final - bias_start)/bias_final

echo "t0_ps = $&t0_ps"
echo "step_ps = $&step_ps"
echo "t15_ps = $&t15_ps"
echo "stb_width_ps = $&stb_width_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "repeat_ps = $&repeat_ps"
echo "rerun_ps = $&rerun_ps"
echo "done_gap_ps = $&done_gap_ps"
echo "bias_error_pct = $&bias_error_pct"

* every node at a rail before each start and after the last search
linearize
let tolerance = 0.1*vsup
let idle_ok = 1
foreach t 190 990 1790 2500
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
    if out_level > tolerance | stb_level > tolerance | done_level > tolerance
      let idle_ok = 0
      echo "not idle: path $c out, stb or done at index $t"
    end
  end
end
foreach n mirror kick enable disable
  let level = v(xpath15.xbias.$n)[2500]
  if level > tolerance & level < vsup - tolerance
    let idle_ok = 0
    echo "not idle: bias node $n"
  end
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(xpath{$c}.bias)[2500]
  if level > tolerance
    let idle_ok = 0
    echo "not idle: path $c bias"
  end
end

echo "idle_ok = $&idle_ok"
echo "leak_na = $leak"
.endc

.end
