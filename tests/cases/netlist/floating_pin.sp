* napin netlist test case: pin NC reaches no device.
.SUBCKT top A Y NC VDD VSS
*.PININFO A:I Y:O NC:B VDD:B VSS:B
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ENDS top
