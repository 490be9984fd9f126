mirdo load_release: 100 ua to 0 in 1 ns and back
.include spice/mirdo.spice
.include benches/lib/fixtures.spice
.param iload=1e-4

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xload out 0 bench_load_step t_release=150u t_return=300u

.control
save out vin
tran 20n 450u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output above the input); run again with shorter steps if so
let above = v(out) - v(vin)
if vecmax(above) > 0.1
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 20n 450u 0 200n uic
end
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
meas tran m_before find v(out) at=149u
meas tran m_peak max v(out) from=150u to=300u
meas tran m_dip min v(out) from=300u to=450u
meas tran m_after find v(out) at=449u
let vout_peak = m_peak
let vout_dip = m_dip
let vout_step_mv = (m_peak - m_before) * 1000
echo "vout_peak = $&vout_peak"
echo "vout_dip = $&vout_dip"
echo "release_step_mv = $&vout_step_mv"
.endc
.end
