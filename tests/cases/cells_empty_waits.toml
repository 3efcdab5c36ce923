# cells_empty_waits.toml : a held-back characterisation that names nothing it waits for
[[cell]]
name     = "INV_1"
function = "INV"
drive    = 1
route    = "own"
reason   = "a test list"
waits    = " "
