# cells_empty_sizing.toml : a chosen sizing that states nothing
[[cell]]
name     = "INV_1"
function = "INV"
drive    = 1
route    = "own"
reason   = "a test list"
sizing   = ""
