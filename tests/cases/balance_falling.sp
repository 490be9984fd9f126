balance.ctl on a current falling through zero at 1.54 v, inn at 1.37 v
vs s 0 1.4
bu u 0 v = (1.54 - v(s))*1e-6
.control
dc vs 1.37 1.77 1m
let sweep = v(s)
let unbalance = v(u)
let inn_level = 1.37
source benches/lib/balance.ctl
echo "dvgs_mv = $&dvgs_mv"
.endc
.end
