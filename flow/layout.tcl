# violations, cells and core of the routed design
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]

check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)

# A net with two or more pins and no wire is unrouted. Supplies are left to the grid.
set routable 0
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  incr routable
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "Unrouted nets: $unrouted of $routable"

report_cell_usage

set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts [format "Core area: %.2f um^2" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
