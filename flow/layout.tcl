# Routing and antenna checks of the final layout, and its cell count and area
# (cacrel/flow.py sets the environment)
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# Antennas
check_antennas -report_file $::env(FLOW_OUT)/antenna.rpt

# Routing rules, by the detailed router's own checker on the final layout with its fill
drt::check_drc -output_file $::env(FLOW_OUT)/drc.rpt
set category [$block findMarkerCategory DRC]
puts "drc markers [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]"

# Cells and area; fill and tap cells are counted apart
set cells 0
set fill 0
set cell_area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    incr fill
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts "cells $cells"
puts "fill cells $fill"
puts [format "cell area %.1f" $cell_area]
puts [format "die box %.3f %.3f" [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts [format "core box %.3f %.3f" [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
puts "layout done"
