# cells_bad_seed.toml : a negative lclayout hash seed
[[cell]]
name      = "HA_1"
function  = "HA"
drive     = 1
route     = "lclayout+repair"
placement = "layout/placements/HA_1.json"
seed      = -1
reason    = "a test list"
