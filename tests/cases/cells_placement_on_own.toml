# cells_placement_on_own.toml : a placement file on a route that places nothing
[[cell]]
name      = "INV_1"
function  = "INV"
drive     = 1
route     = "own"
placement = "layout/placements/INV_1.json"
reason    = "a test list"
