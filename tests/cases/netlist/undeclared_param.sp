* napin netlist test case: an instance passes a parameter that its
* subckt does not declare (the kit's sky130_fd_io__inv_p pattern).
.SUBCKT inv_p in0 out vgnd vpwr
X8 out in0 vgnd vgnd sky130_fd_pr__nfet_01v8 m=nm w=nw l=nl
.ENDS
.SUBCKT top A Y VDD VSS
XI35 A Y VSS VDD inv_p nm=1 nw=1.00 nl=0.15
.ENDS top
