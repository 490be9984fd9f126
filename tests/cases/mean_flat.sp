mean.ctl on 2.5 ua with a 10 khz ripple of 0.5 ua
isig 0 n sin(2.5u 0.5u 10k)
rsig n 0 1
.control
tran 1u 400u
let iin = v(n)
let mean_from = 200e-6
let mean_to = 400e-6
source benches/lib/mean.ctl
let iq_ua = mean_value*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
