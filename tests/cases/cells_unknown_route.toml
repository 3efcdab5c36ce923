# route "handdrawn" is neither lclayout nor own
[[cell]]
name     = "INV_1"
function = "INV"
drive    = 1
route    = "handdrawn"
reason   = "the own generator draws one-column inverters"
