mirdo loop: loop gain at the sense port by voltage and current injection
* run by benches/settled.tcl, which powers the circuit up first
.include spice/mirdo_core.spice
.include benches/lib/fixtures.spice

vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vin 1
xdut vin out sense 0 0 0 0 0 0 0 0 0 mirdo_core
xload out 0 bench_load

* probe between the output (driving side) and the divider top (driven side)
vprobe sense out dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
save out sense i(vprobe)
ac dec 40 0.1 100meg
* second run from the same operating point, so no reset
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 0.1 100meg
let v_driving = ac1.out
let v_driven = ac1.sense
let i_probe = i(vprobe)
source benches/lib/loopgain.ctl
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "gain_db = $&gain_db"
.endc
.end
