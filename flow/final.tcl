# Timing of the routed sequencer at the slow and fast corners, its antenna check, and its netlist
# with the physical cells

set results $::env(FLOW_RESULTS)
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose

# Figures
foreach corner {slow fast} {
  puts "slack setup $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "slack hold $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
}
puts "antenna_violations [check_antennas]"

set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr logic_cells
  }
}
puts "cells $logic_cells"

# Paths
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -group_path_count 3
  report_checks -path_delay min -corner $corner -group_path_count 3
}

# Netlist
# The flow's own 6_final.v leaves out every physical-only cell, decaps and antenna diodes
# included, so we write one that keeps them.
write_verilog $::env(FLOW_NETLIST)
