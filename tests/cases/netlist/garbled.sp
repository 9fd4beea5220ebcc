* napin netlist test case: a parameter list with a bare word after it.
.SUBCKT top A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult
.ENDS top
