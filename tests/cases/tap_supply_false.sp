tap_supply.ctl on a tap that rises 1.1 v above its input while the output follows the input
vin a 0 pwl(0 0 10u 3.7)
bout o 0 v=v(a) - 0.004
btap b 0 v=1.5 + 3.3*(time > 20u)
.control
tran 0.1u 50u
let vout = v(o)
let vtap = v(b)
let vsupply = v(a)
source benches/lib/sane.ctl
source benches/lib/tap_supply.ctl
echo "checked = 1"
.endc
.end
