divider_order.ctl on a divider that settles in order
vo o 0 pwl(0 0 10u 1.6)
vu u 0 pwl(0 0 10u 1.53)
vl l 0 pwl(0 0 10u 1.37)
.control
tran 0.1u 20u
let vout = v(o)
let vtap = v(u)
let vtap_low = v(l)
source benches/lib/divider_order.ctl
echo "checked = 1"
.endc
.end
