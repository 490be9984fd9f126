mirdo characterise: pair, pnp and divider ratio over temperature
* one unit against eight, diode connected at equal currents, sources tied as in the
* amplifier; the tail follows i27 (1 + tc (t - 27)) as the bias does, the pnp takes
* the divider and feed currents

.param wu=1 lu=20 i27=200n tc=-2.3e-3 ie=1.55u
vtop top 0 3.3
vtap2 g2 0 1.37
btail s 0 i={i27*(1 + tc*(temper - 27))}
bhalf top g1 i={i27/2*(1 + tc*(temper - 27))}
xm1 g1 g1 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xm2a g2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xm2b g2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xm2c g2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xm2d g2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xm2e g2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xm2f g2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xm2g g2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
xm2h g2 g2 s 0 sky130_fd_pr__nfet_g5v0d10v5 w={wu} l={lu} nf=1 ad={wu*0.29} as={wu*0.29} pd={2*wu+0.58} ps={2*wu+0.58}
iemit 0 e {ie}
xq e_c 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
vqc e_c 0 0

.control
save g1 g2 e s
dc temp -40 85 1
let dvgs = v(g1) - v(g2)
let vbe = v(e)
let sweep_span = 125
source benches/lib/zeroslope.ctl
echo "f_zero_slope = $&f_zero"
echo "vout_zero_slope = $&vout_zero"
echo "box_ppm_zero_slope = $&box_ppm"
echo "dvgs_27_mv = $&dvgs_27_mv"
echo "vbe_27 = $&vbe_27"
.endc
.end
