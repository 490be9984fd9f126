dropout.ctl on an output that never falls 2%
vin sup 0 pwl(0 3.3 200u 3.3 2.2m 1.4)
bout out 0 v=min(1.6, v(sup) + 0.5)
.control
tran 1u 2.2m
let vout = v(out)
let vsupply = v(sup)
let hold_at = 190e-6
let fall_from = 200e-6
source benches/lib/dropout.ctl
.endc
.end
