* napin netlist test case: two-level hierarchy, continuation lines,
* PININFO, subckt parameters, m on subckt instances, R lines, comments.

.SUBCKT inv_core A Y VPWR VGND
*.PININFO A:I Y:O VPWR:B VGND:B
XMN Y A VGND VGND
+ sky130_fd_pr__nfet_01v8 m=1 w=0.74 l=0.15 mult=1
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt m=2
+ w=1.12
+ l=0.15 mult=1 $ inline comment after white space
.ENDS inv_core

.subckt buf2 IN OUT vpwr vgnd params: wr=2.0 lr=1.5
*.PININFO IN:I OUT:O
*.PININFO vpwr:B vgnd:B
* a comment between a line and its continuation does not break it
Xr1 IN mid sky130_fd_pr__res_generic_po W=wr
* comment
+ L={lr} m=1
Xi1 MID n1 VPWR VGND inv_core m=3 ; inline comment
Xi2 n1 OUT vpwr vgnd inv_core
RS1 OUT out_tap sky130_fd_pr__res_generic_m1 W=0.66 L=0.01
.ends

.SUBCKT top PAD CORE VDD VSS
*.PININFO PAD:B CORE:I VDD:B VSS:B
Xb CORE pad_int VDD VSS buf2 m=2 lr=3.0
Rr pad_int PAD sky130_fd_pr__res_generic_m2 W=1 L=0.035
Xesd PAD VSS VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.40 l=0.60 mult=1
Xesd2 PAD VSS VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=17.5 l=0.6 mult=1
.ENDS top
