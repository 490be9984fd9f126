mirdo quiescent: mean input current at no load
.include spice/mirdo.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xdecap out 0 sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

.control
save out vin vsup#branch
tran 100n 400u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output above the input); run again with shorter steps if so
let above = v(out) - v(vin)
if vecmax(above) > 0.1
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 100n 400u 0 200n uic
end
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
