divider_order.ctl on taps that cross only at the end of the run
vo o 0 pwl(0 0 10u 1.6)
vu u 0 pwl(0 0 10u 1.53 19u 1.53 20u 1.30)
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
