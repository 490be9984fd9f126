settled.tcl case: a latch that the power-up sets to a = high, b = low
* a charges ten times faster than b as the supply rises, so a wins; at rest the
* latch could hold either state or sit at 0.9 v, where a plain operating point lands
.include tests/cases/settled_latch_cell.spice
vsup vin 0 dc 1.8 pwl(0 0 10u 1.8)
xlatch vin a b latch

.control
op
let va = v(a)
let vb = v(b)
echo "latch_a = $&va"
echo "latch_b = $&vb"
.endc
.end
