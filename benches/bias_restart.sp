mirdo bias_restart: input step, input dip and r4 code changes in one run
.include spice/mirdo.spice
.include benches/lib/fixtures.spice
.param iload=1e-5 trim_high=1.6

* input: 0 to {vdd} in 100 ns at 1 us, then down to 1.0 v for 50 us with 10 us edges
vsup sup 0 pwl(0 0 1u 0 1.1u {vdd} 200u {vdd} 210u 1.0 260u 1.0 270u {vdd})
rsup sup vin 1
xdut vin out 0 f0 f1 f2 f3 f4 b0 b1 b2 mirdo
xload out 0 bench_load

* f code nominal; trim_vb 000, 011 from 500 us, 100 from 700 us, 100 ns edges through 10 kohm
xf0 f0 0 bench_tie level=0
xf1 f1 0 bench_tie level=0
xf2 f2 0 bench_tie level=0
xf3 f3 0 bench_tie level=0
xf4 f4 0 bench_tie level=0
vb0 d0 0 pwl(0 0 500u 0 500.1u {trim_high} 700u {trim_high} 700.1u 0)
vb1 d1 0 pwl(0 0 500u 0 500.1u {trim_high} 700u {trim_high} 700.1u 0)
vb2 d2 0 pwl(0 0 700u 0 700.1u {trim_high})
rb0 d0 b0 10k
rb1 d1 b1 10k
rb2 d2 b2 10k

.control
save out vin xdut.xcore.tapu xdut.xcore.tapl
tran 100n 900u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output or a tap above the input); run again with shorter steps if so
let above = vecmax(v(out) - v(vin))
let above_tapu = vecmax(v(xdut.xcore.tapu) - v(vin))
let above_tapl = vecmax(v(xdut.xcore.tapl) - v(vin))
let n_last = length(v(out)) - 1
let order_top = v(out)[n_last] - v(xdut.xcore.tapu)[n_last]
let order_span = v(xdut.xcore.tapu)[n_last] - v(xdut.xcore.tapl)[n_last]
if above > 0.1 or above_tapu > 0.1 or above_tapl > 0.1 or order_top <= 0 or order_span <= 0
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 100n 900u 0 200n uic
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
let vtap = v(xdut.xcore.tapu)
let vtap_low = v(xdut.xcore.tapl)
source benches/lib/divider_order.ctl

* event windows; the dip counts from the start of the input's return
let event_at = vector(4)
let event_end = vector(4)
let event_at[0] = 1e-6
let event_end[0] = 200e-6
let event_at[1] = 260e-6
let event_end[1] = 500e-6
let event_at[2] = 500e-6
let event_end[2] = 700e-6
let event_at[3] = 700e-6
let event_end[3] = 899e-6
let settle_tail = 40e-6
source benches/lib/settle_events.ctl

* a bias generator left off also ends flat, at the wrong level, so power-up must
* end within 0.15 V of 1.6 V and every later window within 10% of that (a trim
* step of R4 moves it 5%)
meas tran m_first find vout at=199e-6
if abs(m_first - 1.6) > 0.15
  echo "bias_restart: output out of regulation at the end of event 1"
  quit 1
end
let k = 1
while k < 4
  let t_end = event_end[k]
  meas tran m_end find vout at=$&t_end
  if abs(m_end / m_first - 1) > 0.1
    let number = k + 1
    echo "bias_restart: output out of regulation at the end of event $&number"
    quit 1
  end
  let k = k + 1
end
.endc
.end
