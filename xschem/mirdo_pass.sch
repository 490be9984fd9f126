v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VIN}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=GATE}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPASS
W=200
L=0.5
nf=20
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {far past the dropout minimum, narrows the release swing} 60 40 0 0 0.15 0.15 {}
