# the route's reason is blank
[[cell]]
name     = "INV_1"
function = "INV"
drive    = 1
route    = "own"
reason   = "   "
