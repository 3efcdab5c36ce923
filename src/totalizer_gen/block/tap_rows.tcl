# ------------------------------------------------------------------
#  tap_rows.tcl : TAP at the planned sites of every row
# ------------------------------------------------------------------

set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } {
  error "tap_rows.tcl: no master $::env(TAP_CELL_NAME)"
}
set placed 0
foreach row [$block getRows] {
  lassign [$row getOrigin] x y
  foreach site $::env(TAP_SITES) {
    if { $site >= [$row getSiteCount] } {
      error "tap_rows.tcl: site $site is past the end of [$row getName]"
    }
    set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$site"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr { $x + $site * [$row getSpacing] }] $y
    $inst setPlacementStatus FIRM
    incr placed
  }
}
puts "tap_rows.tcl: $placed TAP at sites $::env(TAP_SITES) of [llength [$block getRows]] rows"
