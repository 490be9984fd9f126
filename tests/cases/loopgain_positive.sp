loopgain.ctl on the same loop with its sign turned: positive feedback must fail
* t(s) = a0 rl/(rl + ro) / ((1 + s/p1)(1 + s/p2)), a0 = 1000, p1 = 100 hz, p2 = 100 khz,
* ro = rl = 1 k, so t(0) = 500; the loading makes series voltage injection alone read 1001
.param inject_voltage=1
rin dvn 0 1k
e1 n1 0 dvn 0 1
r1 n1 n2 1k
c1 n2 0 {1/(2*3.141592654*1k*100)}
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {1/(2*3.141592654*1k*100k)}
e3 n5 0 n4 0 1000
rout n5 drv 1k
vprobe dvn drv dc 0 ac {inject_voltage}
iprobe 0 dvn dc 0 ac {1 - inject_voltage}
.control
ac dec 40 0.1 100meg
alterparam inject_voltage=0
reset
ac dec 40 0.1 100meg
let v_driving = ac1.drv
let v_driven = ac1.dvn
let i_probe = i(vprobe)
source benches/lib/loopgain.ctl
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "gain_db = $&gain_db"
.endc
.end
