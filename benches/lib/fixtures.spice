* bench fixtures: domain load and trim-pin ties

* load: a kit nmos sink mirrored from {iload}, so it collapses with the output,
* beside the 30 pF on-chip decoupling
.subckt bench_load out vss
vref ref vss 3.3
iref ref diode {iload}
xdiode diode diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink out diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap out vss sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3
.ends bench_load

* trim pin tied to a static level through a resistor
.subckt bench_tie pin vss level=0
vtie drive vss {level}
rtie drive pin 10k
.ends bench_tie

* load that steps from {iload} to zero at t_release and back at t_return, 1 ns edges
.subckt bench_load_step out vss t_release=100u t_return=200u
vref ref vss 3.3
iref ref diode pwl(0 {iload} {t_release} {iload} {t_release + 1n} 0 {t_return} 0 {t_return + 1n} {iload})
xdiode diode diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsink out diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdecap out vss sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3
.ends bench_load_step
