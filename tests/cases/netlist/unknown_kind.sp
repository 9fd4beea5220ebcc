* napin netlist test case: a line kind the reader does not take.
.SUBCKT top A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Q1 Y A VSS npn_model
.ENDS top
