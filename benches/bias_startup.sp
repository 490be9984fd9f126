mirdo_bias start-up from an input ramp

* input ramp from 0 through a source resistance
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vin 100
vcell vin vin_cell 0

* trim code 000 as mirdo_core drives it (g0 and g1 high, g2 low)
rg0 vin g0 100k
rg1 vin g1 100k
rg2 g2 0 100k

xdut vin_cell 0 g0 g1 g2 vb pb xn mirdo_bias

* vb loads of the regulator, and the measured unit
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
vunit unit 0 0.5
xunit unit vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle trim-pin pull-ups on pb, and one measured unit
xpin1 vin pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin2 vin pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin3 vin pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin4 vin pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin5 vin pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin6 vin pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin7 vin pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin8 vin pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpunit punit 0 0.5
xpunit punit pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.csparam ramp = {tramp}
.tran 0.2u {tramp + 400u} 0 1u

.control
save v(vb) i(vunit) i(vpunit) i(vcell)
run

* final values over the last 20 us of the run
let from = ramp + 380e-6
let to = ramp + 400e-6
let iunit = -1e9 * i(vunit)
let ipb = 1e9 * i(vpunit)
let icell = 1e9 * i(vcell)
meas tran vb_end avg v(vb) from=$&from to=$&to
meas tran iunit_na avg iunit from=$&from to=$&to
meas tran ipb_na avg ipb from=$&from to=$&to
meas tran icell_na avg icell from=$&from to=$&to

* settle_us runs from the end of the ramp to the last exit from a 2% band around
* the final vb-unit current. A cell that never starts prints no settle_us.
if iunit_na > 5
  let band = abs(iunit / iunit_na - 1) - 0.02
  meas tran settled_at when band=0 cross=last
  let settle_us = max(0, 1e6 * (settled_at - ramp))
  print settle_us
else
  echo "bias generator did not start: no settle_us"
end
.endc
