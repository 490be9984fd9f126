mirdo psr: rejection of a 10 mv input tone at 10 khz
.include spice/mirdo.spice
.include benches/lib/fixtures.spice

* power up, settle, then ripple the input for six periods
vsup sup rip pwl(0 0 10u {vdd})
vrip rip 0 sin(0 10m 10k 200u)
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xload out 0 bench_load

.control
save out vin xdut.xcore.tapu xdut.xcore.tapl
tran 200n 800u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output or upper tap above the input, or taps out of order at the
* end); run again with shorter steps if so
let above = v(out) - v(vin)
let tap_above = v(xdut.xcore.tapu) - v(vin)
let n_last = length(v(out)) - 1
let order_top = v(out)[n_last] - v(xdut.xcore.tapu)[n_last]
let order_span = v(xdut.xcore.tapu)[n_last] - v(xdut.xcore.tapl)[n_last]
if vecmax(above) > 0.1 or vecmax(tap_above) > 0.1 or order_top <= 0 or order_span <= 0
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 200n 800u 0 200n uic
end
let tone_in = v(vin)
let tone_out = v(out)
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let vtap = v(xdut.xcore.tapu)
source benches/lib/tap_supply.ctl
let vtap_low = v(xdut.xcore.tapl)
source benches/lib/divider_order.ctl
let tone_f = 10e3
let tone_from = 300e-6
let tone_to = 800e-6
source benches/lib/tone.ctl
let psr_db = tone_db
echo "psr_db = $&psr_db"
.endc
.end
