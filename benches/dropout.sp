mirdo dropout: input swept down from 3.3 v at 100 ua
.include spice/mirdo.spice
.include benches/lib/fixtures.spice
.param iload=1e-4

* start at the corner's supply, hold 3.3 v, then fall at 1 v/ms, slow against the loop;
* the sweep stops at 1.5 v because near 1.4 v the bias generator stops and
* the pass gate is held off, which leaves the taps near ground
vsup sup 0 pwl(0 0 10u {vdd} 50u {vdd} 60u 3.3 200u 3.3 2.1m 1.5)
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xload out 0 bench_load

.control
save out vin xdut.xcore.xea.s xdut.xcore.pu xdut.xcore.xea.d2 xdut.xcore.tapu xdut.xcore.tapl
tran 1u 2.1m 0 2u uic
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
  tran 1u 2.1m 0 200n uic
end
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let vtap = v(xdut.xcore.tapu)
source benches/lib/tap_supply.ctl
let vtap_low = v(xdut.xcore.tapl)
source benches/lib/divider_order.ctl
let hold_at = 190e-6
let fall_from = 200e-6
source benches/lib/dropout.ctl

* headroom of the tail and pair at 1.9 v on the way down
meas tran m_at19 when vsupply=1.9 fall=1 from=$&fall_from
meas tran m_tail find v(xdut.xcore.xea.s) at=m_at19
meas tran m_pu find v(xdut.xcore.pu) at=m_at19
meas tran m_d2 find v(xdut.xcore.xea.d2) at=m_at19
let tail_vds_mv = m_tail * 1000
let pair_vds_mv = (min(m_pu, m_d2) - m_tail) * 1000
echo "tail_vds_mv = $&tail_vds_mv"
echo "pair_vds_mv = $&pair_vds_mv"
.endc
.end
