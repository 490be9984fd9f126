mirdo model: the Verilog-A regulator in the operating-point bench of the transistors

.include benches/lib/fixtures.spice
.model mirdo_va mirdo

.param vin=3.3 iload=0
.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0 tvb0=0 tvb1=0 tvb2=0

vvin supply 0 {vin}
rvin supply vin 10
ndut vin vout 0 pin_f0 pin_f1 pin_f2 pin_f3 pin_f4 pin_vb0 pin_vb1 pin_vb2 mirdo_va
xload vout 0 bench_load

* pins through 10 kohm at the input times their bit
vtf0 drive_f0 0 {vin * tf0}
rtf0 drive_f0 pin_f0 10k
vtf1 drive_f1 0 {vin * tf1}
rtf1 drive_f1 pin_f1 10k
vtf2 drive_f2 0 {vin * tf2}
rtf2 drive_f2 pin_f2 10k
vtf3 drive_f3 0 {vin * tf3}
rtf3 drive_f3 pin_f3 10k
vtf4 drive_f4 0 {vin * tf4}
rtf4 drive_f4 pin_f4 10k
vtvb0 drive_vb0 0 {vin * tvb0}
rtvb0 drive_vb0 pin_vb0 10k
vtvb1 drive_vb1 0 {vin * tvb1}
rtvb1 drive_vb1 pin_vb1 10k
vtvb2 drive_vb2 0 {vin * tvb2}
rtvb2 drive_vb2 pin_vb2 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vin
.endc
.end
