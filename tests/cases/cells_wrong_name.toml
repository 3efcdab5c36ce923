# INV at drive 1 is named INV_2
[[cell]]
name     = "INV_2"
function = "INV"
drive    = 1
route    = "own"
reason   = "the own generator draws one-column inverters"
