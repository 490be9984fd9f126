taps.ctl with no TAPL vector
vtop top 0 dc 1.6
vtapu tapu 0 dc 1.53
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
