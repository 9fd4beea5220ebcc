* napin independent reference: {{TITLE}}
* from the class's netlist as written (not napin's flat copy), the pins in
* the reverse of napin's order: {{PINS}}
* each leaves its own level in an ideal ramp of {{RAMP_S}} s (0-100 %), holds
* and comes back; charge by .meas INTEG between the times the ramp crosses
* {{LO_PCT}} % and {{HI_PCT}} % of its swing, divided here by .meas PARAM.
.include "{{MODELS}}"
.include "{{OVERRIDES}}"
.include "{{KIT_NETLIST}}"
.option klu
.temp {{TEMP_C}}
{{BIAS}}
{{SOURCES}}
{{LOADS}}
{{HOLDS}}
{{INSTANCE}}
.tran {{TSTEP}} {{TSTOP}}
{{MEAS}}
.end
