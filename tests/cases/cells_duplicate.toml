# INV_1 is listed twice
[[cell]]
name     = "INV_1"
function = "INV"
drive    = 1
route    = "own"
reason   = "the own generator draws one-column inverters"

[[cell]]
name     = "INV_1"
function = "INV"
drive    = 1
route    = "own"
reason   = "the own generator draws one-column inverters"
