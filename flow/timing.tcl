# Slacks and routing violations of a routed block

set results $::env(FLOW_RESULTS)
set libs $::env(FLOW_LIBS)

foreach name {6_final.odb 6_final.sdc 6_final.spef} {
  if {![file exists $results/$name]} { error "missing $results/$name" }
}

read_db $results/6_final.odb

# routing violations
# The detailed router leaves a DRC marker category behind, even when it finds
# nothing, so a missing one means that routing never ran.
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} { error "no DRC marker category in 6_final.odb" }
set violations [$category getMarkerCount]

# corners
define_corners slow fast
foreach corner {slow fast} {
  foreach lib [dict get $libs $corner] { read_liberty -corner $corner $lib }
}
read_sdc $results/6_final.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# The SPEF is read for each corner. Read once without -corner, the fast
# corner's nets carried the slow corner's total load.
foreach corner {slow fast} { read_spef -corner $corner $results/6_final.spef }

# slacks
set setup {}
set hold {}
foreach corner {slow fast} {
  set max [worst_slack -max -corner $corner]
  set min [worst_slack -min -corner $corner]
  foreach value [list $max $min] {
    if {![string is double -strict $value] || abs($value) > 1e6} { error "no constrained path at $corner: slack $value" }
  }
  lappend setup $max
  lappend hold $min
}

# core and cells
set core [$block getCoreArea]
set area [expr {([$core xMax] - [$core xMin]) * ([$core yMax] - [$core yMin]) / double([$block getDbUnitsPerMicron]) ** 2}]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] ne "CORE_SPACER"} { incr cells }
}

foreach corner {slow fast} max $setup min $hold {
  puts "setup_slack_${corner}_ns = [format %.4f $max]"
  puts "hold_slack_${corner}_ns = [format %.4f $min]"
}
puts "setup_slack_ns = [format %.4f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.4f [tcl::mathfunc::min {*}$hold]]"
puts "drc_violations = $violations"
puts "core_area_um2 = [format %.1f $area]"
puts "cells = $cells"
