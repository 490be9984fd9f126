sane.ctl on an output that rises 0.5 v above its input: must fail
vin a 0 pwl(0 0 10u 3.3)
bout b 0 v=v(a) + 0.5*(time > 20u)
.control
tran 0.1u 50u
let vout = v(b)
let vsupply = v(a)
source benches/lib/sane.ctl
echo "checked = 1"
.endc
.end
