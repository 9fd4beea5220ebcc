* napin test circuit: a sky130 inverter with an explicit gate-drain
* capacitor of 20 fF, far larger than its devices' own gate capacitance
* (about 2 fF for these sizes). With the output switching, the input
* delivers the capacitor's charge for the output's swing too (the Miller
* part); with the output held it does not. The test expects a Miller part
* of the order of the capacitor, and switching above held on both edges.
.subckt inv_miller A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
CGD A Y 20f
CL Y VSS 5f
.ends inv_miller
