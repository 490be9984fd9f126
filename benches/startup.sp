mirdo startup: 0 to 3.3 v input ramp of 10 us
.include spice/mirdo.spice
.include benches/lib/fixtures.spice

* the supply itself is {vdd}; the ramp is the specification's, to 3.3 v
vsup sup 0 pwl(0 0 1u 0 11u 3.3)
rsup sup vin 1
xdut vin out 0 f0 f1 f2 f3 f4 0 0 0 mirdo
xload out 0 bench_load

* F pins at the input times their bit, as straps to the input hold them
* (benches/peak.tcl sets the bits, Vb stays at code 0)
.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0
ef0 drive_f0 0 vin 0 {tf0}
rf0 drive_f0 f0 10k
ef1 drive_f1 0 vin 0 {tf1}
rf1 drive_f1 f1 10k
ef2 drive_f2 0 vin 0 {tf2}
rf2 drive_f2 f2 10k
ef3 drive_f3 0 vin 0 {tf3}
rf3 drive_f3 f3 10k
ef4 drive_f4 0 vin 0 {tf4}
rf4 drive_f4 f4 10k

.control
save out vin xdut.xcore.tapu xdut.xcore.tapl
tran 50n 200u 0 500n uic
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
  tran 50n 200u 0 200n uic
end
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let vtap = v(xdut.xcore.tapu)
source benches/lib/tap_supply.ctl
let vtap_low = v(xdut.xcore.tapl)
source benches/lib/divider_order.ctl
let settle_from = 1e-6
let settle_flat = 180e-6
source benches/lib/settle.ctl

* a run stuck at a false level also ends flat, so the final value must be near
* 1.6 v (the bench runs at the trimmed f code)
if abs(vlast - 1.6) > 0.15
  echo "startup: output out of regulation at the end of the run"
  quit 1
end
.endc
.end
