# ------------------------------------------------------------------------------
# flow_corner.tcl  Routed logic timed at one corner
# ------------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)

# Design at one corner
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

# Wires at the corner
# The flow extracts with nominal rules only, so the wiring is extracted again
# and scaled as the kit's capacitance corners are (1.1 slow, 0.9 fast), with
# the resistance scaled alike.
set wire_scale $::env(FLOW_WIRE_SCALE)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $wire_scale -cc_factor $wire_scale -gndc_factor $wire_scale
write_spef $corner.spef
read_spef $corner.spef

# The SDC budgets ports against the tree, and its later set_load is timed only
# once the parasitics are read again.
set ::clock_tree_built 1
source $::env(TULIP_SDC)
read_spef $corner.spef

# Constraints as applied, derates among them
write_sdc -digits 4 $corner.sdc
check_setup -verbose

# Worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "flow_corner $corner"
puts "worst_setup_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "worst_hold_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# Cells and their area, fill left out
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set unit [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cells $cells"
puts "area_um2 [format %.1f [expr {$area / $unit / $unit}]]"
