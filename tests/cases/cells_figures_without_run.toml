# cells_figures_without_run.toml : recorded figures that name no run
[[cell]]
name     = "INV_1"
function = "INV"
drive    = 1
route    = "own"
reason   = "a test list"
area_um2  = 5.63
wiring_fF = 1.57
