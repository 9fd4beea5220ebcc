* napin netlist test case: a flat extracted-style subckt in which node
* body_m1 is touched by capacitors only (no device, resistor or pin), as a
* metal resistor's body node is when Magic's ext2spice runs without
* `resistor tee on`. The fix-ups must refuse it, naming this file.
.subckt ext_top A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.74 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.8 as=0.3 ps=2.8 w=1.12 l=0.15
R0 A a_in sky130_fd_pr__res_generic_m1 w=0.23 l=0.025
C0 body_m1 VSS 0.015f
C1 body_m1 Y 0.002f
C2 A VSS 0
.ends
