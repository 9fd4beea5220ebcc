* napin test circuit: the inverter of inverter.sp skewed, a strong nfet and
* a weak pfet, so that its switching threshold sits low. On the input's
* rising edge the output falls while the input is inside the integration
* window (the header's 20 % to 80 %): the gate-drain capacitor's Miller
* charge is large. On the falling edge the output rises only once the
* input is near the bottom of its swing, mostly after the window: the
* Miller charge is small. So the Miller part differs between the edges,
* and a test can tell the edges apart.
.subckt inv_skewed A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
CGD A Y 20f
CL Y VSS 5f
.ends inv_skewed
