* napin independent reference: {{RELATED}} to {{PIN}} on {{CELL}}, from the
* kit's own netlist (not napin's flattened copy), measured with .meas
* TRIG/TARG. Input transition {{SLEW_S}} s (ramp 0-100 % {{RAMP_S}} s),
* external load {{LOAD_F}} F.
.include "{{MODELS}}"
* declared substitutions: included before the kit netlist, whose later
* definition of the same subckt ngspice then ignores
.include "{{OVERRIDES}}"
.include "{{KIT_NETLIST}}"
.option klu
.temp {{TEMP_C}}
{{BIAS}}
V_IN {{RELATED_NODE}} 0 PWL(0 {{VI0}} {{T1}} {{VI0}} {{T1E}} {{VI1}} {{T2}} {{VI1}} {{T2E}} {{VI0}})
C_LOAD {{PIN_NODE}} 0 {{LOAD_F}}
{{INSTANCE}}
.tran {{TSTEP}} {{TSTOP}}
.meas tran vstart FIND v({{PIN_NODE}}) AT={{T1}}
.meas tran vmid FIND v({{PIN_NODE}}) AT={{T2}}
.meas tran vend FIND v({{PIN_NODE}}) AT={{T_END}}
.meas tran d1 TRIG v({{RELATED_NODE}}) VAL={{VIN_TH_RISE}} RISE=1 TARG v({{PIN_NODE}}) VAL={{VO_TH}} CROSS=1
.meas tran d2 TRIG v({{RELATED_NODE}}) VAL={{VIN_TH_FALL}} FALL=1 TARG v({{PIN_NODE}}) VAL={{VO_TH}} CROSS=2
.meas tran s1 TRIG v({{PIN_NODE}}) VAL={{VO_SLO}} CROSS=1 TARG v({{PIN_NODE}}) VAL={{VO_SHI}} CROSS=1
.meas tran s2 TRIG v({{PIN_NODE}}) VAL={{VO_SLO}} CROSS=2 TARG v({{PIN_NODE}}) VAL={{VO_SHI}} CROSS=2
.end
