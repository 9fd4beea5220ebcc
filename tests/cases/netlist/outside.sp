* napin netlist test case: an instance line outside every subckt.
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.SUBCKT top A Y VDD VSS
.ENDS top
