# ------------------------------------------------------------------
#  no_clock.tcl : the clock tree step the block has no use for
# ------------------------------------------------------------------
# The reduction has no clock, so clock_tree_synthesis would stop the
# flow; it is replaced by a line saying it was not run. The repair of
# setup and hold that follows it in the step still runs.

proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis not run: the block has no clock"
}
