# ------------------------------------------------------------------
#  keep.tcl : dont_touch on the instances placed by name
# ------------------------------------------------------------------

set block [ord::get_db_block]
set kept 0
foreach name $::env(KEEP_INSTANCES) {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "keep.tcl: no instance $name"
  }
  if { [$inst isDoNotTouch] } {
    incr kept
  }
  set_dont_touch [get_cells $name]
}
puts "dont_touch on [llength $::env(KEEP_INSTANCES)] instances placed by name, $kept of them already kept"
