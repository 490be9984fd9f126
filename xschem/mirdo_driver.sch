v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VB}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=PB}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=PU}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=A}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=TAPL}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=GATE}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VOUT}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=XN}
T {current-source pull-up: three m1-side units, ip = 300 na} 0 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MU1
W=20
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
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=GATE}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=PU}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VIN}
T {matches mp1} 60 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -400 0 0 {name=MU2
W=20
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
C {lab_pin.sym} 270 -370 0 1 {name=l5 lab=GATE}
C {lab_pin.sym} 270 -430 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} 230 -400 0 0 {name=l7 lab=PU}
C {lab_pin.sym} 270 -400 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=MU3
W=20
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
C {lab_pin.sym} 520 -370 0 1 {name=l9 lab=GATE}
C {lab_pin.sym} 520 -430 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 480 -400 0 0 {name=l11 lab=PU}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=VIN}
T {common-source pull-down: three node-a units, self-cascoded} 0 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MDT1
W=20
L=2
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
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} 20 -70 0 1 {name=l14 lab=GD1}
C {lab_pin.sym} -20 -100 0 0 {name=l15 lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VSS}
T {wide top takes the gate swing} 60 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MD1
W=2
L=20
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
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=GD1}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=A}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {matches mna} 60 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 -100 0 0 {name=MDT2
W=20
L=2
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
C {lab_pin.sym} 270 -130 0 1 {name=l21 lab=GATE}
C {lab_pin.sym} 270 -70 0 1 {name=l22 lab=GD2}
C {lab_pin.sym} 230 -100 0 0 {name=l23 lab=A}
C {lab_pin.sym} 270 -100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 200 0 0 {name=MD2
W=2
L=20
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
C {lab_pin.sym} 270 170 0 1 {name=l25 lab=GD2}
C {lab_pin.sym} 270 230 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 230 200 0 0 {name=l27 lab=A}
C {lab_pin.sym} 270 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -100 0 0 {name=MDT3
W=20
L=2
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
C {lab_pin.sym} 520 -130 0 1 {name=l29 lab=GATE}
C {lab_pin.sym} 520 -70 0 1 {name=l30 lab=GD3}
C {lab_pin.sym} 480 -100 0 0 {name=l31 lab=A}
C {lab_pin.sym} 520 -100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MD3
W=2
L=20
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
C {lab_pin.sym} 520 170 0 1 {name=l33 lab=GD3}
C {lab_pin.sym} 520 230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l35 lab=A}
C {lab_pin.sym} 520 200 0 1 {name=l36 lab=VSS}
T {miller compensation from the output} 900 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CC model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l37 lab=GATE}
C {lab_pin.sym} 900 -370 0 1 {name=l38 lab=CX}
T {2.5 pf sets the unity-gain frequency} 940 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=RC
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -130 0 1 {name=l39 lab=CX}
C {lab_pin.sym} 900 -70 0 1 {name=l40 lab=VOUT}
C {lab_pin.sym} 880 -100 0 0 {name=l41 lab=VSS}
T {280 k zero lifts the no-load margin} 940 -60 0 0 0.15 0.15 {}
T {input-ramp feed-forward, rising input: cff into a mirror onto the gate} 1400 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=CFF model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 1400 -370 0 1 {name=l43 lab=F}
T {about cc/3, the mirror gives x3} 1440 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -400 0 0 {name=MFF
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1720 -430 0 1 {name=l44 lab=F}
C {lab_pin.sym} 1720 -370 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1680 -400 0 0 {name=l46 lab=F}
C {lab_pin.sym} 1720 -400 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1950 -400 0 0 {name=MFM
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1970 -430 0 1 {name=l48 lab=PF}
C {lab_pin.sym} 1970 -370 0 1 {name=l49 lab=FS}
C {lab_pin.sym} 1930 -400 0 0 {name=l50 lab=F}
C {lab_pin.sym} 1970 -400 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1950 -100 0 0 {name=MFS
W=2
L=1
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
C {lab_pin.sym} 1970 -130 0 1 {name=l52 lab=FS}
C {lab_pin.sym} 1970 -70 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1930 -100 0 0 {name=l54 lab=FENB}
C {lab_pin.sym} 1970 -100 0 1 {name=l55 lab=VSS}
T {off until the taps are up} 2010 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -400 0 0 {name=MPF
W=4
L=1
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
C {lab_pin.sym} 2220 -370 0 1 {name=l56 lab=PF}
C {lab_pin.sym} 2220 -430 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 2180 -400 0 0 {name=l58 lab=PF}
C {lab_pin.sym} 2220 -400 0 1 {name=l59 lab=VIN}
T {short, fast mirror} 2260 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -100 0 0 {name=MPFB
W=1
L=10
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
C {lab_pin.sym} 2220 -70 0 1 {name=l60 lab=PF}
C {lab_pin.sym} 2220 -130 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 2180 -100 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 2220 -100 0 1 {name=l63 lab=VIN}
T {pb unit: dead band for idle current} 2260 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2450 -400 0 0 {name=MPF1
W=4
L=1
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
C {lab_pin.sym} 2470 -370 0 1 {name=l64 lab=GATE}
C {lab_pin.sym} 2470 -430 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 2430 -400 0 0 {name=l66 lab=PF}
C {lab_pin.sym} 2470 -400 0 1 {name=l67 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -400 0 0 {name=MPF2
W=4
L=1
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
C {lab_pin.sym} 2720 -370 0 1 {name=l68 lab=GATE}
C {lab_pin.sym} 2720 -430 0 1 {name=l69 lab=VIN}
C {lab_pin.sym} 2680 -400 0 0 {name=l70 lab=PF}
C {lab_pin.sym} 2720 -400 0 1 {name=l71 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2950 -400 0 0 {name=MPF3
W=4
L=1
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
C {lab_pin.sym} 2970 -370 0 1 {name=l72 lab=GATE}
C {lab_pin.sym} 2970 -430 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} 2930 -400 0 0 {name=l74 lab=PF}
C {lab_pin.sym} 2970 -400 0 1 {name=l75 lab=VIN}
T {falling input: clamp on node f, its current mirrored into node a} 1400 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MCL
W=2
L=1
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
C {lab_pin.sym} 1420 270 0 1 {name=l76 lab=PD}
C {lab_pin.sym} 1420 330 0 1 {name=l77 lab=F}
C {lab_pin.sym} 1380 300 0 0 {name=l78 lab=R}
C {lab_pin.sym} 1420 300 0 1 {name=l79 lab=VSS}
T {follower holds f at its idle level} 1460 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 300 0 0 {name=MRP
W=1
L=10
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
C {lab_pin.sym} 1720 330 0 1 {name=l80 lab=R}
C {lab_pin.sym} 1720 270 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} 1680 300 0 0 {name=l82 lab=PB}
C {lab_pin.sym} 1720 300 0 1 {name=l83 lab=VIN}
T {pb unit} 1760 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1950 300 0 0 {name=MR1
W=10
L=1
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
C {lab_pin.sym} 1970 270 0 1 {name=l84 lab=R}
C {lab_pin.sym} 1970 330 0 1 {name=l85 lab=R2}
C {lab_pin.sym} 1930 300 0 0 {name=l86 lab=R}
C {lab_pin.sym} 1970 300 0 1 {name=l87 lab=VSS}
T {wide diodes: idle ~1 na by translinear ratio} 2010 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1950 600 0 0 {name=MR2
W=10
L=1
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
C {lab_pin.sym} 1970 570 0 1 {name=l88 lab=R2}
C {lab_pin.sym} 1970 630 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1930 600 0 0 {name=l90 lab=R2}
C {lab_pin.sym} 1970 600 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 300 0 0 {name=MPD
W=4
L=1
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
C {lab_pin.sym} 2220 330 0 1 {name=l92 lab=PD}
C {lab_pin.sym} 2220 270 0 1 {name=l93 lab=VIN}
C {lab_pin.sym} 2180 300 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 2220 300 0 1 {name=l95 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 600 0 0 {name=MPDB
W=1
L=10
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
C {lab_pin.sym} 2220 630 0 1 {name=l96 lab=PD}
C {lab_pin.sym} 2220 570 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 2180 600 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 2220 600 0 1 {name=l99 lab=VIN}
T {pb unit: dead band} 2260 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2450 300 0 0 {name=MPD1
W=4
L=1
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
C {lab_pin.sym} 2470 330 0 1 {name=l100 lab=A}
C {lab_pin.sym} 2470 270 0 1 {name=l101 lab=VIN}
C {lab_pin.sym} 2430 300 0 0 {name=l102 lab=PD}
C {lab_pin.sym} 2470 300 0 1 {name=l103 lab=VIN}
T {feed-forward enable: taps above an nmos threshold} 3200 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -400 0 0 {name=MFEP
W=1
L=10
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
C {lab_pin.sym} 3220 -370 0 1 {name=l104 lab=FEN}
C {lab_pin.sym} 3220 -430 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 3180 -400 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 3220 -400 0 1 {name=l107 lab=VIN}
T {pb unit} 3260 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -100 0 0 {name=MFEN
W=1
L=2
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
C {lab_pin.sym} 3220 -130 0 1 {name=l108 lab=FEN}
C {lab_pin.sym} 3220 -70 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 3180 -100 0 0 {name=l110 lab=TAPL}
C {lab_pin.sym} 3220 -100 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -400 0 0 {name=MFIP
W=1
L=1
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
C {lab_pin.sym} 3520 -370 0 1 {name=l112 lab=FENB}
C {lab_pin.sym} 3520 -430 0 1 {name=l113 lab=VIN}
C {lab_pin.sym} 3480 -400 0 0 {name=l114 lab=FEN}
C {lab_pin.sym} 3520 -400 0 1 {name=l115 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -100 0 0 {name=MFIN
W=1
L=1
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
C {lab_pin.sym} 3520 -130 0 1 {name=l116 lab=FENB}
C {lab_pin.sym} 3520 -70 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 3480 -100 0 0 {name=l118 lab=FEN}
C {lab_pin.sym} 3520 -100 0 1 {name=l119 lab=VSS}
T {start-up pull-down, released once either side of the pair conducts} 3200 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 300 0 0 {name=MENP
W=1
L=10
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
C {lab_pin.sym} 3220 330 0 1 {name=l120 lab=EN}
C {lab_pin.sym} 3220 270 0 1 {name=l121 lab=VIN}
C {lab_pin.sym} 3180 300 0 0 {name=l122 lab=PB}
C {lab_pin.sym} 3220 300 0 1 {name=l123 lab=VIN}
T {pb unit} 3260 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3450 300 0 0 {name=MDET
W=2
L=20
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
C {lab_pin.sym} 3470 270 0 1 {name=l124 lab=EN}
C {lab_pin.sym} 3470 330 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 3430 300 0 0 {name=l126 lab=A}
C {lab_pin.sym} 3470 300 0 1 {name=l127 lab=VSS}
T {m2 side alive} 3510 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 300 0 0 {name=MPS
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
C {lab_pin.sym} 3720 330 0 1 {name=l128 lab=S1}
C {lab_pin.sym} 3720 270 0 1 {name=l129 lab=VIN}
C {lab_pin.sym} 3680 300 0 0 {name=l130 lab=PU}
C {lab_pin.sym} 3720 300 0 1 {name=l131 lab=VIN}
T {a tenth of the m1 side} 3760 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3950 300 0 0 {name=MNS
W=1
L=20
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
C {lab_pin.sym} 3970 270 0 1 {name=l132 lab=S1}
C {lab_pin.sym} 3970 330 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 3930 300 0 0 {name=l134 lab=S1}
C {lab_pin.sym} 3970 300 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3450 600 0 0 {name=MDS1
W=1
L=20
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
C {lab_pin.sym} 3470 570 0 1 {name=l136 lab=EN}
C {lab_pin.sym} 3470 630 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 3430 600 0 0 {name=l138 lab=S1}
C {lab_pin.sym} 3470 600 0 1 {name=l139 lab=VSS}
T {m1 side alive} 3510 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 600 0 0 {name=MDS2
W=1
L=20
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
C {lab_pin.sym} 3720 570 0 1 {name=l140 lab=EN}
C {lab_pin.sym} 3720 630 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 3680 600 0 0 {name=l142 lab=S1}
C {lab_pin.sym} 3720 600 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3950 600 0 0 {name=MDS3
W=1
L=20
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
C {lab_pin.sym} 3970 570 0 1 {name=l144 lab=EN}
C {lab_pin.sym} 3970 630 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 3930 600 0 0 {name=l146 lab=S1}
C {lab_pin.sym} 3970 600 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4300 300 0 0 {name=MSW
W=1
L=1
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
C {lab_pin.sym} 4320 270 0 1 {name=l148 lab=GATE}
C {lab_pin.sym} 4320 330 0 1 {name=l149 lab=SX}
C {lab_pin.sym} 4280 300 0 0 {name=l150 lab=EN}
C {lab_pin.sym} 4320 300 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4300 600 0 0 {name=MSU1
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
C {lab_pin.sym} 4320 570 0 1 {name=l152 lab=SX}
C {lab_pin.sym} 4320 630 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 4280 600 0 0 {name=l154 lab=VB}
C {lab_pin.sym} 4320 600 0 1 {name=l155 lab=VSS}
T {twelve vb units, 300 na = ip: brings the gate down from the hold} 4360 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4550 600 0 0 {name=MSU2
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
C {lab_pin.sym} 4570 570 0 1 {name=l156 lab=SX}
C {lab_pin.sym} 4570 630 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 4530 600 0 0 {name=l158 lab=VB}
C {lab_pin.sym} 4570 600 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 600 0 0 {name=MSU3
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
C {lab_pin.sym} 4820 570 0 1 {name=l300 lab=SX}
C {lab_pin.sym} 4820 630 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 4780 600 0 0 {name=l302 lab=VB}
C {lab_pin.sym} 4820 600 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5050 600 0 0 {name=MSU4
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
C {lab_pin.sym} 5070 570 0 1 {name=l304 lab=SX}
C {lab_pin.sym} 5070 630 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 5030 600 0 0 {name=l306 lab=VB}
C {lab_pin.sym} 5070 600 0 1 {name=l307 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5300 600 0 0 {name=MSU5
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
C {lab_pin.sym} 5320 570 0 1 {name=l308 lab=SX}
C {lab_pin.sym} 5320 630 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 5280 600 0 0 {name=l310 lab=VB}
C {lab_pin.sym} 5320 600 0 1 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5550 600 0 0 {name=MSU6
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
C {lab_pin.sym} 5570 570 0 1 {name=l312 lab=SX}
C {lab_pin.sym} 5570 630 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 5530 600 0 0 {name=l314 lab=VB}
C {lab_pin.sym} 5570 600 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 600 0 0 {name=MSU7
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
C {lab_pin.sym} 5820 570 0 1 {name=l316 lab=SX}
C {lab_pin.sym} 5820 630 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 5780 600 0 0 {name=l318 lab=VB}
C {lab_pin.sym} 5820 600 0 1 {name=l319 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6050 600 0 0 {name=MSU8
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
C {lab_pin.sym} 6070 570 0 1 {name=l320 lab=SX}
C {lab_pin.sym} 6070 630 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 6030 600 0 0 {name=l322 lab=VB}
C {lab_pin.sym} 6070 600 0 1 {name=l323 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6300 600 0 0 {name=MSU9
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
C {lab_pin.sym} 6320 570 0 1 {name=l324 lab=SX}
C {lab_pin.sym} 6320 630 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 6280 600 0 0 {name=l326 lab=VB}
C {lab_pin.sym} 6320 600 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6550 600 0 0 {name=MSU10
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
C {lab_pin.sym} 6570 570 0 1 {name=l328 lab=SX}
C {lab_pin.sym} 6570 630 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 6530 600 0 0 {name=l330 lab=VB}
C {lab_pin.sym} 6570 600 0 1 {name=l331 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6800 600 0 0 {name=MSU11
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
C {lab_pin.sym} 6820 570 0 1 {name=l332 lab=SX}
C {lab_pin.sym} 6820 630 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 6780 600 0 0 {name=l334 lab=VB}
C {lab_pin.sym} 6820 600 0 1 {name=l335 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7050 600 0 0 {name=MSU12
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
C {lab_pin.sym} 7070 570 0 1 {name=l336 lab=SX}
C {lab_pin.sym} 7070 630 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 7030 600 0 0 {name=l338 lab=VB}
C {lab_pin.sym} 7070 600 0 1 {name=l339 lab=VSS}
T {estimated wire loads} 4300 -560 0 0 0.15 0.15 {}
C {capa.sym} 4300 -400 0 0 {name=Cw1
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4300 -430 0 1 {name=l160 lab=GATE}
C {lab_pin.sym} 4300 -370 0 1 {name=l161 lab=VSS}
C {capa.sym} 4450 -400 0 0 {name=Cw2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4450 -430 0 1 {name=l162 lab=PU}
C {lab_pin.sym} 4450 -370 0 1 {name=l163 lab=VSS}
C {capa.sym} 4600 -400 0 0 {name=Cw3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4600 -430 0 1 {name=l164 lab=A}
C {lab_pin.sym} 4600 -370 0 1 {name=l165 lab=VSS}
C {capa.sym} 4750 -400 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4750 -430 0 1 {name=l166 lab=PF}
C {lab_pin.sym} 4750 -370 0 1 {name=l167 lab=VSS}
C {capa.sym} 4900 -400 0 0 {name=Cw5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4900 -430 0 1 {name=l168 lab=PD}
C {lab_pin.sym} 4900 -370 0 1 {name=l169 lab=VSS}
C {capa.sym} 5050 -400 0 0 {name=Cw6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5050 -430 0 1 {name=l170 lab=F}
C {lab_pin.sym} 5050 -370 0 1 {name=l171 lab=VSS}
C {capa.sym} 5200 -400 0 0 {name=Cw7
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5200 -430 0 1 {name=l172 lab=EN}
C {lab_pin.sym} 5200 -370 0 1 {name=l173 lab=VSS}
T {pass device held off until the bias generator runs} 900 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=MH
W=2
L=1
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
C {lab_pin.sym} 920 330 0 1 {name=l174 lab=GATE}
C {lab_pin.sym} 920 270 0 1 {name=l175 lab=VIN}
C {lab_pin.sym} 880 300 0 0 {name=l176 lab=XN}
C {lab_pin.sym} 920 300 0 1 {name=l177 lab=VIN}
C {capa.sym} 5350 -400 0 0 {name=Cw8
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5350 -430 0 1 {name=l178 lab=XN}
C {lab_pin.sym} 5350 -370 0 1 {name=l179 lab=VSS}
