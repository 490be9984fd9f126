mirdo line_step: input 3.7 v to 1.9 v and back at 0.33 v/us, in regulation
.include spice/mirdo.spice
.include benches/lib/fixtures.spice

* the step spans the whole input range whatever the corner's supply
vsup sup 0 pwl(0 0 11.2u 3.7 100u 3.7 105.45u 1.9 200u 1.9 205.45u 3.7)
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xload out 0 bench_load

.control
save out vin
tran 20n 300u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output above the input); run again with shorter steps if so
let above = v(out) - v(vin)
if vecmax(above) > 0.1
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 20n 300u 0 200n uic
end
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
meas tran m_peak max v(out) from=100u to=300u
meas tran m_dip min v(out) from=100u to=300u
let vout_peak = m_peak
let vout_dip = m_dip
echo "vout_peak = $&vout_peak"
echo "vout_dip = $&vout_dip"
.endc
.end
