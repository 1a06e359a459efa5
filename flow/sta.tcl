# Timing of the routed design at one Liberty corner, run by openroad from run.tcl

foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_RCX} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "sta: $name is not set or not readable"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Unclocked registers, unconstrained endpoints and loops make the slack meaningless
if {![check_setup -verbose]} {
  puts stderr "sta: check_setup found untimed paths"
  exit 1
}

# Parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Standard cells, so fill and antenna diodes aside
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
puts "cells $cells"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
