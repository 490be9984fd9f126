mirdo codes: every F trim code at the corner's input and temperature, no load
.include spice/mirdo.spice
.include benches/lib/fixtures.spice
.param hold=40u trim_high=1.6 iload=0

* the codes run as a counter from -16 to 15, one every hold after the start-up
* (bits 0 to 3 count up, bit 4 is high for the negative half)
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1
xdut vin out 0 f0 f1 f2 f3 f4 0 0 0 mirdo
xload out 0 bench_load
vb0 d0 0 pulse(0 {trim_high} {200u + hold} 10n 10n {hold - 10n} {2*hold})
vb1 d1 0 pulse(0 {trim_high} {200u + 2*hold} 10n 10n {2*hold - 10n} {4*hold})
vb2 d2 0 pulse(0 {trim_high} {200u + 4*hold} 10n 10n {4*hold - 10n} {8*hold})
vb3 d3 0 pulse(0 {trim_high} {200u + 8*hold} 10n 10n {8*hold - 10n} {16*hold})
vb4 d4 0 pwl(0 {trim_high} {200u + 16*hold} {trim_high} {200u + 16*hold + 10n} 0)
rb0 d0 f0 10k
rb1 d1 f1 10k
rb2 d2 f2 10k
rb3 d3 f3 10k
rb4 d4 f4 10k

* a step is 0.5% of a 0.14 V tap span, which the default tolerance blurs
.option reltol=1e-5

.control
save out vin xdut.xcore.emit xdut.xcore.tapu xdut.xcore.tapl
let t_first = 200e-6
let t_hold = 40e-6
tran 100n 1.5m 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output above the input, or taps out of order at the end); run
* again with shorter steps if so
let above = v(out) - v(vin)
let n_last = length(v(out)) - 1
let order_top = v(out)[n_last] - v(xdut.xcore.tapu)[n_last]
let order_span = v(xdut.xcore.tapu)[n_last] - v(xdut.xcore.tapl)[n_last]
if vecmax(above) > 0.1 or order_top <= 0 or order_span <= 0
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 100n 1.5m 0 200n uic
end
let f_code = (v(out) - v(xdut.xcore.emit))/(v(xdut.xcore.tapu) - v(xdut.xcore.tapl))
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let vtap = v(xdut.xcore.tapu)
let vtap_low = v(xdut.xcore.tapl)
source benches/lib/divider_order.ctl
source benches/lib/codes.ctl
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "f_nominal = $&f_nominal"
.endc
.end
