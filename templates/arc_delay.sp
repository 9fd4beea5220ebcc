* napin deck: {{RELATED}} to {{PIN}} delay and transition on {{CELL}}
* input transition {{SLEW_S}} s (Liberty value; ramp 0-100 % {{RAMP_S}} s),
* external load {{LOAD_F}} F on {{PIN}}. Window 1: input rises at {{T1}};
* window 2: input falls at {{T2}}. Thresholds from the kit header.
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option klu
.temp {{TEMP_C}}
{{BIAS}}
V_IN {{RELATED_NODE}} 0 PWL(0 {{VI0}} {{T1}} {{VI0}} {{T1E}} {{VI1}} {{T2}} {{VI1}} {{T2E}} {{VI0}})
C_LOAD {{PIN_NODE}} 0 {{LOAD_F}}
{{INSTANCE}}
.tran {{TSTEP}} {{TSTOP}}
* output level before each window and at each window's end
.meas tran v_w0 FIND v({{PIN_NODE}}) AT={{T1}}
.meas tran v_w1 FIND v({{PIN_NODE}}) AT={{T2}}
.meas tran v_w2 FIND v({{PIN_NODE}}) AT={{T_END}}
* input threshold crossings
.meas tran in1 WHEN v({{RELATED_NODE}})={{VIN_TH_RISE}} RISE=1
.meas tran in2 WHEN v({{RELATED_NODE}})={{VIN_TH_FALL}} FALL=1
* output crossings in window 1 and in window 2, for either direction
.meas tran o1_r_mid WHEN v({{PIN_NODE}})={{VO_TH_RISE}} CROSS=1 TD={{T1}}
.meas tran o1_r_lo WHEN v({{PIN_NODE}})={{VO_SLO_RISE}} CROSS=1 TD={{T1}}
.meas tran o1_r_hi WHEN v({{PIN_NODE}})={{VO_SHI_RISE}} CROSS=1 TD={{T1}}
.meas tran o1_f_mid WHEN v({{PIN_NODE}})={{VO_TH_FALL}} CROSS=1 TD={{T1}}
.meas tran o1_f_lo WHEN v({{PIN_NODE}})={{VO_SLO_FALL}} CROSS=1 TD={{T1}}
.meas tran o1_f_hi WHEN v({{PIN_NODE}})={{VO_SHI_FALL}} CROSS=1 TD={{T1}}
.meas tran o2_r_mid WHEN v({{PIN_NODE}})={{VO_TH_RISE}} CROSS=1 TD={{T2}}
.meas tran o2_r_lo WHEN v({{PIN_NODE}})={{VO_SLO_RISE}} CROSS=1 TD={{T2}}
.meas tran o2_r_hi WHEN v({{PIN_NODE}})={{VO_SHI_RISE}} CROSS=1 TD={{T2}}
.meas tran o2_f_mid WHEN v({{PIN_NODE}})={{VO_TH_FALL}} CROSS=1 TD={{T2}}
.meas tran o2_f_lo WHEN v({{PIN_NODE}})={{VO_SLO_FALL}} CROSS=1 TD={{T2}}
.meas tran o2_f_hi WHEN v({{PIN_NODE}})={{VO_SHI_FALL}} CROSS=1 TD={{T2}}
.end
