* napin netlist test case: an instance of a cell that is defined nowhere.
.SUBCKT top A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xmissing A Y VDD VSS no_such_cell
.ENDS top
