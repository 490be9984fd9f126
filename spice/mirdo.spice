* mirdo: capless 1.6 v regulator whose error amplifier is its reference

.include mirdo_core.spice

.subckt mirdo VIN VOUT VSS TRIM_F0 TRIM_F1 TRIM_F2 TRIM_F3 TRIM_F4 TRIM_VB0 TRIM_VB1 TRIM_VB2
xcore VIN VOUT VOUT VSS TRIM_F0 TRIM_F1 TRIM_F2 TRIM_F3 TRIM_F4 TRIM_VB0 TRIM_VB1 TRIM_VB2 mirdo_core
.ends mirdo
