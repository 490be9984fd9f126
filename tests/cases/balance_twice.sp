balance.ctl on a current that crosses zero at 1.5 v and 1.6 v, inn at 1.37 v
vs s 0 1.4
bu u 0 v = (v(s) - 1.5)*(v(s) - 1.6)*1e-6
.control
dc vs 1.37 1.77 1m
let sweep = v(s)
let unbalance = v(u)
let inn_level = 1.37
source benches/lib/balance.ctl
echo "dvgs_mv = $&dvgs_mv"
.endc
.end
