* napin netlist test case: a flat extracted-style subckt for the fix-ups.
* X0, X1 and X2 are three fingers of one nfet (X1 with drain and source
* swapped); X3 and X4 are two fingers of a pfet, X4 with a drain perimeter
* below its width (left unmerged with X3); X5 shares X0's nodes but not
* its gate length (not merged). Two capacitors of value zero.
.subckt ext_top A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=1.0 w=0.74 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=1.5 w=0.74 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.1 ps=1.0 w=0.74 l=0.15
X3 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.8 as=0.3 ps=2.8 w=1.12 l=0.15
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=0.5 as=0.3 ps=2.8 w=1.12 l=0.15
X5 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=1.0 w=0.74 l=0.5
C0 Y VSS 1.5f
C1 A Y 0
C2 A VSS 0
C3 A VDD 0.25f
.ends
