# Reads one library, the conditioned netlist and one SDF file, and lists the annotated and the
# not annotated setup and hold checks.

# inputs, from the environment because sta takes no arguments after its command file
foreach name {CONDITIONED_LIBERTY CONDITIONED_SDF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

read_liberty $::env(CONDITIONED_LIBERTY)
read_verilog tests/cases/library/conditioned.v
link_design conditioned
puts "read_sdf $::env(CONDITIONED_SDF)"
read_sdf $::env(CONDITIONED_SDF)
puts "read_sdf done"
report_annotated_check -setup -hold -report_annotated -report_unannotated
