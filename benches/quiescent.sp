mirdo quiescent: mean input current at no load
.include spice/mirdo.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xdecap out 0 sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

.control
save out vin vsup#branch xdut.xcore.tapu xdut.xcore.tapl
tran 100n 400u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output above the input, or taps out of order at the end); run
* again with shorter steps if so
let above = v(out) - v(vin)
let n_last = length(v(out)) - 1
let order_top = v(out)[n_last] - v(xdut.xcore.tapu)[n_last]
let order_span = v(xdut.xcore.tapu)[n_last] - v(xdut.xcore.tapl)[n_last]
if vecmax(above) > 0.1 or order_top <= 0 or order_span <= 0
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 100n 400u 0 200n uic
end
let iin = -i(vsup)
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let vtap = v(xdut.xcore.tapu)
let vtap_low = v(xdut.xcore.tapl)
source benches/lib/divider_order.ctl
let mean_from = 300e-6
let mean_to = 400e-6
source benches/lib/mean.ctl
let iq_ua = mean_value * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
