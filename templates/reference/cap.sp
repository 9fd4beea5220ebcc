* napin reference: {{TITLE}}
* The class's netlist as written ({{NETLIST}}, subckt {{TOP}}),
* with the declared substitutions copied in by a text scan ({{OVERRIDES}}).
* Pins, one turn each: {{PINS}}
* Before every edge the pad holds {{HOLD_S}} s in its state. Each pin
* leaves its own level in a linear ramp (PWL pieces: {{PIECES}}; the
* slew thresholds as points), holds, comes back, holds; the source's charge
* between the slew thresholds ({{THRESHOLDS}}) is taken by .meas INTEG and
* divided by the threshold-to-threshold swing by .meas PARAM.
.include "{{MODELS}}"
.include "{{OVERRIDES}}"
.include "{{NETLIST}}"
.option klu abstol={{ABSTOL}} minbreak={{MINBREAK}}
.temp {{TEMP_C}}
* supplies, logic levels and terminations
{{BIAS}}
* the measured pins' sources
{{SOURCES}}
* the state's external loads
{{LOADS}}
* first-stage holds (empty in a switching deck): 100 pF to a far plate
* driven through 1 ohm by a current source (a Norton source)
{{HOLDS}}
{{INSTANCE}}
.tran {{TPRINT}} {{TSTOP}} 0 {{TMAX}}
{{MEAS}}
.end
