mirdo ea_balance: the error amplifier alone, INP swept through the point where its pull-up and pull-down currents balance

* VB from a diode-connected VB unit on 25 nA with the bias generator's
* coefficient of -2.3e-3/K, INN at the lower tap's level
.param ivb27=25n tc=-2.3e-3
vsup vin 0 {vdd}
bvb vin vb i = {ivb27*(1 + tc*(temper - 27))}
xvb vb vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vinn inn 0 1.37
vinp inp 0 1.54
xdut vin 0 vb inp inn pu a mirdo_ea_core

* driver loads as in mirdo_driver, into a gate node held 0.8 V below the input
xmu1 gate pu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmu2 gate pu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmu3 gate pu vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdt1 gate a gd1 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd1 gd1 a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdt2 gate a gd2 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd2 gd2 a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdt3 gate a gd3 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmd3 gd3 a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vgate gate 0 {vdd - 0.8}

.control
save inp inn vgate#branch
dc vinp 1.37 1.77 1m
let sweep = v(inp)
let unbalance = i(vgate)
let inn_level = v(inn)[0]
source benches/lib/balance.ctl
echo "dvgs_mv = $&dvgs_mv"
.endc
.end
