v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VB}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=INN}
C {opin.sym} -600 -200 0 0 {name=p6 lab=PU}
C {opin.sym} -600 -160 0 0 {name=p7 lab=A}
T {input pair: one centre unit against eight, common centroid in a 3 x 3 array} 0 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=M1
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
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=PU}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=S}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {centre unit, long for matching} 60 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=M2A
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
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=D2}
C {lab_pin.sym} 320 -370 0 1 {name=l6 lab=S}
C {lab_pin.sym} 280 -400 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VSS}
T {outer unit, eight give N} 360 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 -400 0 0 {name=M2B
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
C {lab_pin.sym} 570 -430 0 1 {name=l9 lab=D2}
C {lab_pin.sym} 570 -370 0 1 {name=l10 lab=S}
C {lab_pin.sym} 530 -400 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 570 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -400 0 0 {name=M2C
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
C {lab_pin.sym} 820 -430 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 820 -370 0 1 {name=l14 lab=S}
C {lab_pin.sym} 780 -400 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 820 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -400 0 0 {name=M2D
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
C {lab_pin.sym} 1070 -430 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 1070 -370 0 1 {name=l18 lab=S}
C {lab_pin.sym} 1030 -400 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 1070 -400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 0 {name=M2E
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
C {lab_pin.sym} 320 -180 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 320 -120 0 1 {name=l22 lab=S}
C {lab_pin.sym} 280 -150 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 320 -150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 -150 0 0 {name=M2F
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
C {lab_pin.sym} 570 -180 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 570 -120 0 1 {name=l26 lab=S}
C {lab_pin.sym} 530 -150 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 570 -150 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -150 0 0 {name=M2G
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
C {lab_pin.sym} 820 -180 0 1 {name=l29 lab=D2}
C {lab_pin.sym} 820 -120 0 1 {name=l30 lab=S}
C {lab_pin.sym} 780 -150 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 820 -150 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -150 0 0 {name=M2H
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
C {lab_pin.sym} 1070 -180 0 1 {name=l33 lab=D2}
C {lab_pin.sym} 1070 -120 0 1 {name=l34 lab=S}
C {lab_pin.sym} 1030 -150 0 0 {name=l35 lab=INN}
C {lab_pin.sym} 1070 -150 0 1 {name=l36 lab=VSS}
T {ring of dummies around the array} 0 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MD1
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
C {lab_pin.sym} 20 70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l40 lab=VSS}
T {dummy} 60 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 100 0 0 {name=MD2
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
C {lab_pin.sym} 270 70 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 270 130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 230 100 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 270 100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MD3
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
C {lab_pin.sym} 520 70 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 480 100 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 100 0 0 {name=MD4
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
C {lab_pin.sym} 770 70 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 770 130 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 730 100 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MD5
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
C {lab_pin.sym} 1020 70 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 130 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 100 0 0 {name=MD6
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
C {lab_pin.sym} 1270 70 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1270 130 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1230 100 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1270 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=MD7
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
C {lab_pin.sym} 1520 70 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1520 130 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1480 100 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 100 0 0 {name=MD8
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
C {lab_pin.sym} 1770 70 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1770 130 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1730 100 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1770 100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 350 0 0 {name=MD9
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
C {lab_pin.sym} 20 320 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 380 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} -20 350 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 350 0 0 {name=MD10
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
C {lab_pin.sym} 270 320 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 270 380 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 230 350 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 270 350 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 350 0 0 {name=MD11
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
C {lab_pin.sym} 520 320 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 520 380 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 480 350 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 520 350 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 350 0 0 {name=MD12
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
C {lab_pin.sym} 770 320 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 770 380 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 730 350 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 770 350 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 350 0 0 {name=MD13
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
C {lab_pin.sym} 1020 320 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1020 380 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 980 350 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 350 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 350 0 0 {name=MD14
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
C {lab_pin.sym} 1270 320 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1270 380 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1230 350 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1270 350 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 350 0 0 {name=MD15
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
C {lab_pin.sym} 1520 320 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1520 380 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1480 350 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 350 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 350 0 0 {name=MD16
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
C {lab_pin.sym} 1770 320 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1770 380 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1730 350 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1770 350 0 1 {name=l100 lab=VSS}
T {tail: eight vb units, 200 na at tt} 0 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=MT1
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
C {lab_pin.sym} 20 670 0 1 {name=l101 lab=S}
C {lab_pin.sym} 20 730 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l103 lab=VB}
C {lab_pin.sym} 20 700 0 1 {name=l104 lab=VSS}
T {vb unit} 60 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 700 0 0 {name=MT2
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
C {lab_pin.sym} 270 670 0 1 {name=l105 lab=S}
C {lab_pin.sym} 270 730 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 230 700 0 0 {name=l107 lab=VB}
C {lab_pin.sym} 270 700 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 700 0 0 {name=MT3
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
C {lab_pin.sym} 520 670 0 1 {name=l109 lab=S}
C {lab_pin.sym} 520 730 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l111 lab=VB}
C {lab_pin.sym} 520 700 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 750 700 0 0 {name=MT4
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
C {lab_pin.sym} 770 670 0 1 {name=l113 lab=S}
C {lab_pin.sym} 770 730 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 730 700 0 0 {name=l115 lab=VB}
C {lab_pin.sym} 770 700 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 700 0 0 {name=MT5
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
C {lab_pin.sym} 1020 670 0 1 {name=l117 lab=S}
C {lab_pin.sym} 1020 730 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l119 lab=VB}
C {lab_pin.sym} 1020 700 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1250 700 0 0 {name=MT6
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
C {lab_pin.sym} 1270 670 0 1 {name=l121 lab=S}
C {lab_pin.sym} 1270 730 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1230 700 0 0 {name=l123 lab=VB}
C {lab_pin.sym} 1270 700 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 700 0 0 {name=MT7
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
C {lab_pin.sym} 1520 670 0 1 {name=l125 lab=S}
C {lab_pin.sym} 1520 730 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1480 700 0 0 {name=l127 lab=VB}
C {lab_pin.sym} 1520 700 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1750 700 0 0 {name=MT8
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
C {lab_pin.sym} 1770 670 0 1 {name=l129 lab=S}
C {lab_pin.sym} 1770 730 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1730 700 0 0 {name=l131 lab=VB}
C {lab_pin.sym} 1770 700 0 1 {name=l132 lab=VSS}
T {loads: wide, weak inversion for headroom at 1.9 v} 2200 -560 0 0 0.15 0.15 {}
T {mp2, mp3 and their cascodes: two w 10 units each, common centroid in the row} 2200 -530 0 0 0.15 0.15 {}
T {separate instances, because copies made with m share one mismatch draw} 2200 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -400 0 0 {name=MP1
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
C {lab_pin.sym} 2220 -370 0 1 {name=l169 lab=PU}
C {lab_pin.sym} 2220 -430 0 1 {name=l170 lab=VIN}
C {lab_pin.sym} 2180 -400 0 0 {name=l171 lab=PU}
C {lab_pin.sym} 2220 -400 0 1 {name=l172 lab=VIN}
T {m1 load, l 4 keeps body current low} 2260 -360 0 0 0.15 0.15 {}
T {one w 20 device like mu1 to mu3, because w 10 is in another model bin} 2260 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -400 0 0 {name=MP2A
W=10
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
C {lab_pin.sym} 2620 -370 0 1 {name=l173 lab=D2IA}
C {lab_pin.sym} 2620 -430 0 1 {name=l174 lab=VIN}
C {lab_pin.sym} 2580 -400 0 0 {name=l175 lab=D2}
C {lab_pin.sym} 2620 -400 0 1 {name=l176 lab=VIN}
T {m2 load} 2660 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -400 0 0 {name=MP2B
W=10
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
C {lab_pin.sym} 2920 -370 0 1 {name=l177 lab=D2IB}
C {lab_pin.sym} 2920 -430 0 1 {name=l178 lab=VIN}
C {lab_pin.sym} 2880 -400 0 0 {name=l179 lab=D2}
C {lab_pin.sym} 2920 -400 0 1 {name=l180 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -100 0 0 {name=MP2CA
W=10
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
C {lab_pin.sym} 2620 -70 0 1 {name=l181 lab=D2}
C {lab_pin.sym} 2620 -130 0 1 {name=l182 lab=D2IA}
C {lab_pin.sym} 2580 -100 0 0 {name=l183 lab=VC}
C {lab_pin.sym} 2620 -100 0 1 {name=l184 lab=VIN}
T {cascode, equal vsd to mp3} 2660 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -100 0 0 {name=MP2CB
W=10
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
C {lab_pin.sym} 2920 -70 0 1 {name=l185 lab=D2}
C {lab_pin.sym} 2920 -130 0 1 {name=l186 lab=D2IB}
C {lab_pin.sym} 2880 -100 0 0 {name=l187 lab=VC}
C {lab_pin.sym} 2920 -100 0 1 {name=l188 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -400 0 0 {name=MP3A
W=10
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
C {lab_pin.sym} 3320 -370 0 1 {name=l189 lab=A3IA}
C {lab_pin.sym} 3320 -430 0 1 {name=l190 lab=VIN}
C {lab_pin.sym} 3280 -400 0 0 {name=l191 lab=D2}
C {lab_pin.sym} 3320 -400 0 1 {name=l192 lab=VIN}
T {mirror of the m2 side} 3360 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -400 0 0 {name=MP3B
W=10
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
C {lab_pin.sym} 3620 -370 0 1 {name=l193 lab=A3IB}
C {lab_pin.sym} 3620 -430 0 1 {name=l194 lab=VIN}
C {lab_pin.sym} 3580 -400 0 0 {name=l195 lab=D2}
C {lab_pin.sym} 3620 -400 0 1 {name=l196 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -100 0 0 {name=MP3CA
W=10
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
C {lab_pin.sym} 3320 -70 0 1 {name=l197 lab=A}
C {lab_pin.sym} 3320 -130 0 1 {name=l198 lab=A3IA}
C {lab_pin.sym} 3280 -100 0 0 {name=l199 lab=VC}
C {lab_pin.sym} 3320 -100 0 1 {name=l200 lab=VIN}
T {cascode, takes the input swing} 3360 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -100 0 0 {name=MP3CB
W=10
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
C {lab_pin.sym} 3620 -70 0 1 {name=l201 lab=A}
C {lab_pin.sym} 3620 -130 0 1 {name=l202 lab=A3IB}
C {lab_pin.sym} 3580 -100 0 0 {name=l203 lab=VC}
C {lab_pin.sym} 3620 -100 0 1 {name=l204 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 -400 0 0 {name=MVC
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4020 -370 0 1 {name=l153 lab=VC}
C {lab_pin.sym} 4020 -430 0 1 {name=l154 lab=VIN}
C {lab_pin.sym} 3980 -400 0 0 {name=l155 lab=VC}
C {lab_pin.sym} 4020 -400 0 1 {name=l156 lab=VIN}
T {narrow diode sets cascode gates} 4060 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 -100 0 0 {name=MVCS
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
C {lab_pin.sym} 4020 -130 0 1 {name=l157 lab=VC}
C {lab_pin.sym} 4020 -70 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 3980 -100 0 0 {name=l159 lab=VB}
C {lab_pin.sym} 4020 -100 0 1 {name=l160 lab=VSS}
T {vb unit} 4060 -60 0 0 0.15 0.15 {}
T {node a: self-cascoded diode, matches the driver} 2200 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 400 0 0 {name=MNAT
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
C {lab_pin.sym} 2220 370 0 1 {name=l161 lab=A}
C {lab_pin.sym} 2220 430 0 1 {name=l162 lab=NAI}
C {lab_pin.sym} 2180 400 0 0 {name=l163 lab=A}
C {lab_pin.sym} 2220 400 0 1 {name=l164 lab=VSS}
T {wide top keeps the bottom vds small} 2260 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 700 0 0 {name=MNA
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
C {lab_pin.sym} 2220 670 0 1 {name=l165 lab=NAI}
C {lab_pin.sym} 2220 730 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2180 700 0 0 {name=l167 lab=A}
C {lab_pin.sym} 2220 700 0 1 {name=l168 lab=VSS}
T {long bottom sets the ratio} 2260 740 0 0 0.15 0.15 {}
