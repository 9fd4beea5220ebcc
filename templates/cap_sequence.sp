* napin deck: {{TITLE}}
* pins, one after another: {{PINS}}
* each leaves its own level in an ideal ramp of {{RAMP_S}} s (0-100 %), holds,
* comes back, and the pad settles before the next pin; the source current is
* integrated between {{LO_PCT}} % and {{HI_PCT}} % of the swing (kit header,
* rising; the falling thresholds likewise) on each edge.
.include "{{MODELS}}"
.include "{{NETLIST}}"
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
