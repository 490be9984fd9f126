v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VB}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=E}
T {emitter current from vout: 1.25 ua, so the pnp also loads the output} 0 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MS1
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=G}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=VB}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
T {five vb units, 125 na} 60 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 300 0 0 {name=MS2
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 270 270 0 1 {name=l5 lab=G}
C {lab_pin.sym} 270 330 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 230 300 0 0 {name=l7 lab=VB}
C {lab_pin.sym} 270 300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=MS3
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 270 0 1 {name=l9 lab=G}
C {lab_pin.sym} 520 330 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l11 lab=VB}
C {lab_pin.sym} 520 300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 300 0 0 {name=MS4
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 770 270 0 1 {name=l13 lab=G}
C {lab_pin.sym} 770 330 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 730 300 0 0 {name=l15 lab=VB}
C {lab_pin.sym} 770 300 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MS5
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 1 {name=l17 lab=G}
C {lab_pin.sym} 1020 330 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l19 lab=VB}
C {lab_pin.sym} 1020 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MPD
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l21 lab=G}
C {lab_pin.sym} 20 -430 0 1 {name=l22 lab=VOUT}
C {lab_pin.sym} -20 -400 0 0 {name=l23 lab=G}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=VOUT}
T {diode at vout} 60 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -400 0 0 {name=MPM1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 270 -370 0 1 {name=l25 lab=E}
C {lab_pin.sym} 270 -430 0 1 {name=l26 lab=VOUT}
C {lab_pin.sym} 230 -400 0 0 {name=l27 lab=G}
C {lab_pin.sym} 270 -400 0 1 {name=l28 lab=VOUT}
T {x10 into the emitter} 310 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=MPM2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 -370 0 1 {name=l29 lab=E}
C {lab_pin.sym} 520 -430 0 1 {name=l30 lab=VOUT}
C {lab_pin.sym} 480 -400 0 0 {name=l31 lab=G}
C {lab_pin.sym} 520 -400 0 1 {name=l32 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 -400 0 0 {name=MPM3
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 770 -370 0 1 {name=l33 lab=E}
C {lab_pin.sym} 770 -430 0 1 {name=l34 lab=VOUT}
C {lab_pin.sym} 730 -400 0 0 {name=l35 lab=G}
C {lab_pin.sym} 770 -400 0 1 {name=l36 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MPM4
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -370 0 1 {name=l37 lab=E}
C {lab_pin.sym} 1020 -430 0 1 {name=l38 lab=VOUT}
C {lab_pin.sym} 980 -400 0 0 {name=l39 lab=G}
C {lab_pin.sym} 1020 -400 0 1 {name=l40 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1250 -400 0 0 {name=MPM5
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1270 -370 0 1 {name=l41 lab=E}
C {lab_pin.sym} 1270 -430 0 1 {name=l42 lab=VOUT}
C {lab_pin.sym} 1230 -400 0 0 {name=l43 lab=G}
C {lab_pin.sym} 1270 -400 0 1 {name=l44 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=MPM6
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 -370 0 1 {name=l45 lab=E}
C {lab_pin.sym} 1520 -430 0 1 {name=l46 lab=VOUT}
C {lab_pin.sym} 1480 -400 0 0 {name=l47 lab=G}
C {lab_pin.sym} 1520 -400 0 1 {name=l48 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1750 -400 0 0 {name=MPM7
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1770 -370 0 1 {name=l49 lab=E}
C {lab_pin.sym} 1770 -430 0 1 {name=l50 lab=VOUT}
C {lab_pin.sym} 1730 -400 0 0 {name=l51 lab=G}
C {lab_pin.sym} 1770 -400 0 1 {name=l52 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -400 0 0 {name=MPM8
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2020 -370 0 1 {name=l53 lab=E}
C {lab_pin.sym} 2020 -430 0 1 {name=l54 lab=VOUT}
C {lab_pin.sym} 1980 -400 0 0 {name=l55 lab=G}
C {lab_pin.sym} 2020 -400 0 1 {name=l56 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2250 -400 0 0 {name=MPM9
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2270 -370 0 1 {name=l57 lab=E}
C {lab_pin.sym} 2270 -430 0 1 {name=l58 lab=VOUT}
C {lab_pin.sym} 2230 -400 0 0 {name=l59 lab=G}
C {lab_pin.sym} 2270 -400 0 1 {name=l60 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -400 0 0 {name=MPM10
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2520 -370 0 1 {name=l61 lab=E}
C {lab_pin.sym} 2520 -430 0 1 {name=l62 lab=VOUT}
C {lab_pin.sym} 2480 -400 0 0 {name=l63 lab=G}
C {lab_pin.sym} 2520 -400 0 1 {name=l64 lab=VOUT}
C {sky130_fd_pr/pnp_05v5.sym} 0 650 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 680 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} -20 650 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l67 lab=E}
T {grounded base, 3.4 um emitter} 60 690 0 0 0.15 0.15 {}
T {estimated wire loads} 1400 500 0 0 0.15 0.15 {}
C {capa.sym} 1400 650 0 0 {name=Cw1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 620 0 1 {name=l68 lab=E}
C {lab_pin.sym} 1400 680 0 1 {name=l69 lab=VSS}
C {capa.sym} 1550 650 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1550 620 0 1 {name=l70 lab=G}
C {lab_pin.sym} 1550 680 0 1 {name=l71 lab=VSS}
