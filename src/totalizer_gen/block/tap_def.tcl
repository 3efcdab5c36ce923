# ------------------------------------------------------------------
#  tap_def.tcl : the rows as the tap step leaves them, as DEF
# ------------------------------------------------------------------

write_def $::env(RESULTS_DIR)/2_3_taps.def
