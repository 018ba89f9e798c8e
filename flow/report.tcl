# FINAL DESIGN AT ONE CORNER
read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_ODB)
read_spef $::env(REPORT_SPEF)
set ::clock_tree_built 1
source $::env(REPORT_SDC)

# TIMING
set corner $::env(REPORT_CORNER)
puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
puts "clock_period_ns = [format %.4f [get_property [get_clocks CLK] period]]"

# ANTENNAS
puts "antenna_nets = [check_antennas]"

# CELLS
set cells 0
set area 0.0
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "cells = $cells"
puts "cell_area_um2 = [format %.2f $area]"
