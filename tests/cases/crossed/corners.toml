[[corner]]
name = "slow_hot"
process = "ss"

[[corner]]
name = "fast_cold"
process = "ff"
