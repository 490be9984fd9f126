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
+ headroom=0 collapse=0 v_knee=5e-3 knee_load=0
vf0 pf0 0 {vin * tf0}
vf1 pf1 0 {vin * tf1}
vf2 pf2 0 {vin * tf2}
vf3 pf3 0 {vin * tf3}
vf4 pf4 0 {vin * tf4}
vvb0 pvb0 0 {vin * tvb0}
vvb1 pvb1 0 {vin * tvb1}
vvb2 pvb2 0 {vin * tvb2}

* dropout region at code 0, every pin at VSS
.param vdrop=1.7 idrop=0
vdrop dropin 0 {vdrop}
idrop dropout 0 {idrop}
ndrop dropin dropout 0 0 0 0 0 0 0 0 0 mirdo_va
+ vbe_27=0.7 vbe_tc=-2e-3 vbe_tc2=0 vbe_code=0 dvgs_27=0.17 dvgs_tc=3.5e-4 dvgs_tc2=0
+ f0=5.4 f_step=0.027 code_fit=0 bias_a=0 vb_step=0.065 vbe_bias=0.02 dvgs_bias=0.06
+ gain=200 r_gate=2000 line=1e-3 vin_ref=3.3 r_pass=150 iq_27=2.5e-6 iq_tc=0 iq_line=0
+ headroom=4e-3 vin_head=1.65 head_scale=0.2 collapse=20 vin_collapse=1.6 collapse_width=0.02
+ v_knee=6e-3 knee_load=1.5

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

option temp=27
alterparam vdrop=1.7
alterparam idrop=0
reset
op
let vout_drop_a = v(dropout)
print vout_drop_a

alterparam vdrop=1.6
alterparam idrop=0
reset
op
let vout_drop_b = v(dropout)
print vout_drop_b

alterparam vdrop=1.65
alterparam idrop=100u
reset
op
let vout_drop_c = v(dropout)
print vout_drop_c

alterparam vdrop=1.6
alterparam idrop=100u
reset
op
let vout_drop_d = v(dropout)
print vout_drop_d

alterparam vdrop=1.55
alterparam idrop=100u
reset
op
let vout_drop_e = v(dropout)
print vout_drop_e
.endc
.end
