* napin deck: charge-based capacitance of pin {{PIN}} on {{CELL}}
* ideal ramp of {{RAMP_S}} s (0-100 %) up, a hold, then the same ramp down;
* the source current is integrated between {{LO_PCT}} % and {{HI_PCT}} % of
* the swing (kit header) on each edge.
* condition: {{CONDITION}}
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option klu
.temp {{TEMP_C}}
{{BIAS}}
V_MEAS {{PIN_NODE}} 0 PWL(0 {{V0}} {{T_R0}} {{V0}} {{T_R1}} {{V1}} {{T_F0}} {{V1}} {{T_F1}} {{V0}})
{{LOADS}}
{{INSTANCE}}
.tran {{TSTEP}} {{TSTOP}}
.meas tran q_rise INTEG i(V_MEAS) FROM={{T_RLO}} TO={{T_RHI}}
.meas tran q_fall INTEG i(V_MEAS) FROM={{T_FLO}} TO={{T_FHI}}
.meas tran v_rlo FIND v({{PIN_NODE}}) AT={{T_RLO}}
.meas tran v_rhi FIND v({{PIN_NODE}}) AT={{T_RHI}}
.meas tran v_flo FIND v({{PIN_NODE}}) AT={{T_FLO}}
.meas tran v_fhi FIND v({{PIN_NODE}}) AT={{T_FHI}}
.end
