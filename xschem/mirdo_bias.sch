v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -560 0 0 {name=p1 lab=VIN}
C {iopin.sym} -500 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -500 0 0 {name=p3 lab=G0}
C {ipin.sym} -500 -470 0 0 {name=p4 lab=G1}
C {ipin.sym} -500 -440 0 0 {name=p5 lab=G2}
C {opin.sym} -500 -410 0 0 {name=p6 lab=VB}
C {opin.sym} -500 -380 0 0 {name=p7 lab=PB}
C {opin.sym} -500 -350 0 0 {name=p8 lab=XN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -460 0 0 {name=MP1A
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
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=VIN}
T {pb units, diode at 40 na} -70 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -460 0 0 {name=MP1B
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
C {lab_pin.sym} 260 -490 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 220 -460 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 260 -430 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 260 -460 0 1 {name=l8 lab=VIN}
T {pb units, diode at 40 na} 170 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=M30A
W=0.5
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
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=PB}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=N30_1}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
T {long stack keeps m30 gm low} -70 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -90 0 0 {name=M30B
W=0.5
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
C {lab_pin.sym} 20 -120 0 1 {name=l13 lab=N30_1}
C {lab_pin.sym} -20 -90 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l15 lab=N30_2}
C {lab_pin.sym} 20 -90 0 1 {name=l16 lab=VSS}
T {long stack keeps m30 gm low} -70 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 20 0 0 {name=M30C
W=0.5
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
C {lab_pin.sym} 20 -10 0 1 {name=l17 lab=N30_2}
C {lab_pin.sym} -20 20 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 50 0 1 {name=l19 lab=N30_3}
C {lab_pin.sym} 20 20 0 1 {name=l20 lab=VSS}
T {long stack keeps m30 gm low} -70 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 130 0 0 {name=M30D
W=0.5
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
C {lab_pin.sym} 20 100 0 1 {name=l21 lab=N30_3}
C {lab_pin.sym} -20 130 0 0 {name=l22 lab=Y}
C {lab_pin.sym} 20 160 0 1 {name=l23 lab=N30_4}
C {lab_pin.sym} 20 130 0 1 {name=l24 lab=VSS}
T {long stack keeps m30 gm low} -70 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=M30E
W=0.5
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
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=N30_4}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=N30_5}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=VSS}
T {long stack keeps m30 gm low} -70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 350 0 0 {name=M30F
W=0.5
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
C {lab_pin.sym} 20 320 0 1 {name=l29 lab=N30_5}
C {lab_pin.sym} -20 350 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 20 380 0 1 {name=l31 lab=N30_6}
C {lab_pin.sym} 20 350 0 1 {name=l32 lab=VSS}
T {long stack keeps m30 gm low} -70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 460 0 0 {name=M30G
W=0.5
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
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=N30_6}
C {lab_pin.sym} -20 460 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=N30_7}
C {lab_pin.sym} 20 460 0 1 {name=l36 lab=VSS}
T {long stack keeps m30 gm low} -70 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 570 0 0 {name=M30H
W=0.5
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
C {lab_pin.sym} 20 540 0 1 {name=l37 lab=N30_7}
C {lab_pin.sym} -20 570 0 0 {name=l38 lab=Y}
C {lab_pin.sym} 20 600 0 1 {name=l39 lab=N30_8}
C {lab_pin.sym} 20 570 0 1 {name=l40 lab=VSS}
T {long stack keeps m30 gm low} -70 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 680 0 0 {name=M30I
W=0.5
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
C {lab_pin.sym} 20 650 0 1 {name=l41 lab=N30_8}
C {lab_pin.sym} -20 680 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 20 710 0 1 {name=l43 lab=N30_9}
C {lab_pin.sym} 20 680 0 1 {name=l44 lab=VSS}
T {long stack keeps m30 gm low} -70 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 790 0 0 {name=M30J
W=0.5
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
C {lab_pin.sym} 20 760 0 1 {name=l45 lab=N30_9}
C {lab_pin.sym} -20 790 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 20 820 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 790 0 1 {name=l48 lab=VSS}
T {long stack keeps m30 gm low} -70 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -460 0 0 {name=MP2A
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
C {lab_pin.sym} 620 -490 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 580 -460 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 620 -430 0 1 {name=l51 lab=QS}
C {lab_pin.sym} 620 -460 0 1 {name=l52 lab=VIN}
T {five units feed qs, 100 na} 530 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -460 0 0 {name=MP2B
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
C {lab_pin.sym} 860 -490 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 820 -460 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 860 -430 0 1 {name=l55 lab=QS}
C {lab_pin.sym} 860 -460 0 1 {name=l56 lab=VIN}
T {five units feed qs, 100 na} 770 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -460 0 0 {name=MP2C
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
C {lab_pin.sym} 1100 -490 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 1060 -460 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1100 -430 0 1 {name=l59 lab=QS}
C {lab_pin.sym} 1100 -460 0 1 {name=l60 lab=VIN}
T {five units feed qs, 100 na} 1010 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -460 0 0 {name=MP2D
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
C {lab_pin.sym} 1340 -490 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1300 -460 0 0 {name=l62 lab=PB}
C {lab_pin.sym} 1340 -430 0 1 {name=l63 lab=QS}
C {lab_pin.sym} 1340 -460 0 1 {name=l64 lab=VIN}
T {five units feed qs, 100 na} 1250 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -460 0 0 {name=MP2E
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
C {lab_pin.sym} 1580 -490 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 1540 -460 0 0 {name=l66 lab=PB}
C {lab_pin.sym} 1580 -430 0 1 {name=l67 lab=QS}
C {lab_pin.sym} 1580 -460 0 1 {name=l68 lab=VIN}
T {five units feed qs, 100 na} 1490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 -200 0 0 {name=R1
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -230 0 1 {name=l69 lab=VB}
C {lab_pin.sym} 640 -170 0 1 {name=l70 lab=R4_1}
C {lab_pin.sym} 620 -200 0 0 {name=l71 lab=VSS}
T {half-step unit of r4} 570 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 -90 0 0 {name=R2
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -120 0 1 {name=l72 lab=R4_1}
C {lab_pin.sym} 640 -60 0 1 {name=l73 lab=R4_2}
C {lab_pin.sym} 620 -90 0 0 {name=l74 lab=VSS}
T {half-step unit of r4} 570 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 20 0 0 {name=R3
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -10 0 1 {name=l75 lab=R4_2}
C {lab_pin.sym} 640 50 0 1 {name=l76 lab=R4_3}
C {lab_pin.sym} 620 20 0 0 {name=l77 lab=VSS}
T {half-step unit of r4} 570 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 130 0 0 {name=R4
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 100 0 1 {name=l78 lab=R4_3}
C {lab_pin.sym} 640 160 0 1 {name=l79 lab=R4_4}
C {lab_pin.sym} 620 130 0 0 {name=l80 lab=VSS}
T {half-step unit of r4} 570 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 240 0 0 {name=R5
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 210 0 1 {name=l81 lab=R4_4}
C {lab_pin.sym} 640 270 0 1 {name=l82 lab=R4_5}
C {lab_pin.sym} 620 240 0 0 {name=l83 lab=VSS}
T {half-step unit of r4} 570 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 350 0 0 {name=R6
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 320 0 1 {name=l84 lab=R4_5}
C {lab_pin.sym} 640 380 0 1 {name=l85 lab=R4_6}
C {lab_pin.sym} 620 350 0 0 {name=l86 lab=VSS}
T {half-step unit of r4} 570 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 460 0 0 {name=R7
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 430 0 1 {name=l87 lab=R4_6}
C {lab_pin.sym} 640 490 0 1 {name=l88 lab=R4_7}
C {lab_pin.sym} 620 460 0 0 {name=l89 lab=VSS}
T {half-step unit of r4} 570 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 570 0 0 {name=R8
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 540 0 1 {name=l90 lab=R4_7}
C {lab_pin.sym} 640 600 0 1 {name=l91 lab=R4_8}
C {lab_pin.sym} 620 570 0 0 {name=l92 lab=VSS}
T {half-step unit of r4} 570 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 680 0 0 {name=R9
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 650 0 1 {name=l93 lab=R4_8}
C {lab_pin.sym} 640 710 0 1 {name=l94 lab=R4_9}
C {lab_pin.sym} 620 680 0 0 {name=l95 lab=VSS}
T {half-step unit of r4} 570 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 790 0 0 {name=R10
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 760 0 1 {name=l96 lab=R4_9}
C {lab_pin.sym} 640 820 0 1 {name=l97 lab=R4_10}
C {lab_pin.sym} 620 790 0 0 {name=l98 lab=VSS}
T {half-step unit of r4} 570 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 -200 0 0 {name=R11
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -230 0 1 {name=l99 lab=R4_10}
C {lab_pin.sym} 880 -170 0 1 {name=l100 lab=R4_11}
C {lab_pin.sym} 860 -200 0 0 {name=l101 lab=VSS}
T {half-step unit of r4} 810 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 -90 0 0 {name=R12
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -120 0 1 {name=l102 lab=R4_11}
C {lab_pin.sym} 880 -60 0 1 {name=l103 lab=R4_12}
C {lab_pin.sym} 860 -90 0 0 {name=l104 lab=VSS}
T {half-step unit of r4} 810 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 20 0 0 {name=R13
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 -10 0 1 {name=l105 lab=R4_12}
C {lab_pin.sym} 880 50 0 1 {name=l106 lab=R4_13}
C {lab_pin.sym} 860 20 0 0 {name=l107 lab=VSS}
T {half-step unit of r4} 810 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 130 0 0 {name=R14
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 100 0 1 {name=l108 lab=R4_13}
C {lab_pin.sym} 880 160 0 1 {name=l109 lab=R4_14}
C {lab_pin.sym} 860 130 0 0 {name=l110 lab=VSS}
T {half-step unit of r4} 810 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 240 0 0 {name=R15
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 210 0 1 {name=l111 lab=R4_14}
C {lab_pin.sym} 880 270 0 1 {name=l112 lab=R4_15}
C {lab_pin.sym} 860 240 0 0 {name=l113 lab=VSS}
T {half-step unit of r4} 810 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 350 0 0 {name=R16
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 320 0 1 {name=l114 lab=R4_15}
C {lab_pin.sym} 880 380 0 1 {name=l115 lab=R4_16}
C {lab_pin.sym} 860 350 0 0 {name=l116 lab=VSS}
T {half-step unit of r4} 810 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 460 0 0 {name=R17
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 430 0 1 {name=l117 lab=R4_16}
C {lab_pin.sym} 880 490 0 1 {name=l118 lab=R4_17}
C {lab_pin.sym} 860 460 0 0 {name=l119 lab=VSS}
T {half-step unit of r4} 810 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 570 0 0 {name=R18
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 540 0 1 {name=l120 lab=R4_17}
C {lab_pin.sym} 880 600 0 1 {name=l121 lab=R4_18}
C {lab_pin.sym} 860 570 0 0 {name=l122 lab=VSS}
T {half-step unit of r4} 810 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 680 0 0 {name=R19
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 650 0 1 {name=l123 lab=R4_18}
C {lab_pin.sym} 880 710 0 1 {name=l124 lab=R4_19}
C {lab_pin.sym} 860 680 0 0 {name=l125 lab=VSS}
T {half-step unit of r4} 810 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 790 0 0 {name=R20
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 760 0 1 {name=l126 lab=R4_19}
C {lab_pin.sym} 880 820 0 1 {name=l127 lab=R4_20}
C {lab_pin.sym} 860 790 0 0 {name=l128 lab=VSS}
T {half-step unit of r4} 810 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -200 0 0 {name=R21
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 -230 0 1 {name=l129 lab=R4_20}
C {lab_pin.sym} 1120 -170 0 1 {name=l130 lab=R4_21}
C {lab_pin.sym} 1100 -200 0 0 {name=l131 lab=VSS}
T {half-step unit of r4} 1050 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -90 0 0 {name=R22
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 -120 0 1 {name=l132 lab=R4_21}
C {lab_pin.sym} 1120 -60 0 1 {name=l133 lab=R4_22}
C {lab_pin.sym} 1100 -90 0 0 {name=l134 lab=VSS}
T {half-step unit of r4} 1050 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 20 0 0 {name=R23
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 -10 0 1 {name=l135 lab=R4_22}
C {lab_pin.sym} 1120 50 0 1 {name=l136 lab=T4}
C {lab_pin.sym} 1100 20 0 0 {name=l137 lab=VSS}
T {half-step unit of r4} 1050 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 130 0 0 {name=R24
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 100 0 1 {name=l138 lab=T4}
C {lab_pin.sym} 1120 160 0 1 {name=l139 lab=T4_1}
C {lab_pin.sym} 1100 130 0 0 {name=l140 lab=VSS}
T {half-step unit, 4-step segment} 1050 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 240 0 0 {name=R25
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 210 0 1 {name=l141 lab=T4_1}
C {lab_pin.sym} 1120 270 0 1 {name=l142 lab=T4_2}
C {lab_pin.sym} 1100 240 0 0 {name=l143 lab=VSS}
T {half-step unit, 4-step segment} 1050 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 350 0 0 {name=R26
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 320 0 1 {name=l144 lab=T4_2}
C {lab_pin.sym} 1120 380 0 1 {name=l145 lab=T4_3}
C {lab_pin.sym} 1100 350 0 0 {name=l146 lab=VSS}
T {half-step unit, 4-step segment} 1050 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 460 0 0 {name=R27
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 430 0 1 {name=l147 lab=T4_3}
C {lab_pin.sym} 1120 490 0 1 {name=l148 lab=T4_4}
C {lab_pin.sym} 1100 460 0 0 {name=l149 lab=VSS}
T {half-step unit, 4-step segment} 1050 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 570 0 0 {name=R28
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 540 0 1 {name=l150 lab=T4_4}
C {lab_pin.sym} 1120 600 0 1 {name=l151 lab=T4_5}
C {lab_pin.sym} 1100 570 0 0 {name=l152 lab=VSS}
T {half-step unit, 4-step segment} 1050 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 680 0 0 {name=R29
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 650 0 1 {name=l153 lab=T4_5}
C {lab_pin.sym} 1120 710 0 1 {name=l154 lab=T4_6}
C {lab_pin.sym} 1100 680 0 0 {name=l155 lab=VSS}
T {half-step unit, 4-step segment} 1050 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 790 0 0 {name=R30
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 760 0 1 {name=l156 lab=T4_6}
C {lab_pin.sym} 1120 820 0 1 {name=l157 lab=T4_7}
C {lab_pin.sym} 1100 790 0 0 {name=l158 lab=VSS}
T {half-step unit, 4-step segment} 1050 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 -200 0 0 {name=R31
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 -230 0 1 {name=l159 lab=T4_7}
C {lab_pin.sym} 1360 -170 0 1 {name=l160 lab=T2}
C {lab_pin.sym} 1340 -200 0 0 {name=l161 lab=VSS}
T {half-step unit, 4-step segment} 1290 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 -90 0 0 {name=R32
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 -120 0 1 {name=l162 lab=T2}
C {lab_pin.sym} 1360 -60 0 1 {name=l163 lab=T2_1}
C {lab_pin.sym} 1340 -90 0 0 {name=l164 lab=VSS}
T {half-step unit, 2-step segment} 1290 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 20 0 0 {name=R33
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 -10 0 1 {name=l165 lab=T2_1}
C {lab_pin.sym} 1360 50 0 1 {name=l166 lab=T2_2}
C {lab_pin.sym} 1340 20 0 0 {name=l167 lab=VSS}
T {half-step unit, 2-step segment} 1290 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 130 0 0 {name=R34
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 100 0 1 {name=l168 lab=T2_2}
C {lab_pin.sym} 1360 160 0 1 {name=l169 lab=T2_3}
C {lab_pin.sym} 1340 130 0 0 {name=l170 lab=VSS}
T {half-step unit, 2-step segment} 1290 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 240 0 0 {name=R35
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 210 0 1 {name=l171 lab=T2_3}
C {lab_pin.sym} 1360 270 0 1 {name=l172 lab=T1}
C {lab_pin.sym} 1340 240 0 0 {name=l173 lab=VSS}
T {half-step unit, 2-step segment} 1290 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 350 0 0 {name=R36
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 320 0 1 {name=l174 lab=T1}
C {lab_pin.sym} 1360 380 0 1 {name=l175 lab=T1_1}
C {lab_pin.sym} 1340 350 0 0 {name=l176 lab=VSS}
T {half-step unit, 1-step segment} 1290 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 460 0 0 {name=R37
W=0.35
L=869
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 430 0 1 {name=l177 lab=T1_1}
C {lab_pin.sym} 1360 490 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1340 460 0 0 {name=l179 lab=VSS}
T {half-step unit, 1-step segment} 1290 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 140 0 0 {name=MT2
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
C {lab_pin.sym} 1680 110 0 1 {name=l180 lab=T4}
C {lab_pin.sym} 1640 140 0 0 {name=l181 lab=G2}
C {lab_pin.sym} 1680 170 0 1 {name=l182 lab=T2}
C {lab_pin.sym} 1680 140 0 1 {name=l183 lab=VSS}
T {shorts 4-step segment, ron below 1%} 1590 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 290 0 0 {name=MT1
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
C {lab_pin.sym} 1680 260 0 1 {name=l184 lab=T2}
C {lab_pin.sym} 1640 290 0 0 {name=l185 lab=G1}
C {lab_pin.sym} 1680 320 0 1 {name=l186 lab=T1}
C {lab_pin.sym} 1680 290 0 1 {name=l187 lab=VSS}
T {shorts 2-step segment, ron below 1%} 1590 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 440 0 0 {name=MT0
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
C {lab_pin.sym} 1680 410 0 1 {name=l188 lab=T1}
C {lab_pin.sym} 1640 440 0 0 {name=l189 lab=G0}
C {lab_pin.sym} 1680 470 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1680 440 0 1 {name=l191 lab=VSS}
T {shorts 1-step segment, ron below 1%} 1590 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -460 0 0 {name=MP3A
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
C {lab_pin.sym} 1920 -490 0 1 {name=l192 lab=VIN}
C {lab_pin.sym} 1880 -460 0 0 {name=l193 lab=PB}
C {lab_pin.sym} 1920 -430 0 1 {name=l194 lab=Y}
C {lab_pin.sym} 1920 -460 0 1 {name=l195 lab=VIN}
T {five units balance m29} 1830 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 -460 0 0 {name=MP3B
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
C {lab_pin.sym} 2160 -490 0 1 {name=l196 lab=VIN}
C {lab_pin.sym} 2120 -460 0 0 {name=l197 lab=PB}
C {lab_pin.sym} 2160 -430 0 1 {name=l198 lab=Y}
C {lab_pin.sym} 2160 -460 0 1 {name=l199 lab=VIN}
T {five units balance m29} 2070 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -460 0 0 {name=MP3C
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
C {lab_pin.sym} 2400 -490 0 1 {name=l200 lab=VIN}
C {lab_pin.sym} 2360 -460 0 0 {name=l201 lab=PB}
C {lab_pin.sym} 2400 -430 0 1 {name=l202 lab=Y}
C {lab_pin.sym} 2400 -460 0 1 {name=l203 lab=VIN}
T {five units balance m29} 2310 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2620 -460 0 0 {name=MP3D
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
C {lab_pin.sym} 2640 -490 0 1 {name=l204 lab=VIN}
C {lab_pin.sym} 2600 -460 0 0 {name=l205 lab=PB}
C {lab_pin.sym} 2640 -430 0 1 {name=l206 lab=Y}
C {lab_pin.sym} 2640 -460 0 1 {name=l207 lab=VIN}
T {five units balance m29} 2550 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -460 0 0 {name=MP3E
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
C {lab_pin.sym} 2880 -490 0 1 {name=l208 lab=VIN}
C {lab_pin.sym} 2840 -460 0 0 {name=l209 lab=PB}
C {lab_pin.sym} 2880 -430 0 1 {name=l210 lab=Y}
C {lab_pin.sym} 2880 -460 0 1 {name=l211 lab=VIN}
T {five units balance m29} 2790 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -200 0 0 {name=M29A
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
C {lab_pin.sym} 1920 -230 0 1 {name=l212 lab=Y}
C {lab_pin.sym} 1880 -200 0 0 {name=l213 lab=VB}
C {lab_pin.sym} 1920 -170 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1920 -200 0 1 {name=l215 lab=VSS}
T {four vb units, 100 na} 1830 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 -200 0 0 {name=M29B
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
C {lab_pin.sym} 2160 -230 0 1 {name=l216 lab=Y}
C {lab_pin.sym} 2120 -200 0 0 {name=l217 lab=VB}
C {lab_pin.sym} 2160 -170 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 2160 -200 0 1 {name=l219 lab=VSS}
T {four vb units, 100 na} 2070 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 -200 0 0 {name=M29C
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
C {lab_pin.sym} 2400 -230 0 1 {name=l220 lab=Y}
C {lab_pin.sym} 2360 -200 0 0 {name=l221 lab=VB}
C {lab_pin.sym} 2400 -170 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 2400 -200 0 1 {name=l223 lab=VSS}
T {four vb units, 100 na} 2310 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 -200 0 0 {name=M29D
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
C {lab_pin.sym} 2640 -230 0 1 {name=l224 lab=Y}
C {lab_pin.sym} 2600 -200 0 0 {name=l225 lab=VB}
C {lab_pin.sym} 2640 -170 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 2640 -200 0 1 {name=l227 lab=VSS}
T {four vb units, 100 na} 2550 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -200 0 0 {name=CM model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 1 {name=l228 lab=Y}
C {lab_pin.sym} 2900 -170 0 1 {name=l229 lab=CMZ}
T {miller capacitor splits y and vb} 2830 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -40 0 0 {name=RZ
W=0.35
L=1500
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2900 -70 0 1 {name=l230 lab=CMZ}
C {lab_pin.sym} 2900 -10 0 1 {name=l231 lab=VB}
C {lab_pin.sym} 2880 -40 0 0 {name=l232 lab=VSS}
T {zero lifts the gain margin} 2830 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -200 0 0 {name=CS model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -230 0 1 {name=l233 lab=XN}
C {lab_pin.sym} 3300 -170 0 1 {name=l234 lab=VSS}
T {holds xn low during the ramp} 3230 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -460 0 0 {name=MS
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
C {lab_pin.sym} 3320 -490 0 1 {name=l235 lab=VIN}
C {lab_pin.sym} 3280 -460 0 0 {name=l236 lab=XN}
C {lab_pin.sym} 3320 -430 0 1 {name=l237 lab=Y}
C {lab_pin.sym} 3320 -460 0 1 {name=l238 lab=VIN}
T {long device keeps the kick moderate} 3230 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -460 0 0 {name=MRA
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
C {lab_pin.sym} 3620 -490 0 1 {name=l239 lab=VIN}
C {lab_pin.sym} 3580 -460 0 0 {name=l240 lab=PB}
C {lab_pin.sym} 3620 -430 0 1 {name=l241 lab=XN}
C {lab_pin.sym} 3620 -460 0 1 {name=l242 lab=VIN}
T {pb units release the kick} 3530 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3840 -460 0 0 {name=MRB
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
C {lab_pin.sym} 3860 -490 0 1 {name=l243 lab=VIN}
C {lab_pin.sym} 3820 -460 0 0 {name=l244 lab=PB}
C {lab_pin.sym} 3860 -430 0 1 {name=l245 lab=XN}
C {lab_pin.sym} 3860 -460 0 1 {name=l246 lab=VIN}
T {pb units release the kick} 3770 -420 0 0 0.2 0.2 {}
C {capa.sym} 1900 140 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1900 110 0 1 {name=l247 lab=VB}
C {lab_pin.sym} 1900 170 0 1 {name=l248 lab=VSS}
T {estimated wire load} 1830 180 0 0 0.2 0.2 {}
C {capa.sym} 2140 140 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2140 110 0 1 {name=l249 lab=PB}
C {lab_pin.sym} 2140 170 0 1 {name=l250 lab=VSS}
T {estimated wire load} 2070 180 0 0 0.2 0.2 {}
C {capa.sym} 2380 140 0 0 {name=Cw3
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2380 110 0 1 {name=l251 lab=Y}
C {lab_pin.sym} 2380 170 0 1 {name=l252 lab=VSS}
T {estimated wire load} 2310 180 0 0 0.2 0.2 {}
C {capa.sym} 2620 140 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2620 110 0 1 {name=l253 lab=XN}
C {lab_pin.sym} 2620 170 0 1 {name=l254 lab=VSS}
T {estimated wire load} 2550 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4080 -460 0 0 {name=MR1
W=0.5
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
C {lab_pin.sym} 4100 -490 0 1 {name=l255 lab=VIN}
C {lab_pin.sym} 4060 -460 0 0 {name=l256 lab=PB}
C {lab_pin.sym} 4100 -430 0 1 {name=l257 lab=S}
C {lab_pin.sym} 4100 -460 0 1 {name=l258 lab=VIN}
T {half pb unit, current sense} 4010 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -200 0 0 {name=MD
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
C {lab_pin.sym} 3620 -230 0 1 {name=l259 lab=S}
C {lab_pin.sym} 3580 -200 0 0 {name=l260 lab=VB}
C {lab_pin.sym} 3620 -170 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 3620 -200 0 1 {name=l262 lab=VSS}
T {short, holds s low once vb is up} 3530 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3840 -200 0 0 {name=MXD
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
C {lab_pin.sym} 3860 -230 0 1 {name=l263 lab=XN}
C {lab_pin.sym} 3820 -200 0 0 {name=l264 lab=S}
C {lab_pin.sym} 3860 -170 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 3860 -200 0 1 {name=l266 lab=VSS}
T {fires the kick while s is high} 3770 -160 0 0 0.2 0.2 {}
C {capa.sym} 2860 140 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2860 110 0 1 {name=l267 lab=S}
C {lab_pin.sym} 2860 170 0 1 {name=l268 lab=VSS}
T {estimated wire load} 2790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 -200 0 0 {name=R38
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 -230 0 1 {name=l301 lab=QS}
C {lab_pin.sym} 4480 -170 0 1 {name=l302 lab=R5_1}
C {lab_pin.sym} 4460 -200 0 0 {name=l303 lab=VSS}
T {half-step unit of r5} 4410 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 -90 0 0 {name=R39
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 -120 0 1 {name=l304 lab=R5_1}
C {lab_pin.sym} 4480 -60 0 1 {name=l305 lab=R5_2}
C {lab_pin.sym} 4460 -90 0 0 {name=l306 lab=VSS}
T {half-step unit of r5} 4410 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 20 0 0 {name=R40
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 -10 0 1 {name=l307 lab=R5_2}
C {lab_pin.sym} 4480 50 0 1 {name=l308 lab=R5_3}
C {lab_pin.sym} 4460 20 0 0 {name=l309 lab=VSS}
T {half-step unit of r5} 4410 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 130 0 0 {name=R41
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 100 0 1 {name=l310 lab=R5_3}
C {lab_pin.sym} 4480 160 0 1 {name=l311 lab=R5_4}
C {lab_pin.sym} 4460 130 0 0 {name=l312 lab=VSS}
T {half-step unit of r5} 4410 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 240 0 0 {name=R42
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 210 0 1 {name=l313 lab=R5_4}
C {lab_pin.sym} 4480 270 0 1 {name=l314 lab=R5_5}
C {lab_pin.sym} 4460 240 0 0 {name=l315 lab=VSS}
T {half-step unit of r5} 4410 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 350 0 0 {name=R43
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 320 0 1 {name=l316 lab=R5_5}
C {lab_pin.sym} 4480 380 0 1 {name=l317 lab=R5_6}
C {lab_pin.sym} 4460 350 0 0 {name=l318 lab=VSS}
T {half-step unit of r5} 4410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 460 0 0 {name=R44
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 430 0 1 {name=l319 lab=R5_6}
C {lab_pin.sym} 4480 490 0 1 {name=l320 lab=R5_7}
C {lab_pin.sym} 4460 460 0 0 {name=l321 lab=VSS}
T {half-step unit of r5} 4410 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 570 0 0 {name=R45
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 540 0 1 {name=l322 lab=R5_7}
C {lab_pin.sym} 4480 600 0 1 {name=l323 lab=R5_8}
C {lab_pin.sym} 4460 570 0 0 {name=l324 lab=VSS}
T {half-step unit of r5} 4410 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 680 0 0 {name=R46
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 650 0 1 {name=l325 lab=R5_8}
C {lab_pin.sym} 4480 710 0 1 {name=l326 lab=R5_9}
C {lab_pin.sym} 4460 680 0 0 {name=l327 lab=VSS}
T {half-step unit of r5} 4410 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 790 0 0 {name=R47
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4480 760 0 1 {name=l328 lab=R5_9}
C {lab_pin.sym} 4480 820 0 1 {name=l329 lab=R5_10}
C {lab_pin.sym} 4460 790 0 0 {name=l330 lab=VSS}
T {half-step unit of r5} 4410 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 -200 0 0 {name=R48
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 -230 0 1 {name=l331 lab=R5_10}
C {lab_pin.sym} 4720 -170 0 1 {name=l332 lab=R5_11}
C {lab_pin.sym} 4700 -200 0 0 {name=l333 lab=VSS}
T {half-step unit of r5} 4650 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 -90 0 0 {name=R49
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 -120 0 1 {name=l334 lab=R5_11}
C {lab_pin.sym} 4720 -60 0 1 {name=l335 lab=R5_12}
C {lab_pin.sym} 4700 -90 0 0 {name=l336 lab=VSS}
T {half-step unit of r5} 4650 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 20 0 0 {name=R50
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 -10 0 1 {name=l337 lab=R5_12}
C {lab_pin.sym} 4720 50 0 1 {name=l338 lab=R5_13}
C {lab_pin.sym} 4700 20 0 0 {name=l339 lab=VSS}
T {half-step unit of r5} 4650 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 130 0 0 {name=R51
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 100 0 1 {name=l340 lab=R5_13}
C {lab_pin.sym} 4720 160 0 1 {name=l341 lab=R5_14}
C {lab_pin.sym} 4700 130 0 0 {name=l342 lab=VSS}
T {half-step unit of r5} 4650 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 240 0 0 {name=R52
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 210 0 1 {name=l343 lab=R5_14}
C {lab_pin.sym} 4720 270 0 1 {name=l344 lab=R5_15}
C {lab_pin.sym} 4700 240 0 0 {name=l345 lab=VSS}
T {half-step unit of r5} 4650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 350 0 0 {name=R53
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 320 0 1 {name=l346 lab=R5_15}
C {lab_pin.sym} 4720 380 0 1 {name=l347 lab=R5_16}
C {lab_pin.sym} 4700 350 0 0 {name=l348 lab=VSS}
T {half-step unit of r5} 4650 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 460 0 0 {name=R54
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 430 0 1 {name=l349 lab=R5_16}
C {lab_pin.sym} 4720 490 0 1 {name=l350 lab=R5_17}
C {lab_pin.sym} 4700 460 0 0 {name=l351 lab=VSS}
T {half-step unit of r5} 4650 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 570 0 0 {name=R55
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 540 0 1 {name=l352 lab=R5_17}
C {lab_pin.sym} 4720 600 0 1 {name=l353 lab=R5_18}
C {lab_pin.sym} 4700 570 0 0 {name=l354 lab=VSS}
T {half-step unit of r5} 4650 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 680 0 0 {name=R56
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 650 0 1 {name=l355 lab=R5_18}
C {lab_pin.sym} 4720 710 0 1 {name=l356 lab=R5_19}
C {lab_pin.sym} 4700 680 0 0 {name=l357 lab=VSS}
T {half-step unit of r5} 4650 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4720 790 0 0 {name=R57
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4720 760 0 1 {name=l358 lab=R5_19}
C {lab_pin.sym} 4720 820 0 1 {name=l359 lab=R5_20}
C {lab_pin.sym} 4700 790 0 0 {name=l360 lab=VSS}
T {half-step unit of r5} 4650 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 -200 0 0 {name=R58
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 -230 0 1 {name=l361 lab=R5_20}
C {lab_pin.sym} 4960 -170 0 1 {name=l362 lab=R5_21}
C {lab_pin.sym} 4940 -200 0 0 {name=l363 lab=VSS}
T {half-step unit of r5} 4890 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 -90 0 0 {name=R59
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 -120 0 1 {name=l364 lab=R5_21}
C {lab_pin.sym} 4960 -60 0 1 {name=l365 lab=R5_22}
C {lab_pin.sym} 4940 -90 0 0 {name=l366 lab=VSS}
T {half-step unit of r5} 4890 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 20 0 0 {name=R60
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 -10 0 1 {name=l367 lab=R5_22}
C {lab_pin.sym} 4960 50 0 1 {name=l368 lab=U4}
C {lab_pin.sym} 4940 20 0 0 {name=l369 lab=VSS}
T {half-step unit of r5} 4890 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 130 0 0 {name=R61
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 100 0 1 {name=l370 lab=U4}
C {lab_pin.sym} 4960 160 0 1 {name=l371 lab=U4_1}
C {lab_pin.sym} 4940 130 0 0 {name=l372 lab=VSS}
T {half-step unit, 4-step segment} 4890 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 240 0 0 {name=R62
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 210 0 1 {name=l373 lab=U4_1}
C {lab_pin.sym} 4960 270 0 1 {name=l374 lab=U4_2}
C {lab_pin.sym} 4940 240 0 0 {name=l375 lab=VSS}
T {half-step unit, 4-step segment} 4890 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 350 0 0 {name=R63
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 320 0 1 {name=l376 lab=U4_2}
C {lab_pin.sym} 4960 380 0 1 {name=l377 lab=U4_3}
C {lab_pin.sym} 4940 350 0 0 {name=l378 lab=VSS}
T {half-step unit, 4-step segment} 4890 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 460 0 0 {name=R64
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 430 0 1 {name=l379 lab=U4_3}
C {lab_pin.sym} 4960 490 0 1 {name=l380 lab=U4_4}
C {lab_pin.sym} 4940 460 0 0 {name=l381 lab=VSS}
T {half-step unit, 4-step segment} 4890 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 570 0 0 {name=R65
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 540 0 1 {name=l382 lab=U4_4}
C {lab_pin.sym} 4960 600 0 1 {name=l383 lab=U4_5}
C {lab_pin.sym} 4940 570 0 0 {name=l384 lab=VSS}
T {half-step unit, 4-step segment} 4890 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 680 0 0 {name=R66
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 650 0 1 {name=l385 lab=U4_5}
C {lab_pin.sym} 4960 710 0 1 {name=l386 lab=U4_6}
C {lab_pin.sym} 4940 680 0 0 {name=l387 lab=VSS}
T {half-step unit, 4-step segment} 4890 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 790 0 0 {name=R67
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4960 760 0 1 {name=l388 lab=U4_6}
C {lab_pin.sym} 4960 820 0 1 {name=l389 lab=U4_7}
C {lab_pin.sym} 4940 790 0 0 {name=l390 lab=VSS}
T {half-step unit, 4-step segment} 4890 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 -200 0 0 {name=R68
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5200 -230 0 1 {name=l391 lab=U4_7}
C {lab_pin.sym} 5200 -170 0 1 {name=l392 lab=U2}
C {lab_pin.sym} 5180 -200 0 0 {name=l393 lab=VSS}
T {half-step unit, 4-step segment} 5130 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 -90 0 0 {name=R69
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5200 -120 0 1 {name=l394 lab=U2}
C {lab_pin.sym} 5200 -60 0 1 {name=l395 lab=U2_1}
C {lab_pin.sym} 5180 -90 0 0 {name=l396 lab=VSS}
T {half-step unit, 2-step segment} 5130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 20 0 0 {name=R70
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5200 -10 0 1 {name=l397 lab=U2_1}
C {lab_pin.sym} 5200 50 0 1 {name=l398 lab=U2_2}
C {lab_pin.sym} 5180 20 0 0 {name=l399 lab=VSS}
T {half-step unit, 2-step segment} 5130 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 130 0 0 {name=R71
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5200 100 0 1 {name=l400 lab=U2_2}
C {lab_pin.sym} 5200 160 0 1 {name=l401 lab=U2_3}
C {lab_pin.sym} 5180 130 0 0 {name=l402 lab=VSS}
T {half-step unit, 2-step segment} 5130 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 240 0 0 {name=R72
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5200 210 0 1 {name=l403 lab=U2_3}
C {lab_pin.sym} 5200 270 0 1 {name=l404 lab=U1}
C {lab_pin.sym} 5180 240 0 0 {name=l405 lab=VSS}
T {half-step unit, 2-step segment} 5130 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 350 0 0 {name=R73
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5200 320 0 1 {name=l406 lab=U1}
C {lab_pin.sym} 5200 380 0 1 {name=l407 lab=U1_1}
C {lab_pin.sym} 5180 350 0 0 {name=l408 lab=VSS}
T {half-step unit, 1-step segment} 5130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5200 460 0 0 {name=R74
W=0.35
L=469
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5200 430 0 1 {name=l409 lab=U1_1}
C {lab_pin.sym} 5200 490 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 5180 460 0 0 {name=l411 lab=VSS}
T {half-step unit, 1-step segment} 5130 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5500 140 0 0 {name=MU2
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
C {lab_pin.sym} 5520 110 0 1 {name=l412 lab=U4}
C {lab_pin.sym} 5480 140 0 0 {name=l413 lab=G2}
C {lab_pin.sym} 5520 170 0 1 {name=l414 lab=U2}
C {lab_pin.sym} 5520 140 0 1 {name=l415 lab=VSS}
T {shorts 4-step segment, ron below 1%} 5430 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5500 290 0 0 {name=MU1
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
C {lab_pin.sym} 5520 260 0 1 {name=l416 lab=U2}
C {lab_pin.sym} 5480 290 0 0 {name=l417 lab=G1}
C {lab_pin.sym} 5520 320 0 1 {name=l418 lab=U1}
C {lab_pin.sym} 5520 290 0 1 {name=l419 lab=VSS}
T {shorts 2-step segment, ron below 1%} 5430 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5500 440 0 0 {name=MU0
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
C {lab_pin.sym} 5520 410 0 1 {name=l420 lab=U1}
C {lab_pin.sym} 5480 440 0 0 {name=l421 lab=G0}
C {lab_pin.sym} 5520 470 0 1 {name=l422 lab=VSS}
C {lab_pin.sym} 5520 440 0 1 {name=l423 lab=VSS}
T {shorts 1-step segment, ron below 1%} 5430 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4440 -460 0 0 {name=MQ
W=1.5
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
C {lab_pin.sym} 4460 -490 0 1 {name=l290 lab=QS}
C {lab_pin.sym} 4420 -460 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 4460 -430 0 1 {name=l292 lab=VB}
C {lab_pin.sym} 4460 -460 0 1 {name=l293 lab=QS}
T {inversion level sets the temperature coefficient} 4370 -420 0 0 0.2 0.2 {}
C {capa.sym} 3100 140 0 0 {name=Cw6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3100 110 0 1 {name=l294 lab=QS}
C {lab_pin.sym} 3100 170 0 1 {name=l295 lab=VSS}
T {estimated wire load} 3030 180 0 0 0.2 0.2 {}
