settled.tcl case: a node held above the supply must fail the power-up
.include tests/cases/settled_latch_cell.spice
vsup vin 0 dc 1.8 pwl(0 0 10u 1.8)
vhigh high 0 dc 5 pwl(0 0 10u 5)
xlatch vin a b latch

.control
op
.endc
.end
