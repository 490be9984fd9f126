divider_order.ctl on a lower tap that ends above the output, all below the supply
vo o 0 pwl(0 0 10u 0.571)
vu u 0 pwl(0 0 10u 1.45)
vl l 0 pwl(0 0 10u 1.33)
.control
tran 0.1u 20u
let vout = v(o)
let vtap = v(u)
let vtap_low = v(l)
source benches/lib/divider_order.ctl
echo "checked = 1"
.endc
.end
