sane.ctl on an output that stays below its input
vin a 0 pwl(0 0 10u 3.3)
bout b 0 v=min(1.6, v(a))
.control
tran 0.1u 50u
let vout = v(b)
let vsupply = v(a)
source benches/lib/sane.ctl
echo "checked = 1"
.endc
.end
