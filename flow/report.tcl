# Routed sequencer report

# Load the routed design with the flow's own extraction
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORT_FILE) w]
set block [ord::get_db_block]

# Write worst slack at each corner
foreach corner $::env(CORNERS) {
  puts $report "setup_slack $corner [sta::worst_slack -scene $corner -max]"
  puts $report "hold_slack $corner [sta::worst_slack -scene $corner -min]"
}

# Count the router's markers left on the final route
set markers ""
foreach category [$block getMarkerCategories] {
  if {[$category getName] eq "DRC"} {
    set markers [$category getMarkerCount]
  }
}
if {$markers ne ""} {
  puts $report "route_markers $markers"
}

# List every terminal of the clk net
set clock_net [$block findNet clk]
if {$clock_net ne "NULL"} {
  foreach term [$clock_net getBTerms] {
    puts $report "clk_port [$term getName] [$term getIoType]"
  }
  foreach term [$clock_net getITerms] {
    puts $report "clk_pin [[$term getInst] getName]/[[$term getMTerm] getName] [$term getIoType]"
  }
}

# Count supply pins left open
set open_supplies 0
foreach inst [$block getInsts] {
  foreach term [$inst getITerms] {
    if {[$term getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} {
      incr open_supplies
    }
  }
}
puts $report "open_supply_pins $open_supplies"

# Count the logic cells, leaving out taps, fill and decap
set physical [find_physical_only_masters]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[lsearch -exact $physical [$master getName]] < 0} {
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
}
set micron [$block getDbUnitsPerMicron]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.2f" [expr {$area / $micron / $micron}]]
close $report
