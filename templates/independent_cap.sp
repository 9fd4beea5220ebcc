* napin independent reference: capacitance of {{PIN}} on {{CELL}} from the
* class's netlist as written (not napin's flat copy), charge measured with
* .meas INTEG between the times the ideal ramp ({{RAMP_S}} s, 0-100 %)
* crosses {{LO_PCT}} % and {{HI_PCT}} % of its swing, up and then down.
* condition: {{CONDITION}}
.include "{{MODELS}}"
.include "{{OVERRIDES}}"
.include "{{KIT_NETLIST}}"
.option klu
.temp {{TEMP_C}}
{{BIAS}}
V_SRC {{PIN_NODE}} 0 PWL(0 {{V0}} {{T_R0}} {{V0}} {{T_R1}} {{V1}} {{T_F0}} {{V1}} {{T_F1}} {{V0}})
{{LOADS}}
{{INSTANCE}}
.tran {{TSTEP}} {{TSTOP}}
.meas tran qr INTEG i(V_SRC) FROM={{T_RLO}} TO={{T_RHI}}
.meas tran qf INTEG i(V_SRC) FROM={{T_FLO}} TO={{T_FHI}}
.meas tran cr PARAM='-qr/{{DV_RISE}}'
.meas tran cf PARAM='qf/{{DV_FALL}}'
.end
