# Map the flops or latches of a small design to the cells of one written library.
yosys -import

# inputs, from the environment
foreach name {MAPPING_LIBERTY MAPPING_VERILOG MAPPING_REFERENCE MAPPING_REGISTERS MAPPING_OUTPUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
if {![string is integer -strict $::env(MAPPING_REGISTERS)] || $::env(MAPPING_REGISTERS) < 1} {
  error "MAPPING_REGISTERS is '$::env(MAPPING_REGISTERS)', not a positive whole number"
}
set liberty $::env(MAPPING_LIBERTY)
set design $::env(MAPPING_VERILOG)
set output $::env(MAPPING_OUTPUT)

# design
read_liberty -lib $liberty
read_verilog $design
hierarchy -check -top mapping

# Logic stays as Yosys gates: no ABC run and no other library, so that every
# mapped cell can only come from our library.
synth -top mapping -flatten -noabc
write_verilog -noexpr -noattr $output/before.v

# flops
dfflibmap -liberty $liberty
opt_clean
hierarchy -check
check -assert
write_verilog -noexpr -noattr $output/mapped.v
stat

# Equivalence with the source, each cell taken as a plain Yosys flop or latch. A
# library whose storage group or Q function is inverted maps with inverters around
# the cell, which then differ. The design's outputs are its registers, so the
# equivalence points number the registers. The SAT models have no latch, so
# clk2fflogic first turns every flop and latch into logic on one global clock.
yosys rename mapping gate
techmap -map $::env(MAPPING_REFERENCE) gate
read_verilog $design
yosys rename mapping gold
yosys proc gold
clk2fflogic gold gate
equiv_make gold gate equiv
hierarchy -top equiv
select -assert-count $::env(MAPPING_REGISTERS) {t:$equiv}
equiv_simple -seq 4
equiv_induct -seq 4
equiv_status -assert
