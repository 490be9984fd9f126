balance.ctl with no unbalance vector
vs s 0 1.4
bu u 0 v = (v(s) - 1.54)*1e-6
.control
dc vs 1.37 1.77 1m
let sweep = v(s)
let inn_level = 1.37
source benches/lib/balance.ctl
echo "dvgs_mv = $&dvgs_mv"
.endc
.end
