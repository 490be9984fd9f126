mirdo startup: 0 to 3.3 v input ramp of 10 us
.include spice/mirdo.spice
.include benches/lib/fixtures.spice

* the supply itself is {vdd}; the ramp is the specification's, to 3.3 v
vsup sup 0 pwl(0 0 1u 0 11u 3.3)
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xload out 0 bench_load

.control
save out vin xdut.xcore.tapu xdut.xcore.tapl
tran 50n 200u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output or a tap above the input); run again with shorter steps if so
let above = vecmax(v(out) - v(vin))
let above_tapu = vecmax(v(xdut.xcore.tapu) - v(vin))
let above_tapl = vecmax(v(xdut.xcore.tapl) - v(vin))
if above > 0.1 or above_tapu > 0.1 or above_tapl > 0.1
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 50n 200u 0 200n uic
end
let above_tapu = vecmax(v(xdut.xcore.tapu) - v(vin))
let above_tapl = vecmax(v(xdut.xcore.tapl) - v(vin))
if above_tapu > 0.1 or above_tapl > 0.1
  echo "sane: a divider tap above the input by more than 0.1 V"
  quit 1
end
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let settle_from = 1e-6
let settle_flat = 180e-6
source benches/lib/settle.ctl
.endc
.end
