# cells_no_placement.toml : an lclayout cell without its stored placement
[[cell]]
name     = "HA_1"
function = "HA"
drive    = 1
route    = "lclayout+repair"
reason   = "a test list"
