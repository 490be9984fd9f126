v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -700 40 0 0 {name=p2 lab=BOT}
C {opin.sym} -700 80 0 0 {name=p3 lab=TAPU}
C {opin.sym} -700 120 0 0 {name=p4 lab=TAPL}
C {ipin.sym} -700 160 0 0 {name=p5 lab=G0}
C {ipin.sym} -700 200 0 0 {name=p6 lab=G1}
C {ipin.sym} -700 240 0 0 {name=p7 lab=G2}
C {ipin.sym} -700 280 0 0 {name=p8 lab=G3}
C {ipin.sym} -700 320 0 0 {name=p9 lab=G4}
C {iopin.sym} -700 360 0 0 {name=p10 lab=VSS}
T {f = r(top to bot) / r(tapu to tapl)} -760 -120 0 0 0.3 0.3 {}
T {f0 = 97/18 units} -760 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=below1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {one step, two units in parallel} 15 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 0 0 0 {name=R2
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=TOP}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=below1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
T {one step, two units in parallel} 215 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=M0
W=120
L=0.5
nf=12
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
C {lab_pin.sym} 2220 -30 0 1 {name=l7 lab=TOP}
C {lab_pin.sym} 2220 30 0 1 {name=l8 lab=below1}
C {lab_pin.sym} 2180 0 0 0 {name=l9 lab=G0}
C {lab_pin.sym} 2220 0 0 1 {name=l10 lab=TOP}
T {wide, on-resistance under a tenth step} 2240 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 200 0 0 {name=R3
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l11 lab=below1}
C {lab_pin.sym} 0 230 0 0 {name=l12 lab=below2}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=VSS}
T {two steps, one unit} 15 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 200 0 0 {name=M1
W=120
L=0.5
nf=12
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
C {lab_pin.sym} 2220 170 0 1 {name=l14 lab=below1}
C {lab_pin.sym} 2220 230 0 1 {name=l15 lab=below2}
C {lab_pin.sym} 2180 200 0 0 {name=l16 lab=G1}
C {lab_pin.sym} 2220 200 0 1 {name=l17 lab=TOP}
T {wide, on-resistance under a tenth step} 2240 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 400 0 0 {name=R4
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l18 lab=below2}
C {lab_pin.sym} 0 430 0 0 {name=l19 lab=seg4_1}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=VSS}
T {four steps, two units in series} 15 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 400 0 0 {name=R5
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l21 lab=seg4_1}
C {lab_pin.sym} 200 430 0 0 {name=l22 lab=below4}
C {lab_pin.sym} 180 400 0 0 {name=l23 lab=VSS}
T {four steps, two units in series} 215 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 400 0 0 {name=M2
W=120
L=0.5
nf=12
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
C {lab_pin.sym} 2220 370 0 1 {name=l24 lab=below2}
C {lab_pin.sym} 2220 430 0 1 {name=l25 lab=below4}
C {lab_pin.sym} 2180 400 0 0 {name=l26 lab=G2}
C {lab_pin.sym} 2220 400 0 1 {name=l27 lab=TOP}
T {wide, on-resistance under a tenth step} 2240 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 600 0 0 {name=R6
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l28 lab=below4}
C {lab_pin.sym} 0 630 0 0 {name=l29 lab=seg8_1}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=VSS}
T {eight steps, four units in series} 15 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 600 0 0 {name=R7
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l31 lab=seg8_1}
C {lab_pin.sym} 200 630 0 0 {name=l32 lab=seg8_2}
C {lab_pin.sym} 180 600 0 0 {name=l33 lab=VSS}
T {eight steps, four units in series} 215 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 600 0 0 {name=R8
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l34 lab=seg8_2}
C {lab_pin.sym} 400 630 0 0 {name=l35 lab=seg8_3}
C {lab_pin.sym} 380 600 0 0 {name=l36 lab=VSS}
T {eight steps, four units in series} 415 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 600 0 0 {name=R9
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l37 lab=seg8_3}
C {lab_pin.sym} 600 630 0 0 {name=l38 lab=below8}
C {lab_pin.sym} 580 600 0 0 {name=l39 lab=VSS}
T {eight steps, four units in series} 615 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 600 0 0 {name=M3
W=120
L=0.5
nf=12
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
C {lab_pin.sym} 2220 570 0 1 {name=l40 lab=below4}
C {lab_pin.sym} 2220 630 0 1 {name=l41 lab=below8}
C {lab_pin.sym} 2180 600 0 0 {name=l42 lab=G3}
C {lab_pin.sym} 2220 600 0 1 {name=l43 lab=TOP}
T {wide, on-resistance under a tenth step} 2240 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 800 0 0 {name=R10
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l44 lab=below8}
C {lab_pin.sym} 0 830 0 0 {name=l45 lab=seg16_1}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=VSS}
T {sixteen steps, eight units in series} 15 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 800 0 0 {name=R11
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l47 lab=seg16_1}
C {lab_pin.sym} 200 830 0 0 {name=l48 lab=seg16_2}
C {lab_pin.sym} 180 800 0 0 {name=l49 lab=VSS}
T {sixteen steps, eight units in series} 215 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 800 0 0 {name=R12
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l50 lab=seg16_2}
C {lab_pin.sym} 400 830 0 0 {name=l51 lab=seg16_3}
C {lab_pin.sym} 380 800 0 0 {name=l52 lab=VSS}
T {sixteen steps, eight units in series} 415 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 800 0 0 {name=R13
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l53 lab=seg16_3}
C {lab_pin.sym} 600 830 0 0 {name=l54 lab=seg16_4}
C {lab_pin.sym} 580 800 0 0 {name=l55 lab=VSS}
T {sixteen steps, eight units in series} 615 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 800 0 0 {name=R14
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l56 lab=seg16_4}
C {lab_pin.sym} 800 830 0 0 {name=l57 lab=seg16_5}
C {lab_pin.sym} 780 800 0 0 {name=l58 lab=VSS}
T {sixteen steps, eight units in series} 815 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 800 0 0 {name=R15
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 770 0 0 {name=l59 lab=seg16_5}
C {lab_pin.sym} 1000 830 0 0 {name=l60 lab=seg16_6}
C {lab_pin.sym} 980 800 0 0 {name=l61 lab=VSS}
T {sixteen steps, eight units in series} 1015 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 800 0 0 {name=R16
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 770 0 0 {name=l62 lab=seg16_6}
C {lab_pin.sym} 1200 830 0 0 {name=l63 lab=seg16_7}
C {lab_pin.sym} 1180 800 0 0 {name=l64 lab=VSS}
T {sixteen steps, eight units in series} 1215 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 800 0 0 {name=R17
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 770 0 0 {name=l65 lab=seg16_7}
C {lab_pin.sym} 1400 830 0 0 {name=l66 lab=TAPU}
C {lab_pin.sym} 1380 800 0 0 {name=l67 lab=VSS}
T {sixteen steps, eight units in series} 1415 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 800 0 0 {name=M4
W=120
L=0.5
nf=12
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
C {lab_pin.sym} 2220 770 0 1 {name=l68 lab=below8}
C {lab_pin.sym} 2220 830 0 1 {name=l69 lab=TAPU}
C {lab_pin.sym} 2180 800 0 0 {name=l70 lab=G4}
C {lab_pin.sym} 2220 800 0 1 {name=l71 lab=TOP}
T {wide, on-resistance under a tenth step} 2240 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1000 0 0 {name=R18
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l72 lab=TAPU}
C {lab_pin.sym} 0 1030 0 0 {name=l73 lab=tap_1}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=VSS}
T {tap span sets f0} 15 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1000 0 0 {name=R19
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 970 0 0 {name=l75 lab=tap_1}
C {lab_pin.sym} 200 1030 0 0 {name=l76 lab=tap_2}
C {lab_pin.sym} 180 1000 0 0 {name=l77 lab=VSS}
T {tap span sets f0} 215 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1000 0 0 {name=R20
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l78 lab=tap_2}
C {lab_pin.sym} 400 1030 0 0 {name=l79 lab=tap_3}
C {lab_pin.sym} 380 1000 0 0 {name=l80 lab=VSS}
T {tap span sets f0} 415 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1000 0 0 {name=R21
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l81 lab=tap_3}
C {lab_pin.sym} 600 1030 0 0 {name=l82 lab=tap_4}
C {lab_pin.sym} 580 1000 0 0 {name=l83 lab=VSS}
T {tap span sets f0} 615 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1000 0 0 {name=R22
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 970 0 0 {name=l84 lab=tap_4}
C {lab_pin.sym} 800 1030 0 0 {name=l85 lab=tap_5}
C {lab_pin.sym} 780 1000 0 0 {name=l86 lab=VSS}
T {tap span sets f0} 815 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1000 0 0 {name=R23
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 970 0 0 {name=l87 lab=tap_5}
C {lab_pin.sym} 1000 1030 0 0 {name=l88 lab=tap_6}
C {lab_pin.sym} 980 1000 0 0 {name=l89 lab=VSS}
T {tap span sets f0} 1015 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1000 0 0 {name=R24
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 970 0 0 {name=l90 lab=tap_6}
C {lab_pin.sym} 1200 1030 0 0 {name=l91 lab=tap_7}
C {lab_pin.sym} 1180 1000 0 0 {name=l92 lab=VSS}
T {tap span sets f0} 1215 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1000 0 0 {name=R25
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 970 0 0 {name=l93 lab=tap_7}
C {lab_pin.sym} 1400 1030 0 0 {name=l94 lab=tap_8}
C {lab_pin.sym} 1380 1000 0 0 {name=l95 lab=VSS}
T {tap span sets f0} 1415 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 1000 0 0 {name=R26
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 970 0 0 {name=l96 lab=tap_8}
C {lab_pin.sym} 1600 1030 0 0 {name=l97 lab=tap_9}
C {lab_pin.sym} 1580 1000 0 0 {name=l98 lab=VSS}
T {tap span sets f0} 1615 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 1000 0 0 {name=R27
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 970 0 0 {name=l99 lab=tap_9}
C {lab_pin.sym} 1800 1030 0 0 {name=l100 lab=tap_10}
C {lab_pin.sym} 1780 1000 0 0 {name=l101 lab=VSS}
T {tap span sets f0} 1815 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1200 0 0 {name=R28
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l102 lab=tap_10}
C {lab_pin.sym} 0 1230 0 0 {name=l103 lab=tap_11}
C {lab_pin.sym} -20 1200 0 0 {name=l104 lab=VSS}
T {tap span sets f0} 15 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1200 0 0 {name=R29
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1170 0 0 {name=l105 lab=tap_11}
C {lab_pin.sym} 200 1230 0 0 {name=l106 lab=tap_12}
C {lab_pin.sym} 180 1200 0 0 {name=l107 lab=VSS}
T {tap span sets f0} 215 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1200 0 0 {name=R30
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l108 lab=tap_12}
C {lab_pin.sym} 400 1230 0 0 {name=l109 lab=tap_13}
C {lab_pin.sym} 380 1200 0 0 {name=l110 lab=VSS}
T {tap span sets f0} 415 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1200 0 0 {name=R31
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l111 lab=tap_13}
C {lab_pin.sym} 600 1230 0 0 {name=l112 lab=tap_14}
C {lab_pin.sym} 580 1200 0 0 {name=l113 lab=VSS}
T {tap span sets f0} 615 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1200 0 0 {name=R32
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l114 lab=tap_14}
C {lab_pin.sym} 800 1230 0 0 {name=l115 lab=tap_15}
C {lab_pin.sym} 780 1200 0 0 {name=l116 lab=VSS}
T {tap span sets f0} 815 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1200 0 0 {name=R33
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l117 lab=tap_15}
C {lab_pin.sym} 1000 1230 0 0 {name=l118 lab=tap_16}
C {lab_pin.sym} 980 1200 0 0 {name=l119 lab=VSS}
T {tap span sets f0} 1015 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1200 0 0 {name=R34
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l120 lab=tap_16}
C {lab_pin.sym} 1200 1230 0 0 {name=l121 lab=tap_17}
C {lab_pin.sym} 1180 1200 0 0 {name=l122 lab=VSS}
T {tap span sets f0} 1215 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1200 0 0 {name=R35
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l123 lab=tap_17}
C {lab_pin.sym} 1400 1230 0 0 {name=l124 lab=TAPL}
C {lab_pin.sym} 1380 1200 0 0 {name=l125 lab=VSS}
T {tap span sets f0} 1415 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1400 0 0 {name=R36
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l126 lab=TAPL}
C {lab_pin.sym} 0 1430 0 0 {name=l127 lab=low_1}
C {lab_pin.sym} -20 1400 0 0 {name=l128 lab=VSS}
T {lower span sets f0} 15 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1400 0 0 {name=R37
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1370 0 0 {name=l129 lab=low_1}
C {lab_pin.sym} 200 1430 0 0 {name=l130 lab=low_2}
C {lab_pin.sym} 180 1400 0 0 {name=l131 lab=VSS}
T {lower span sets f0} 215 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1400 0 0 {name=R38
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1370 0 0 {name=l132 lab=low_2}
C {lab_pin.sym} 400 1430 0 0 {name=l133 lab=low_3}
C {lab_pin.sym} 380 1400 0 0 {name=l134 lab=VSS}
T {lower span sets f0} 415 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1400 0 0 {name=R39
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l135 lab=low_3}
C {lab_pin.sym} 600 1430 0 0 {name=l136 lab=low_4}
C {lab_pin.sym} 580 1400 0 0 {name=l137 lab=VSS}
T {lower span sets f0} 615 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1400 0 0 {name=R40
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1370 0 0 {name=l138 lab=low_4}
C {lab_pin.sym} 800 1430 0 0 {name=l139 lab=low_5}
C {lab_pin.sym} 780 1400 0 0 {name=l140 lab=VSS}
T {lower span sets f0} 815 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1400 0 0 {name=R41
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l141 lab=low_5}
C {lab_pin.sym} 1000 1430 0 0 {name=l142 lab=low_6}
C {lab_pin.sym} 980 1400 0 0 {name=l143 lab=VSS}
T {lower span sets f0} 1015 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1400 0 0 {name=R42
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l144 lab=low_6}
C {lab_pin.sym} 1200 1430 0 0 {name=l145 lab=low_7}
C {lab_pin.sym} 1180 1400 0 0 {name=l146 lab=VSS}
T {lower span sets f0} 1215 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1400 0 0 {name=R43
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l147 lab=low_7}
C {lab_pin.sym} 1400 1430 0 0 {name=l148 lab=low_8}
C {lab_pin.sym} 1380 1400 0 0 {name=l149 lab=VSS}
T {lower span sets f0} 1415 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 1400 0 0 {name=R44
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1370 0 0 {name=l150 lab=low_8}
C {lab_pin.sym} 1600 1430 0 0 {name=l151 lab=low_9}
C {lab_pin.sym} 1580 1400 0 0 {name=l152 lab=VSS}
T {lower span sets f0} 1615 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 1400 0 0 {name=R45
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l153 lab=low_9}
C {lab_pin.sym} 1800 1430 0 0 {name=l154 lab=low_10}
C {lab_pin.sym} 1780 1400 0 0 {name=l155 lab=VSS}
T {lower span sets f0} 1815 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1600 0 0 {name=R46
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l156 lab=low_10}
C {lab_pin.sym} 0 1630 0 0 {name=l157 lab=low_11}
C {lab_pin.sym} -20 1600 0 0 {name=l158 lab=VSS}
T {lower span sets f0} 15 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1600 0 0 {name=R47
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1570 0 0 {name=l159 lab=low_11}
C {lab_pin.sym} 200 1630 0 0 {name=l160 lab=low_12}
C {lab_pin.sym} 180 1600 0 0 {name=l161 lab=VSS}
T {lower span sets f0} 215 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1600 0 0 {name=R48
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1570 0 0 {name=l162 lab=low_12}
C {lab_pin.sym} 400 1630 0 0 {name=l163 lab=low_13}
C {lab_pin.sym} 380 1600 0 0 {name=l164 lab=VSS}
T {lower span sets f0} 415 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1600 0 0 {name=R49
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1570 0 0 {name=l165 lab=low_13}
C {lab_pin.sym} 600 1630 0 0 {name=l166 lab=low_14}
C {lab_pin.sym} 580 1600 0 0 {name=l167 lab=VSS}
T {lower span sets f0} 615 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1600 0 0 {name=R50
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1570 0 0 {name=l168 lab=low_14}
C {lab_pin.sym} 800 1630 0 0 {name=l169 lab=low_15}
C {lab_pin.sym} 780 1600 0 0 {name=l170 lab=VSS}
T {lower span sets f0} 815 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1600 0 0 {name=R51
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l171 lab=low_15}
C {lab_pin.sym} 1000 1630 0 0 {name=l172 lab=low_16}
C {lab_pin.sym} 980 1600 0 0 {name=l173 lab=VSS}
T {lower span sets f0} 1015 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1600 0 0 {name=R52
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l174 lab=low_16}
C {lab_pin.sym} 1200 1630 0 0 {name=l175 lab=low_17}
C {lab_pin.sym} 1180 1600 0 0 {name=l176 lab=VSS}
T {lower span sets f0} 1215 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1600 0 0 {name=R53
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1570 0 0 {name=l177 lab=low_17}
C {lab_pin.sym} 1400 1630 0 0 {name=l178 lab=low_18}
C {lab_pin.sym} 1380 1600 0 0 {name=l179 lab=VSS}
T {lower span sets f0} 1415 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 1600 0 0 {name=R54
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l180 lab=low_18}
C {lab_pin.sym} 1600 1630 0 0 {name=l181 lab=low_19}
C {lab_pin.sym} 1580 1600 0 0 {name=l182 lab=VSS}
T {lower span sets f0} 1615 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 1600 0 0 {name=R55
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l183 lab=low_19}
C {lab_pin.sym} 1800 1630 0 0 {name=l184 lab=low_20}
C {lab_pin.sym} 1780 1600 0 0 {name=l185 lab=VSS}
T {lower span sets f0} 1815 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1800 0 0 {name=R56
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l186 lab=low_20}
C {lab_pin.sym} 0 1830 0 0 {name=l187 lab=low_21}
C {lab_pin.sym} -20 1800 0 0 {name=l188 lab=VSS}
T {lower span sets f0} 15 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1800 0 0 {name=R57
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1770 0 0 {name=l189 lab=low_21}
C {lab_pin.sym} 200 1830 0 0 {name=l190 lab=low_22}
C {lab_pin.sym} 180 1800 0 0 {name=l191 lab=VSS}
T {lower span sets f0} 215 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1800 0 0 {name=R58
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1770 0 0 {name=l192 lab=low_22}
C {lab_pin.sym} 400 1830 0 0 {name=l193 lab=low_23}
C {lab_pin.sym} 380 1800 0 0 {name=l194 lab=VSS}
T {lower span sets f0} 415 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1800 0 0 {name=R59
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1770 0 0 {name=l195 lab=low_23}
C {lab_pin.sym} 600 1830 0 0 {name=l196 lab=low_24}
C {lab_pin.sym} 580 1800 0 0 {name=l197 lab=VSS}
T {lower span sets f0} 615 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1800 0 0 {name=R60
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1770 0 0 {name=l198 lab=low_24}
C {lab_pin.sym} 800 1830 0 0 {name=l199 lab=low_25}
C {lab_pin.sym} 780 1800 0 0 {name=l200 lab=VSS}
T {lower span sets f0} 815 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1800 0 0 {name=R61
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l201 lab=low_25}
C {lab_pin.sym} 1000 1830 0 0 {name=l202 lab=low_26}
C {lab_pin.sym} 980 1800 0 0 {name=l203 lab=VSS}
T {lower span sets f0} 1015 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1800 0 0 {name=R62
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l204 lab=low_26}
C {lab_pin.sym} 1200 1830 0 0 {name=l205 lab=low_27}
C {lab_pin.sym} 1180 1800 0 0 {name=l206 lab=VSS}
T {lower span sets f0} 1215 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1800 0 0 {name=R63
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1770 0 0 {name=l207 lab=low_27}
C {lab_pin.sym} 1400 1830 0 0 {name=l208 lab=low_28}
C {lab_pin.sym} 1380 1800 0 0 {name=l209 lab=VSS}
T {lower span sets f0} 1415 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 1800 0 0 {name=R64
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l210 lab=low_28}
C {lab_pin.sym} 1600 1830 0 0 {name=l211 lab=low_29}
C {lab_pin.sym} 1580 1800 0 0 {name=l212 lab=VSS}
T {lower span sets f0} 1615 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 1800 0 0 {name=R65
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1770 0 0 {name=l213 lab=low_29}
C {lab_pin.sym} 1800 1830 0 0 {name=l214 lab=low_30}
C {lab_pin.sym} 1780 1800 0 0 {name=l215 lab=VSS}
T {lower span sets f0} 1815 1840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2000 0 0 {name=R66
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l216 lab=low_30}
C {lab_pin.sym} 0 2030 0 0 {name=l217 lab=low_31}
C {lab_pin.sym} -20 2000 0 0 {name=l218 lab=VSS}
T {lower span sets f0} 15 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2000 0 0 {name=R67
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 1970 0 0 {name=l219 lab=low_31}
C {lab_pin.sym} 200 2030 0 0 {name=l220 lab=low_32}
C {lab_pin.sym} 180 2000 0 0 {name=l221 lab=VSS}
T {lower span sets f0} 215 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2000 0 0 {name=R68
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1970 0 0 {name=l222 lab=low_32}
C {lab_pin.sym} 400 2030 0 0 {name=l223 lab=low_33}
C {lab_pin.sym} 380 2000 0 0 {name=l224 lab=VSS}
T {lower span sets f0} 415 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2000 0 0 {name=R69
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1970 0 0 {name=l225 lab=low_33}
C {lab_pin.sym} 600 2030 0 0 {name=l226 lab=low_34}
C {lab_pin.sym} 580 2000 0 0 {name=l227 lab=VSS}
T {lower span sets f0} 615 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 2000 0 0 {name=R70
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1970 0 0 {name=l228 lab=low_34}
C {lab_pin.sym} 800 2030 0 0 {name=l229 lab=low_35}
C {lab_pin.sym} 780 2000 0 0 {name=l230 lab=VSS}
T {lower span sets f0} 815 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2000 0 0 {name=R71
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1970 0 0 {name=l231 lab=low_35}
C {lab_pin.sym} 1000 2030 0 0 {name=l232 lab=low_36}
C {lab_pin.sym} 980 2000 0 0 {name=l233 lab=VSS}
T {lower span sets f0} 1015 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 2000 0 0 {name=R72
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l234 lab=low_36}
C {lab_pin.sym} 1200 2030 0 0 {name=l235 lab=low_37}
C {lab_pin.sym} 1180 2000 0 0 {name=l236 lab=VSS}
T {lower span sets f0} 1215 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2000 0 0 {name=R73
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1970 0 0 {name=l237 lab=low_37}
C {lab_pin.sym} 1400 2030 0 0 {name=l238 lab=low_38}
C {lab_pin.sym} 1380 2000 0 0 {name=l239 lab=VSS}
T {lower span sets f0} 1415 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 2000 0 0 {name=R74
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l240 lab=low_38}
C {lab_pin.sym} 1600 2030 0 0 {name=l241 lab=low_39}
C {lab_pin.sym} 1580 2000 0 0 {name=l242 lab=VSS}
T {lower span sets f0} 1615 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 2000 0 0 {name=R75
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1970 0 0 {name=l243 lab=low_39}
C {lab_pin.sym} 1800 2030 0 0 {name=l244 lab=low_40}
C {lab_pin.sym} 1780 2000 0 0 {name=l245 lab=VSS}
T {lower span sets f0} 1815 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2200 0 0 {name=R76
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=l246 lab=low_40}
C {lab_pin.sym} 0 2230 0 0 {name=l247 lab=low_41}
C {lab_pin.sym} -20 2200 0 0 {name=l248 lab=VSS}
T {lower span sets f0} 15 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2200 0 0 {name=R77
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2170 0 0 {name=l249 lab=low_41}
C {lab_pin.sym} 200 2230 0 0 {name=l250 lab=low_42}
C {lab_pin.sym} 180 2200 0 0 {name=l251 lab=VSS}
T {lower span sets f0} 215 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2200 0 0 {name=R78
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2170 0 0 {name=l252 lab=low_42}
C {lab_pin.sym} 400 2230 0 0 {name=l253 lab=low_43}
C {lab_pin.sym} 380 2200 0 0 {name=l254 lab=VSS}
T {lower span sets f0} 415 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2200 0 0 {name=R79
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2170 0 0 {name=l255 lab=low_43}
C {lab_pin.sym} 600 2230 0 0 {name=l256 lab=low_44}
C {lab_pin.sym} 580 2200 0 0 {name=l257 lab=VSS}
T {lower span sets f0} 615 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 2200 0 0 {name=R80
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2170 0 0 {name=l258 lab=low_44}
C {lab_pin.sym} 800 2230 0 0 {name=l259 lab=low_45}
C {lab_pin.sym} 780 2200 0 0 {name=l260 lab=VSS}
T {lower span sets f0} 815 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2200 0 0 {name=R81
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2170 0 0 {name=l261 lab=low_45}
C {lab_pin.sym} 1000 2230 0 0 {name=l262 lab=low_46}
C {lab_pin.sym} 980 2200 0 0 {name=l263 lab=VSS}
T {lower span sets f0} 1015 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 2200 0 0 {name=R82
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2170 0 0 {name=l264 lab=low_46}
C {lab_pin.sym} 1200 2230 0 0 {name=l265 lab=low_47}
C {lab_pin.sym} 1180 2200 0 0 {name=l266 lab=VSS}
T {lower span sets f0} 1215 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2200 0 0 {name=R83
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2170 0 0 {name=l267 lab=low_47}
C {lab_pin.sym} 1400 2230 0 0 {name=l268 lab=low_48}
C {lab_pin.sym} 1380 2200 0 0 {name=l269 lab=VSS}
T {lower span sets f0} 1415 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 2200 0 0 {name=R84
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2170 0 0 {name=l270 lab=low_48}
C {lab_pin.sym} 1600 2230 0 0 {name=l271 lab=low_49}
C {lab_pin.sym} 1580 2200 0 0 {name=l272 lab=VSS}
T {lower span sets f0} 1615 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 2200 0 0 {name=R85
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 2170 0 0 {name=l273 lab=low_49}
C {lab_pin.sym} 1800 2230 0 0 {name=l274 lab=low_50}
C {lab_pin.sym} 1780 2200 0 0 {name=l275 lab=VSS}
T {lower span sets f0} 1815 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2400 0 0 {name=R86
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l276 lab=low_50}
C {lab_pin.sym} 0 2430 0 0 {name=l277 lab=low_51}
C {lab_pin.sym} -20 2400 0 0 {name=l278 lab=VSS}
T {lower span sets f0} 15 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2400 0 0 {name=R87
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2370 0 0 {name=l279 lab=low_51}
C {lab_pin.sym} 200 2430 0 0 {name=l280 lab=low_52}
C {lab_pin.sym} 180 2400 0 0 {name=l281 lab=VSS}
T {lower span sets f0} 215 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2400 0 0 {name=R88
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2370 0 0 {name=l282 lab=low_52}
C {lab_pin.sym} 400 2430 0 0 {name=l283 lab=low_53}
C {lab_pin.sym} 380 2400 0 0 {name=l284 lab=VSS}
T {lower span sets f0} 415 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2400 0 0 {name=R89
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2370 0 0 {name=l285 lab=low_53}
C {lab_pin.sym} 600 2430 0 0 {name=l286 lab=low_54}
C {lab_pin.sym} 580 2400 0 0 {name=l287 lab=VSS}
T {lower span sets f0} 615 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 2400 0 0 {name=R90
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2370 0 0 {name=l288 lab=low_54}
C {lab_pin.sym} 800 2430 0 0 {name=l289 lab=low_55}
C {lab_pin.sym} 780 2400 0 0 {name=l290 lab=VSS}
T {lower span sets f0} 815 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2400 0 0 {name=R91
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2370 0 0 {name=l291 lab=low_55}
C {lab_pin.sym} 1000 2430 0 0 {name=l292 lab=low_56}
C {lab_pin.sym} 980 2400 0 0 {name=l293 lab=VSS}
T {lower span sets f0} 1015 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 2400 0 0 {name=R92
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l294 lab=low_56}
C {lab_pin.sym} 1200 2430 0 0 {name=l295 lab=low_57}
C {lab_pin.sym} 1180 2400 0 0 {name=l296 lab=VSS}
T {lower span sets f0} 1215 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2400 0 0 {name=R93
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2370 0 0 {name=l297 lab=low_57}
C {lab_pin.sym} 1400 2430 0 0 {name=l298 lab=low_58}
C {lab_pin.sym} 1380 2400 0 0 {name=l299 lab=VSS}
T {lower span sets f0} 1415 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 2400 0 0 {name=R94
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l300 lab=low_58}
C {lab_pin.sym} 1600 2430 0 0 {name=l301 lab=low_59}
C {lab_pin.sym} 1580 2400 0 0 {name=l302 lab=VSS}
T {lower span sets f0} 1615 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 2400 0 0 {name=R95
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l303 lab=low_59}
C {lab_pin.sym} 1800 2430 0 0 {name=l304 lab=low_60}
C {lab_pin.sym} 1780 2400 0 0 {name=l305 lab=VSS}
T {lower span sets f0} 1815 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2600 0 0 {name=R96
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2570 0 0 {name=l306 lab=low_60}
C {lab_pin.sym} 0 2630 0 0 {name=l307 lab=low_61}
C {lab_pin.sym} -20 2600 0 0 {name=l308 lab=VSS}
T {lower span sets f0} 15 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2600 0 0 {name=R97
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 2570 0 0 {name=l309 lab=low_61}
C {lab_pin.sym} 200 2630 0 0 {name=l310 lab=low_62}
C {lab_pin.sym} 180 2600 0 0 {name=l311 lab=VSS}
T {lower span sets f0} 215 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2600 0 0 {name=R98
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 2570 0 0 {name=l312 lab=low_62}
C {lab_pin.sym} 400 2630 0 0 {name=l313 lab=low_63}
C {lab_pin.sym} 380 2600 0 0 {name=l314 lab=VSS}
T {lower span sets f0} 415 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2600 0 0 {name=R99
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2570 0 0 {name=l315 lab=low_63}
C {lab_pin.sym} 600 2630 0 0 {name=l316 lab=low_64}
C {lab_pin.sym} 580 2600 0 0 {name=l317 lab=VSS}
T {lower span sets f0} 615 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 2600 0 0 {name=R100
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 2570 0 0 {name=l318 lab=low_64}
C {lab_pin.sym} 800 2630 0 0 {name=l319 lab=low_65}
C {lab_pin.sym} 780 2600 0 0 {name=l320 lab=VSS}
T {lower span sets f0} 815 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2600 0 0 {name=R101
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 2570 0 0 {name=l321 lab=low_65}
C {lab_pin.sym} 1000 2630 0 0 {name=l322 lab=low_66}
C {lab_pin.sym} 980 2600 0 0 {name=l323 lab=VSS}
T {lower span sets f0} 1015 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 2600 0 0 {name=R102
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 2570 0 0 {name=l324 lab=low_66}
C {lab_pin.sym} 1200 2630 0 0 {name=l325 lab=low_67}
C {lab_pin.sym} 1180 2600 0 0 {name=l326 lab=VSS}
T {lower span sets f0} 1215 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2600 0 0 {name=R103
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 2570 0 0 {name=l327 lab=low_67}
C {lab_pin.sym} 1400 2630 0 0 {name=l328 lab=low_68}
C {lab_pin.sym} 1380 2600 0 0 {name=l329 lab=VSS}
T {lower span sets f0} 1415 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 2600 0 0 {name=R104
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 2570 0 0 {name=l330 lab=low_68}
C {lab_pin.sym} 1600 2630 0 0 {name=l331 lab=low_69}
C {lab_pin.sym} 1580 2600 0 0 {name=l332 lab=VSS}
T {lower span sets f0} 1615 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 2600 0 0 {name=R105
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 2570 0 0 {name=l333 lab=low_69}
C {lab_pin.sym} 1800 2630 0 0 {name=l334 lab=low_70}
C {lab_pin.sym} 1780 2600 0 0 {name=l335 lab=VSS}
T {lower span sets f0} 1815 2640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2800 0 0 {name=R106
W=1.41
L=20
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2770 0 0 {name=l336 lab=low_70}
C {lab_pin.sym} 0 2830 0 0 {name=l337 lab=BOT}
C {lab_pin.sym} -20 2800 0 0 {name=l338 lab=VSS}
T {lower span sets f0} 15 2840 0 0 0.15 0.15 {}
