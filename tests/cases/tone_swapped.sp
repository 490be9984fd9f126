tone.ctl with the tones swapped: -20 db
vin a 0 dc 3.3 sin(3.3 1m 10k)
vout b 0 dc 1.6 sin(1.6 10m 10k 0 0 90)
vh h 0 sin(0 5m 30k)
eout c 0 poly(2) b 0 h 0 0 1 1
ra a 0 1k
rc c 0 1k
.control
tran 0.2u 1m
let tone_in = v(a)
let tone_out = v(c)
let tone_f = 10e3
let tone_from = 200e-6
let tone_to = 1e-3
source benches/lib/tone.ctl
echo "psr_db = $&tone_db"
.endc
.end
