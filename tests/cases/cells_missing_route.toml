# the row has no route
[[cell]]
name     = "INV_1"
function = "INV"
drive    = 1
reason   = "the own generator draws one-column inverters"
