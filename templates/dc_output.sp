* napin deck: {{CELL}} driver output level on {{PIN}}, {{RELATED}} held at logic {{LEVEL}}
* The driver on in the arc's mode (its `when` and the static pins). {{RELATED}}
* starts low and ramps to its level between {{T_EDGE}} and {{T_EDGE_END}} s. No load
* current until {{T_ON}} s; then {{LOAD_A}} A {{SENSE}} {{PIN}}, ramped in over
* {{T_RAMP}} s and held. The level is read twice at the end of each part
* (no load, loaded); napin takes a level only when the two readings agree.
* A quasi-static transient: its operating point is ngspice's own (the
* class's .spiceinit sets a transient one for the extracted netlist).
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option klu
.temp {{TEMP_C}}
{{BIAS}}
V_IN {{RELATED_NODE}} 0 PWL(0 {{V_START}} {{T_EDGE}} {{V_START}} {{T_EDGE_END}} {{V_IN}})
* positive: from ground through the source into {{PIN}}
I_LOAD 0 {{PIN_NODE}} PWL(0 0 {{T_ON}} 0 {{T_ON_END}} {{I_LOAD}})
{{INSTANCE}}
.tran {{TSTEP}} {{TSTOP}}
.meas tran v_idle_a FIND v({{PIN_NODE}}) AT={{T_IDLE_A}}
.meas tran v_idle_b FIND v({{PIN_NODE}}) AT={{T_IDLE_B}}
.meas tran v_load_a FIND v({{PIN_NODE}}) AT={{T_LOAD_A}}
.meas tran v_load_b FIND v({{PIN_NODE}}) AT={{T_LOAD_B}}
.meas tran v_in FIND v({{RELATED_NODE}}) AT={{T_LOAD_B}}
.end
