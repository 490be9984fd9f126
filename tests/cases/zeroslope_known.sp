zeroslope.ctl on a linear vbe of -2 mv/k and a ptat dvgs of 100 mv at 300.15 k: f = 6.003
vdummy a 0 1
bvbe vbe 0 v=0.7 - 2m*(temper - 27)
bdv dv 0 v=0.1*(temper + 273.15)/300.15
.control
dc temp -40 85 1
let dvgs = v(dv)
let vbe = v(vbe)
let sweep_span = 125
source benches/lib/zeroslope.ctl
echo "f_zero_slope = $&f_zero"
echo "vout_zero_slope = $&vout_zero"
echo "box_ppm_zero_slope = $&box_ppm"
.endc
.end
