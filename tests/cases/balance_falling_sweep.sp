balance.ctl on a sweep that runs downwards
vs s 0 1.4
bu u 0 v = (v(s) - 1.54)*1e-6
.control
dc vs 1.77 1.37 -1m
let sweep = v(s)
let unbalance = v(u)
let inn_level = 1.37
source benches/lib/balance.ctl
echo "dvgs_mv = $&dvgs_mv"
.endc
.end
