tap_supply.ctl on a tap that stays below its input
vin a 0 pwl(0 0 10u 3.3)
btap b 0 v=min(1.5, v(a))
.control
tran 0.1u 50u
let vtap = v(b)
let vsupply = v(a)
source benches/lib/tap_supply.ctl
echo "checked = 1"
.endc
.end
