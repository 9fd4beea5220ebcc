* napin reference: DC output levels of {{PIN}} on {{CELL}}, driver on in the arc's mode
* The class's netlist as written ({{NETLIST}}, subckt {{TOP}}),
* with the declared substitutions copied in by a text scan ({{OVERRIDES}}).
* A quasi-static transient in four phases of {{PHASE_S}} s: {{RELATED}} low
* with no load current (vomin); low with {{LOAD_A}} A into {{PIN}} (vol);
* high with no load current (vomax); high with {{LOAD_A}} A out of {{PIN}}
* (voh). Each level is read at its phase's end and also {{CHECK_S}} s
* before it, to show that it has settled.
.include "{{MODELS}}"
.include "{{OVERRIDES}}"
.include "{{NETLIST}}"
.option klu
.temp {{TEMP_C}}
{{BIAS}}
V_IN {{IN_NODE}} 0 PWL(0 {{VI0}} {{UP0}} {{VI0}} {{UP1}} {{VI1}})
* current into {{PIN}} (negative: out of it)
I_LOAD 0 {{OUT_NODE}} PWL(0 0 {{A0}} 0 {{A1}} {{LOAD_A}} {{B0}} {{LOAD_A}} {{B1}} 0 {{C0}} 0 {{C1}} {{LOAD_NEG}})
{{INSTANCE}}
.tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
{{MEAS}}
.end
