* one nfet and one pfet at the sizes of sky130 a21oi_1
.subckt direction_fets A Y VPWR VGND
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends direction_fets
