# Delays of the timed path of tests/cases/timed_path with the kit's clock buffer and our dfxtp_4.

# inputs, from the environment because sta takes no arguments after its command file
foreach name {TIMED_PATH_KIT_LIBERTY TIMED_PATH_LIBERTY TIMED_PATH_VERILOG TIMED_PATH_SLEW TIMED_PATH_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set kit_liberty [file normalize $::env(TIMED_PATH_KIT_LIBERTY)]
set our_liberty [file normalize $::env(TIMED_PATH_LIBERTY)]
set flop sky130_fd_sc_hd__dfxtp_4
set buffer sky130_fd_sc_hd__clkbuf_2

# libraries and design
read_liberty $kit_liberty
read_liberty $our_liberty
read_verilog $::env(TIMED_PATH_VERILOG)
link_design timed_path
set_cmd_units -time ns -capacitance pF

# Each cell must have exactly one definition, from the expected file. With a
# second definition OpenSTA links the first one read and times the last one read.
foreach {cell file} [list $flop $our_liberty $buffer $kit_liberty] {
  set definitions [get_lib_cells */$cell]
  if {[llength $definitions] != 1} {
    error "$cell has [llength $definitions] definitions"
  }
  set library_file [file normalize [get_property [get_property [lindex $definitions 0] library] filename]]
  if {$library_file ne $file} {
    error "$cell comes from $library_file, not $file"
  }
}

# constraints
create_clock -name clk -period 10 [get_ports clk_in]
set_propagated_clock [all_clocks]
set_input_transition $::env(TIMED_PATH_SLEW) [get_ports clk_in]
set_load $::env(TIMED_PATH_LOAD) [get_ports {q_rise q_fall}]

# Pin properties read before the arrivals exist crash this OpenSTA, so the timing
# is brought up to date first.
sta::find_timing

proc pin_value {pin property} {
  set value [get_property [get_pins $pin] $property]
  if {![string is double -strict $value] || $value != $value || abs($value) >= 1e30} {
    error "$pin $property is '$value'"
  }
  return $value
}

proc print_value {name value} {
  puts [format "%s = %.6f" $name $value]
}

# delays from the port's rising edge, and the clock pin's from its falling one
set port [pin_value clock_buffer/A arrival_max_rise]
set port_fall [pin_value clock_buffer/A arrival_max_fall]
set rise_clk_fall [pin_value rise_flop/CLK arrival_max_fall]
set rise_clk [pin_value rise_flop/CLK arrival_max_rise]
set fall_clk [pin_value fall_flop/CLK arrival_max_rise]
set rise_q [pin_value rise_flop/Q arrival_max_rise]
set fall_q [pin_value fall_flop/Q arrival_max_fall]

print_value port_to_clk [expr {$rise_clk - $port}]
print_value port_to_clk_fall [expr {$rise_clk_fall - $port_fall}]
print_value clk_slew [pin_value rise_flop/CLK slew_max_rise]
print_value clk_to_q_rise [expr {$rise_q - $rise_clk}]
print_value clk_to_q_fall [expr {$fall_q - $fall_clk}]
print_value port_to_q_rise [expr {$rise_q - $port}]
print_value port_to_q_fall [expr {$fall_q - $port}]
