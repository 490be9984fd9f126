divider_order.ctl with no lower tap vector
vo o 0 pwl(0 0 10u 1.6)
vu u 0 pwl(0 0 10u 1.53)
.control
tran 0.1u 20u
let vout = v(o)
let vtap = v(u)
source benches/lib/divider_order.ctl
echo "checked = 1"
.endc
.end
