taps.ctl with TAPU above TOP over the sample of hold 14
vtop top 0 dc 1.6
vtapu tapu 0 pwl(0 1.53 150u 1.53 150.1u 1.65 160u 1.65 160.1u 1.53)
vtapl tapl 0 dc 1.37
vbot bot 0 dc 0.7
rtop top 0 1k
.control
tran 100n 340u
let t_first = 10e-6
let t_hold = 10e-6
source benches/lib/taps.ctl
echo "taps_checked = 1"
.endc
.end
