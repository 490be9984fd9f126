mirdo trim_pin: one trim input on its bias generator, pin swept slowly up and down
* input ramp; the cell under test has a source of its own so its current is measured alone
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 100
vcell vin vin_cell 0

* bias generator at code 000 with the loads of the regulator, as in bias_startup
rg0 vin g0 100k
rg1 vin g1 100k
rg2 g2 0 100k
xbias vin 0 g0 g1 g2 vb pb xn mirdo_bias
vload load 0 0.5
xtail1 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail7 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail8 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink5 load vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick1 0 vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick2 0 vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the cell under test, pin swept 0 to {vdd} in 4 ms, held 100 us and swept back, through 10 kohm
xdut vin_cell 0 pb pin t tb vb mirdo_trim_in
vpin drive 0 pwl(0 0 200u 0 4.2m {vdd} 4.3m {vdd} 8.3m 0)
rpin drive pin 10k

* both outputs load an f trim switch gate
xloadt vin t vin vin sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xloadtb vin tb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* the other seven inputs of the regulator; one pin is left open from 1 v
xopen vin 0 pb open topen tbopen vb mirdo_trim_in
.ic v(open)=1.0
xidle1 vin 0 pb 0 tidle1 tbidle1 vb mirdo_trim_in
xidle2 vin 0 pb 0 tidle2 tbidle2 vb mirdo_trim_in
xidle3 vin 0 pb 0 tidle3 tbidle3 vb mirdo_trim_in
xidle4 vin 0 pb 0 tidle4 tbidle4 vb mirdo_trim_in
xidle5 vin 0 pb 0 tidle5 tbidle5 vb mirdo_trim_in
xidle6 vin 0 pb 0 tidle6 tbidle6 vb mirdo_trim_in

.control
save vin pin drive t tb xdut.sense open topen i(vcell)
tran 1u 8.3m 0 4u uic
let icell = 1e9 * i(vcell)
let vhalf = v(vin) / 2
let sense_up = v(xdut.sense) - vhalf

* the bias must be up, the pin low, before the sweep
meas tran m_vin find v(vin) at=190u
meas tran m_low_na avg icell from=150u to=200u
meas tran m_t_low find v(t) at=195u
meas tran m_tb_low find v(tb) at=195u
if m_t_low > 0.1 * m_vin or m_tb_low < 0.9 * m_vin
  echo "trim_pin: outputs not at their rails with the pin low"
  quit 1
end

* peak over the sweep, and the current with the pin at the top
let from = 200e-6
let top = 4.2e-3
let back = 4.3e-3
let to = 8.3e-3
meas tran ipeak_na max icell from=$&from to=$&to
let top_from = back - 50e-6
meas tran m_high_na avg icell from=$&top_from to=$&back
meas tran m_t_high find v(t) at=$&back
meas tran m_tb_high find v(tb) at=$&back
if m_t_high < 0.9 * m_vin or m_tb_high > 0.1 * m_vin
  echo "trim_pin: outputs not at their rails with the pin high"
  quit 1
end

* pin levels at which the first stage switches, rising and falling; t follows
* a few microseconds later through its current-limited pull-up
meas tran m_up_at when sense_up=0 fall=1 from=$&from to=$&top
meas tran m_down_at when sense_up=0 rise=1 from=$&back to=$&to
meas tran pin_threshold_v find v(pin) at=$&m_up_at
meas tran pin_threshold_fall_v find v(pin) at=$&m_down_at

* the open pin must have been pulled low, and read low
meas tran undriven_pin_v find v(open) at=$&to
meas tran m_topen find v(topen) at=$&to
if undriven_pin_v > 0.4 or m_topen > 0.1 * m_vin
  echo "trim_pin: open pin not held low"
  quit 1
end

* pull-down current with the pin held at the top, and the open pin's fall to 0.4 v
let ipin = 1e9 * (v(drive) - v(pin)) / 10e3
meas tran ipulldown_na avg ipin from=$&top_from to=$&back
let open_low = v(open) - 0.4
meas tran m_open_at when open_low=0 fall=1
let open_low_us = m_open_at * 1e6

let ilow_na = m_low_na
let ihigh_na = m_high_na
echo "ilow_na = $&ilow_na"
echo "ihigh_na = $&ihigh_na"
echo "open_low_us = $&open_low_us"
.endc
.end
