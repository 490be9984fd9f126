mirdo model blocks: error amplifier at balance into replica driver loads, bias generator, pass device

.param vin=3.3 vbcode=0 inn_27=1.36 inn_tc=-5e-4
.param ipass_27=1.69e-6 ipass_tc=6e-10 ipass_tc2=0 iload=0 iload_test=1e-4
.func bit(c, i) = floor((c + 64) / pow(2, i)) - 2 * floor((c + 64) / pow(2, i + 1))
.option reltol=1e-5
.csparam load_test = {iload_test}

* bias generator as mirdo_core drives it, sign bit of r4 not inverted
vsup vin 0 {vin}
vg0 g0 0 {vin * (1 - bit(vbcode, 0))}
vg1 g1 0 {vin * (1 - bit(vbcode, 1))}
vg2 g2 0 {vin * bit(vbcode, 2)}
xbias vin 0 g0 g1 g2 vb pb xn mirdo_bias

* one vb unit, whose current stands for the bias
vunit unit 0 0.5
xunit unit vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INN at the lower tap's level; INP is moved by the current into the gate node
* until pull-up and pull-down carry the same current (a nullor of 1e10 V/A)
binn inn 0 v = {inn_27} + {inn_tc} * (temper - 27)
binp inp 0 v = v(inn) + 0.17 - 1e10 * i(vgate)
xea vin 0 vb inp inn pu a mirdo_ea_core

* pull-up and pull-down units as in mirdo_driver, into the pass gate held at its level
xmu1 gate pu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmu2 gate pu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmu3 gate pu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdt1 gate a gd1 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd1 gd1 a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdt2 gate a gd2 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd2 gd2 a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdt3 gate a gd3 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd3 gd3 a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vgate gate gate_level 0

* the pass device with its drain at 1.6 V sets the gate's level: its gate is
* moved until it carries the pnp feed and divider current, plus the load
vpass pass_out 0 1.6
xpass vin pass_gate pass_out mirdo_pass
bpass pass_gate 0 v = {vin} - 0.8 + 1e8 * (i(vpass) - {ipass_27}
+ - {ipass_tc} * (temper - 27) - {ipass_tc2} * (temper - 27) * (temper - 27) - {iload})
bgate gate_level 0 v = v(pass_gate)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin inp inn pass_gate i(vgate) i(vunit) i(vpass)
dc temp -40 85 5
let dvgs = v(inp) - v(inn)
let iunit = -i(vunit)
let unbalance = i(vgate)
let vsg = v(vin) - v(pass_gate)
let ipass = i(vpass)
wrdata amplifier_sweep.txt dvgs iunit unbalance vsg ipass

* no load and the test load, 27 C
option temp=27
op
let dvgs = v(inp) - v(inn)
let vsg = v(vin) - v(pass_gate)
let ipass = i(vpass)
echo point load idle
print dvgs vsg ipass
alterparam iload=$&load_test
reset
option temp=27
op
let dvgs = v(inp) - v(inn)
let vsg = v(vin) - v(pass_gate)
let ipass = i(vpass)
echo point load test
print dvgs vsg ipass

* Vb codes with no load
alterparam iload=0
foreach k -4 -3 -2 -1 0 1 2 3
  alterparam vbcode=$k
  reset
  option temp=27
  op
  let dvgs = v(inp) - v(inn)
  let iunit = -i(vunit)
  echo point vb $k
  print dvgs iunit
end
.endc
.end
