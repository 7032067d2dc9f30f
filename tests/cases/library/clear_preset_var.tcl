# Reads one library and names the cell CLEAR_PRESET_CELL that it holds.

# inputs, from the environment because sta takes no arguments after its command file
foreach name {CLEAR_PRESET_LIBERTY CLEAR_PRESET_CELL} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

read_liberty $::env(CLEAR_PRESET_LIBERTY)

set cells [get_lib_cells */$::env(CLEAR_PRESET_CELL)]
if {[llength $cells] != 1} {
  error "$::env(CLEAR_PRESET_CELL) has [llength $cells] definitions"
}
puts "cell [get_full_name [lindex $cells 0]]"
set pins {}
foreach pin [get_lib_pins */$::env(CLEAR_PRESET_CELL)/*] {
  lappend pins [get_property $pin name]
}
puts "pins [lsort $pins]"
