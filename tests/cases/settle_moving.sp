settle.ctl on an output still rising at the end of the run
vsig out 0 pwl(0 0 1u 0 10u 1.0 60u 1.1)
rsig out 0 1k
.control
tran 10n 60u
let vout = v(out)
let settle_from = 1e-6
let settle_flat = 54e-6
source benches/lib/settle.ctl
.endc
.end
