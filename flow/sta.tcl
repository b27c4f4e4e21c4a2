# pa_ctrl timing at one corner

# Load the routed block
read_liberty $::env(FLOW_LIBERTY)
read_db [file join $::env(FLOW_RESULTS) 6_final.odb]
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $::env(FLOW_RESULTS) 6_final.spef]

# Refuse untimed ports and endpoints
if {![check_setup -verbose]} {
    puts stderr "sta: the constraints leave ports or endpoints untimed"
    exit 1
}

# Count the logic cells
# Fillers and well taps carry no logic, so they are left out.
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set type [$master getType]
    if {$type in {CORE_SPACER CORE_WELLTAP} || [string match ENDCAP* $type]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
}

# Print the figures
puts "period_ns = [get_property [get_clocks clk] period]"
puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"
