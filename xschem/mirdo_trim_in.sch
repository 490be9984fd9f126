v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 20 0 0 {name=p4 lab=PIN}
C {opin.sym} -400 60 0 0 {name=p5 lab=T}
C {opin.sym} -400 100 0 0 {name=p6 lab=TB}
C {ipin.sym} -400 140 0 0 {name=p7 lab=VB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=M2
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
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VIN}
T {one pb unit, 20 na pull-up} -40 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=M1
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
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=sense}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=PIN}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {long, trips near 0.8 v} -40 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 150 0 0 {name=MPD
W=0.42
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
C {lab_pin.sym} -180 120 0 1 {name=l9 lab=PIN}
C {lab_pin.sym} -220 150 0 0 {name=l10 lab=VB}
C {lab_pin.sym} -180 180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -180 150 0 1 {name=l12 lab=VSS}
T {a few na from vb holds an open pin low} -240 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 -300 0 0 {name=M3S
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
C {lab_pin.sym} 370 -330 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 330 -300 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 370 -270 0 1 {name=l15 lab=N3}
C {lab_pin.sym} 370 -300 0 1 {name=l16 lab=VIN}
T {pb unit caps the stage current} 310 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 -150 0 0 {name=M3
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 370 -180 0 1 {name=l17 lab=N3}
C {lab_pin.sym} 330 -150 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 370 -120 0 1 {name=l19 lab=T}
C {lab_pin.sym} 370 -150 0 1 {name=l20 lab=VIN}
T {long for low leakage} 310 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 350 150 0 0 {name=M4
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
C {lab_pin.sym} 370 120 0 1 {name=l21 lab=T}
C {lab_pin.sym} 330 150 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 370 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 370 150 0 1 {name=l24 lab=VSS}
T {long for low leakage} 310 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=M5S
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
C {lab_pin.sym} 720 -330 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 680 -300 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 720 -270 0 1 {name=l27 lab=N5}
C {lab_pin.sym} 720 -300 0 1 {name=l28 lab=VIN}
T {pb unit caps the stage current} 660 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -150 0 0 {name=M5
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 720 -180 0 1 {name=l29 lab=N5}
C {lab_pin.sym} 680 -150 0 0 {name=l30 lab=T}
C {lab_pin.sym} 720 -120 0 1 {name=l31 lab=TB}
C {lab_pin.sym} 720 -150 0 1 {name=l32 lab=VIN}
T {long for low leakage} 660 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 150 0 0 {name=M6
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
C {lab_pin.sym} 720 120 0 1 {name=l33 lab=TB}
C {lab_pin.sym} 680 150 0 0 {name=l34 lab=T}
C {lab_pin.sym} 720 180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l36 lab=VSS}
T {long for low leakage} 660 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 0 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 -30 0 0 {name=l37 lab=PB}
C {lab_pin.sym} 1000 30 0 0 {name=l38 lab=VSS}
T {estimated wire load} 1020 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 1150 0 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1150 -30 0 0 {name=l39 lab=T}
C {lab_pin.sym} 1150 30 0 0 {name=l40 lab=VSS}
T {estimated wire load} 1170 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 0 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1300 -30 0 0 {name=l41 lab=TB}
C {lab_pin.sym} 1300 30 0 0 {name=l42 lab=VSS}
T {estimated wire load} 1320 40 0 0 0.15 0.15 {}
