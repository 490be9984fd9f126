* cells of a trim bench run, divider units of the kit's w=1.41 class
.subckt other_cell TOP BOT VSS
XR1 BOT TOP VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
.ends
.subckt mirdo_trim TOP BOT TAPU TAPL G0 VSS
*.PININFO TOP:B BOT:B TAPU:O TAPL:O G0:I VSS:B
XR1 below1 TOP VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XM0 below1 G0 TOP TOP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XR2 TAPU below1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XR3 TAPL TAPU VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
XR44 BOT TAPL VSS sky130_fd_pr__res_xhigh_po_1p41 L=20 mult=1 m=1
Cw4 BOT VSS 5f m=1
.ends
