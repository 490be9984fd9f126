settle_events.ctl on an event that stays inside the band
vsig out 0 pwl(0 1.0 2u 1.0 3u 1.01 5u 1.0 40u 1.0)
rsig out 0 1k
.control
tran 10n 40u
let vout = v(out)
let event_at = vector(1)
let event_end = vector(1)
let event_at[0] = 2e-6
let event_end[0] = 38e-6
let settle_tail = 10e-6
source benches/lib/settle_events.ctl
.endc
.end
