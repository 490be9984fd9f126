* build/extracted/mirdo_trim.spice from signoff extract signoff/mirdo_trim.toml,
* cut to the ports, one switch finger, the units at BOT, a dummy and two of
* BOT's wiring capacitors
.subckt mirdo_trim TOP BOT TAPU TAPL G0 G1 G2 G3 G4 VSS
X0 TAPU G4 below8 TOP sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X46 net_n31_89_34_6 net_n33_78_12_6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X48 VSS VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X80 BOT net_n33_78_12_6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X146 net_n31_89_34_6 net_n30_12_6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
Cw0 BOT VSS 6.74639e-15
Cw4 BOT net_n28_11_34_6 9.7e-18
.ends mirdo_trim
