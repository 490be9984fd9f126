settle_events.ctl with the longer settling event first
vsig out 0 pwl(0 1.0 2u 1.0 3u 0.6 23u 1.1 40u 1.1 41u 1.4 51u 1.1 80u 1.1)
rsig out 0 1k
.control
tran 10n 80u
let vout = v(out)
let event_at = vector(2)
let event_end = vector(2)
let event_at[0] = 2e-6
let event_end[0] = 38e-6
let event_at[1] = 40e-6
let event_end[1] = 78e-6
let settle_tail = 10e-6
source benches/lib/settle_events.ctl
.endc
.end
