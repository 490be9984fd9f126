* mirdo_core: the regulator with the divider top brought out as SENSE

.subckt mirdo_core VIN VOUT SENSE VSS TRIM_F0 TRIM_F1 TRIM_F2 TRIM_F3 TRIM_F4 TRIM_VB0 TRIM_VB1 TRIM_VB2

* trim pins
xtin_f0 VIN VSS pb TRIM_F0 tf0 tf0_n vb mirdo_trim_in
xtin_f1 VIN VSS pb TRIM_F1 tf1 tf1_n vb mirdo_trim_in
xtin_f2 VIN VSS pb TRIM_F2 tf2 tf2_n vb mirdo_trim_in
xtin_f3 VIN VSS pb TRIM_F3 tf3 tf3_n vb mirdo_trim_in
xtin_f4 VIN VSS pb TRIM_F4 tf4 tf4_n vb mirdo_trim_in
xtin_vb0 VIN VSS pb TRIM_VB0 tvb0 tvb0_n vb mirdo_trim_in
xtin_vb1 VIN VSS pb TRIM_VB1 tvb1 tvb1_n vb mirdo_trim_in
xtin_vb2 VIN VSS pb TRIM_VB2 tvb2 tvb2_n vb mirdo_trim_in

* bias; the sign bit of r4 runs the other way, so code 000 is nominal
xbias VIN VSS tvb0_n tvb1_n tvb2 vb pb xn mirdo_bias

* reference amplifier, driver and pass device
xea VIN VSS vb tapu tapl pu a mirdo_ea_core
xdrv VIN VSS vb pb pu a tapl gate VOUT xn mirdo_driver
xpass VIN gate VOUT mirdo_pass

* divider and pnp feed both hang on the sense point, so a break there opens every path
* from the output back to the taps; f sign bit inverted as for r4
xtrim SENSE emit tapu tapl tf0 tf1 tf2 tf3 tf4_n VSS mirdo_trim
xvbe SENSE VSS vb emit mirdo_vbe

.ends mirdo_core
