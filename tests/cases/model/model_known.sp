mirdo model at known parameters

.model mirdo_va mirdo
.param vin=3.3 iload=0
.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0 tvb0=0 tvb1=0 tvb2=0

vvin vin 0 {vin}
iload vout 0 {iload}
ndut vin vout 0 pf0 pf1 pf2 pf3 pf4 pvb0 pvb1 pvb2 mirdo_va
+ vbe_27=0.7 vbe_tc=-2e-3 vbe_tc2=0 vbe_code=0 dvgs_27=0.17 dvgs_tc=3.5e-4 dvgs_tc2=0
+ f0=5.4 f_step=0.027 code_fit=0 bias_a=0 vb_step=0.065 vbe_bias=0.02 dvgs_bias=0.06
+ gain=200 r_gate=2000 line=0 vin_ref=3.3 r_pass=500 iq_27=2.5e-6 iq_tc=0 iq_line=0
vf0 pf0 0 {vin * tf0}
vf1 pf1 0 {vin * tf1}
vf2 pf2 0 {vin * tf2}
vf3 pf3 0 {vin * tf3}
vf4 pf4 0 {vin * tf4}
vvb0 pvb0 0 {vin * tvb0}
vvb1 pvb1 0 {vin * tvb1}
vvb2 pvb2 0 {vin * tvb2}

.control
pre_osdi mirdo.osdi
set numdgt=10
op
let vout_nominal = v(vout)
let iin_nominal = -i(vvin)
print vout_nominal iin_nominal

alterparam tf0=1
reset
op
let vout_code_plus = v(vout)
print vout_code_plus

alterparam tf1=1
alterparam tf2=1
alterparam tf3=1
alterparam tf4=1
reset
op
let vout_code_minus = v(vout)
print vout_code_minus

alterparam tf0=0
alterparam tf1=0
alterparam tf2=0
alterparam tf3=0
alterparam tf4=0
alterparam tvb0=1
reset
op
let vout_vb_plus = v(vout)
print vout_vb_plus

alterparam tvb0=0
alterparam iload=100u
reset
op
let vout_load = v(vout)
print vout_load

alterparam vin=1.5
reset
op
let vout_dropout = v(vout)
print vout_dropout

alterparam vin=3.3
alterparam iload=0
reset
option temp=85
op
let vout_hot = v(vout)
print vout_hot
.endc
.end
