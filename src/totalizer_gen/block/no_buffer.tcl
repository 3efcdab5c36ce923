# ------------------------------------------------------------------
#  no_buffer.tcl : flow steps the first block's library cannot serve
# ------------------------------------------------------------------
# The library holds no buffer until BUF_2 is drawn, and the reduction has
# no clock, so the resizer and clock tree steps would stop the flow with
# "no buffers found". Each is replaced by a line saying it was not run.

proc repair_timing_helper { args } {
    puts "repair_timing not run: the library has no buffer"
}

proc repair_design_helper { } {
    puts "repair_design not run: the library has no buffer"
}

proc clock_tree_synthesis { args } {
    puts "clock_tree_synthesis not run: the block has no clock"
}
