mean.ctl on a current still falling over the window
isig 0 n pwl(0 5u 400u 2u)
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
