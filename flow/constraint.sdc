create_clock -name clk -period 8.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# req is clk gated by the latch output gate and by the reset, and it is the clock of the core
create_generated_clock -name req -source [get_ports clk] -combinational [get_ports req]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
# rflag comes from the small output inverter of a flag latch
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n search write}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports rflag]
set_load 0.01 [all_outputs]

# and gate of req
set req_gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__and3*" [get_fanin -to [get_ports req] -flat -only_cells]]
set gate_latch [get_cells {gate$_DLATCH_N_}]
set clock_pin {}
set gate_pin {}
foreach pin [get_pins -of_objects $req_gate -filter "direction == input"] {
  if {[llength [get_property $pin clocks]]} {
    lappend clock_pin $pin
  } elseif {$gate_latch in [get_fanin -to $pin -flat -only_cells -startpoints_only]} {
    lappend gate_pin $pin
  }
}
if {[llength $clock_pin] != 1 || [llength $gate_pin] != 1} {
  error "the clock and gate pins of the and gate ahead of req were not found"
}

# the gate leg is checked as a clock gate. gate must settle before clk rises at the and gate
# and may move only after clk has fallen there. a data check is zero-cycle, so the multicycles
# move its edges onto those of a gating check.
set_data_check -rise_from $clock_pin -to $gate_pin -setup 0.1
set_data_check -fall_from $clock_pin -to $gate_pin -hold 0.1
set_multicycle_path 1 -setup -through $gate_pin
set_multicycle_path -1 -hold -through $gate_pin

# the reset leg has no gating check. the synchroniser releases at a rising edge while gate is
# low, and an asserted rst_n is meant to cut a request short.

# the user's logic runs on clk behind a tree like this one, so its budgets count from the mean
# clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.5 [get_ports {search write}]
set_input_delay {*}$outside -min 0.3 [get_ports {search write}]

# rflag rises only at a strobe that still finds the replica high, so near code R, which the
# replica_code row holds at 12 or below. code 13 strobes about 5.3 ns after req at ss. rflag
# falls when dis resets the flag latch.
set_input_delay -clock req -max -rise 5.5 [get_ports rflag]
set_input_delay -clock req -max -fall 1.0 [get_ports rflag]
set_input_delay -clock req -min 0.2 [get_ports rflag]

# rst_n is asynchronous and released through the two-flop synchroniser, so it keeps a bound of
# one period and no hold check
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# code moves at the edge that raises req during calibration. the delay line of that search
# starts about 2 ns after req at ss, and the search before has strobed 2 ns ahead of req.
set_output_delay -clock req -max 6.0 [get_ports {code[*]}]
set_output_delay -clock req -min 2.0 [get_ports {code[*]}]

# we is launched at the falling edge, and the word and bit lines must be released 1 ns ahead of
# the rising edge at which key may move
set_output_delay {*}$outside -max 1.0 [get_ports we]
set_output_delay {*}$outside -max 4.0 [get_ports {rst ready cal_fail}]
set_output_delay {*}$outside -min 0.0 [get_ports {rst ready cal_fail we}]
