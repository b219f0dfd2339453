# and gate of req on the clock root
# a tree on the root would give the and gate buffers of its own at the depth of the registers,
# which delays req and every budget that counts from it. its clock pin moves to the root net, and
# buffers that fed only that pin are removed. with the tree on the gated register clock alone, the
# pin is on the root net already.
set req_gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__and3*" [get_fanin -to [get_ports req] -flat -only_cells]]
set clock_terms {}
foreach pin [get_pins -of_objects $req_gate -filter "direction == input"] {
  if {[llength [get_property $pin clocks]]} { lappend clock_terms [sta::sta_to_db_pin $pin] }
}
if {[llength $clock_terms] != 1} { error "no single clock pin on the and gate ahead of req" }
set clock_term [lindex $clock_terms 0]
set net [$clock_term getNet]
$clock_term disconnect
$clock_term connect [[[ord::get_db_block] findBTerm clk] getNet]
while {[llength [$net getITerms]] == 1 && ![llength [$net getBTerms]]} {
  set buffer [[lindex [$net getITerms] 0] getInst]
  set upstream [[$buffer findITerm A] getNet]
  odb::dbInst_destroy $buffer
  odb::dbNet_destroy $net
  set net $upstream
}

# port budgets from the built tree
set ::clock_tree_built 1
read_sdc $::env(CAM_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
