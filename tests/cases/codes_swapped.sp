codes.ctl on 32 holds of a known ratio: 0.5% steps but a 0.7% one from k = -9 and a 0.3% one from k = 4
vf f 0 pwl(0 5.0 200.01u 4.590000000 240.00u 4.590000000 240.01u 4.615000000 280.00u 4.615000000 280.01u 4.640000000 320.00u 4.640000000 320.01u 4.665000000 360.00u 4.665000000 360.01u 4.690000000 400.00u 4.690000000 400.01u 4.715000000 440.00u 4.715000000 440.01u 4.740000000 480.00u 4.740000000 480.01u 4.765000000 520.00u 4.765000000 520.01u 4.800000000 560.00u 4.800000000 560.01u 4.825000000 600.00u 4.825000000 600.01u 4.850000000 640.00u 4.850000000 640.01u 4.875000000 680.00u 4.875000000 680.01u 4.900000000 720.00u 4.900000000 720.01u 4.925000000 760.00u 4.925000000 760.01u 4.950000000 800.00u 4.950000000 800.01u 4.975000000 840.00u 4.975000000 840.01u 5.000000000 880.00u 5.000000000 880.01u 5.025000000 920.00u 5.025000000 920.01u 5.050000000 960.00u 5.050000000 960.01u 5.075000000 1000.00u 5.075000000 1000.01u 5.100000000 1040.00u 5.100000000 1040.01u 5.115000000 1080.00u 5.115000000 1080.01u 5.140000000 1120.00u 5.140000000 1120.01u 5.165000000 1160.00u 5.165000000 1160.01u 5.190000000 1200.00u 5.190000000 1200.01u 5.215000000 1240.00u 5.215000000 1240.01u 5.240000000 1280.00u 5.240000000 1280.01u 5.265000000 1320.00u 5.265000000 1320.01u 5.290000000 1360.00u 5.290000000 1360.01u 5.315000000 1400.00u 5.315000000 1400.01u 5.340000000 1440.00u 5.340000000 1440.01u 5.365000000 1480.00u 5.365000000)
rf f 0 1k
.control
tran 1u 1.5m
let f_code = v(f)
let t_first = 200e-6
let t_hold = 40e-6
source benches/lib/codes.ctl
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "f_nominal = $&f_nominal"
.endc
.end
