# Max slew report of one flop or latch whose D and clock pin are driven straight from input ports.

# inputs, from the environment because sta takes no arguments after its command file
foreach name {MAX_TRANSITION_LIBERTY MAX_TRANSITION_VERILOG MAX_TRANSITION_CELL MAX_TRANSITION_D_SLEW MAX_TRANSITION_CLK_SLEW} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach name {MAX_TRANSITION_D_SLEW MAX_TRANSITION_CLK_SLEW} {
  if {![string is double -strict $::env($name)] || $::env($name) <= 0} {
    error "$name is '$::env($name)', not a positive number"
  }
}
set our_liberty [file normalize $::env(MAX_TRANSITION_LIBERTY)]
set flop $::env(MAX_TRANSITION_CELL)

# library and design
read_liberty $our_liberty
read_verilog $::env(MAX_TRANSITION_VERILOG)
link_design max_transition
# The check compares the reported limits with the library's numbers, so a library
# whose time unit is not 1ns fails there.
set_cmd_units -time ns -capacitance pF

set definitions [get_lib_cells */$flop]
if {[llength $definitions] != 1} {
  error "$flop has [llength $definitions] definitions"
}
set library_file [file normalize [get_property [get_property [lindex $definitions 0] library] filename]]
if {$library_file ne $our_liberty} {
  error "$flop comes from $library_file, not $our_liberty"
}

# constraints
# An ideal clock reaches the clock pin with zero slew and its pins are left out of the slew
# checks, so the clock is propagated to carry the port's transition to the clock pin.
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $::env(MAX_TRANSITION_D_SLEW) [get_ports d]
set_input_transition $::env(MAX_TRANSITION_CLK_SLEW) [get_ports clk]

# reports
puts "# all pins"
report_check_types -max_slew -max_count 1000 -digits 4
puts "# violators"
report_check_types -max_slew -violators -max_count 1000 -digits 4
puts "violation_count = [sta::max_slew_violation_count]"
