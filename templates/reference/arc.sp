* napin reference: {{RELATED}} to {{PIN}} of {{CELL}}, input transition {{SLEW_S}} s, load {{LOAD_F}} F
* The class's netlist as written ({{NETLIST}}, subckt {{TOP}}),
* with the declared substitutions copied in by a text scan ({{OVERRIDES}}).
* {{RELATED}} rises at {{T1}} s over {{RAMP_RISE}} s (0-100 %) and falls at
* {{T2}} s over {{RAMP_FALL}} s; the window is {{WINDOW}} s. Delays by .meas
* TRIG/TARG from the input threshold to the output threshold, transitions
* between the slew thresholds, both output directions measured in each
* window; the direction is read from the output's levels at the window ends.
.include "{{MODELS}}"
.include "{{OVERRIDES}}"
.include "{{NETLIST}}"
.option klu
.temp {{TEMP_C}}
{{BIAS}}
V_IN {{IN_NODE}} 0 PWL(0 {{VI0}} {{T1}} {{VI0}} {{T1E}} {{VI1}} {{T2}} {{VI1}} {{T2E}} {{VI0}})
C_LOAD {{OUT_NODE}} 0 {{LOAD_F}}
{{INSTANCE}}
.tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
.meas tran v_start FIND v({{OUT_NODE}}) AT={{T1}}
.meas tran v_mid FIND v({{OUT_NODE}}) AT={{T2}}
.meas tran v_end FIND v({{OUT_NODE}}) AT={{T_END}}
.meas tran d1r TRIG v({{IN_NODE}}) VAL={{VIN_R}} RISE=1 TARG v({{OUT_NODE}}) VAL={{VO_R}} TD={{T1}} CROSS=1
.meas tran d1f TRIG v({{IN_NODE}}) VAL={{VIN_R}} RISE=1 TARG v({{OUT_NODE}}) VAL={{VO_F}} TD={{T1}} CROSS=1
.meas tran d2r TRIG v({{IN_NODE}}) VAL={{VIN_F}} FALL=1 TARG v({{OUT_NODE}}) VAL={{VO_R}} TD={{T2}} CROSS=1
.meas tran d2f TRIG v({{IN_NODE}}) VAL={{VIN_F}} FALL=1 TARG v({{OUT_NODE}}) VAL={{VO_F}} TD={{T2}} CROSS=1
.meas tran s1r TRIG v({{OUT_NODE}}) VAL={{SLO_R}} TD={{T1}} CROSS=1 TARG v({{OUT_NODE}}) VAL={{SHI_R}} TD={{T1}} CROSS=1
.meas tran s1f TRIG v({{OUT_NODE}}) VAL={{SHI_F}} TD={{T1}} CROSS=1 TARG v({{OUT_NODE}}) VAL={{SLO_F}} TD={{T1}} CROSS=1
.meas tran s2r TRIG v({{OUT_NODE}}) VAL={{SLO_R}} TD={{T2}} CROSS=1 TARG v({{OUT_NODE}}) VAL={{SHI_R}} TD={{T2}} CROSS=1
.meas tran s2f TRIG v({{OUT_NODE}}) VAL={{SHI_F}} TD={{T2}} CROSS=1 TARG v({{OUT_NODE}}) VAL={{SLO_F}} TD={{T2}} CROSS=1
{{EXTRA_MEAS}}
.end
