mirdo quiescent: mean input current at no load
.include spice/mirdo.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xdecap out 0 sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

.control
save out vin vsup#branch
tran 100n 400u 0 500n uic
let iin = -i(vsup)
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let mean_from = 300e-6
let mean_to = 400e-6
source benches/lib/mean.ctl
let iq_ua = mean_value * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
