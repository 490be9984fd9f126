settle.ctl on a known overshoot: 1.2 v at 12 us, back to 1.0 v at 20 us
vsig out 0 pwl(0 0 1u 0 10u 1.0 12u 1.2 20u 1.0 60u 1.0)
rsig out 0 1k
.control
tran 10n 60u
let vout = v(out)
let settle_from = 1e-6
let settle_flat = 54e-6
source benches/lib/settle.ctl
.endc
.end
