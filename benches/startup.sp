mirdo startup: 0 to 3.3 v input ramp of 10 us
.include spice/mirdo.spice
.include benches/lib/fixtures.spice

* the supply itself is {vdd}; the ramp is the specification's, to 3.3 v
vsup sup 0 pwl(0 0 1u 0 11u 3.3)
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xload out 0 bench_load

.control
save out vin
tran 50n 200u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output above the input); run again with shorter steps if so
let above = v(out) - v(vin)
if vecmax(above) > 0.1
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 50n 200u 0 200n uic
end
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let settle_from = 1e-6
let settle_flat = 180e-6
source benches/lib/settle.ctl
.endc
.end
