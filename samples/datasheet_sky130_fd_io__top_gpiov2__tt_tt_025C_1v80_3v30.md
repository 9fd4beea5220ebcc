# sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30: pin capacitance

Every value is from napin's own ngspice runs: capacitance by charge between the kit header's slew thresholds, divided by the swing between them, on each edge of an ideal linear ramp on the pin (the specification's invariant). `held` is the same edge with every output net of the pin's first stage held at its level before the edge by an ideal source, so the stage cannot switch; Miller part = switching - held, Miller share = Miller part / switching. A negative part means holding the stage's nets adds charge: at a fast edge the stage's free output is pushed along with the input through its gate-drain capacitance. The value depends on the ramp, so each pin is given at two: the Liberty ramp, the edge whose Liberty transition is the slew index's smallest input transition (the field's convention: the fastest edge of the library's slew index, as Liberty NCX's public decks and CharLib measure pin capacitance), whose switching values the Liberty files carry; and each slower ramp of the pad configuration's `datasheet_ramps_s`, given here only. `kit` is the kit Liberty's `capacitance` and napin's signed error against it: a finding (see the findings report), not a gate. Each value was checked against an independent ngspice run (the run's report).

## Netlist class `plain`

Made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at commit `18f5d19`; 67 ngspice runs.

### At the Liberty ramp: 16.7 ps (0-100 %), written to Liberty

| pin | related supply | rise fF | fall fF | held rise fF | held fall fF | Miller rise fF | Miller fall fF | Miller share rise | Miller share fall | kit fF | error vs kit | bias state | first stage |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | VDDA (3.3 V) | 27.677 | 30.116 | 27.677 | 30.116 | 0.000 | 0.000 | 0.0 % | 0.0 % | 148.539 | -80.5 % | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| AMUXBUS_B | VDDA (3.3 V) | 27.678 | 30.120 | 27.678 | 30.120 | 0.000 | 0.000 | 0.0 % | 0.0 % | 141.664 | -79.6 % | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| ANALOG_EN | VCCD (1.8 V) | 4.505 | 4.139 | 4.490 | 4.177 | 0.015 | -0.038 | 0.3 % | -0.9 % | 32.784 | -86.8 % | drive | gate: 2x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ANALOG_POL | VCCD (1.8 V) | 2.087 | 1.985 | 2.092 | 2.005 | -0.005 | -0.020 | -0.2 % | -1.0 % | 17.677 | -88.5 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ANALOG_SEL | VCCD (1.8 V) | 2.083 | 1.984 | 2.091 | 2.005 | -0.008 | -0.020 | -0.4 % | -1.0 % | 16.761 | -87.9 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[0] | VCCD (1.8 V) | 3.233 | 3.109 | 3.243 | 3.185 | -0.010 | -0.076 | -0.3 % | -2.5 % | 6.331 | -49.9 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[1] | VCCD (1.8 V) | 3.233 | 3.109 | 3.243 | 3.185 | -0.010 | -0.077 | -0.3 % | -2.5 % | 4.674 | -32.2 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[2] | VCCD (1.8 V) | 3.233 | 3.109 | 3.244 | 3.185 | -0.011 | -0.077 | -0.3 % | -2.5 % | 6.439 | -50.8 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ENABLE_H | VDDIO (3.3 V) | 12.637 | 11.488 | 14.049 | 12.702 | -1.411 | -1.214 | -11.2 % | -10.6 % | 18.189 | -33.7 % | drive | gate: 3x nfet_g5v0d10v5 W=0.7 L=0.6, 6x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 5 |
| ENABLE_INP_H | VDDIO (3.3 V) | 8.130 | 7.488 | 9.572 | 8.857 | -1.442 | -1.369 | -17.7 % | -18.3 % | 12.304 | -36.5 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VDDA_H | VDDA (3.3 V) | 9.986 | 9.932 | 10.909 | 10.454 | -0.922 | -0.522 | -9.2 % | -5.3 % | 33.010 | -69.8 % | drive | gate: 1x nfet_g5v0d10v5 W=1 L=0.5, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1.5 L=0.5; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ENABLE_VDDIO | VCCHIB (1.8 V) | 7.569 | 7.274 | 8.043 | 7.626 | -0.473 | -0.352 | -6.3 % | -4.8 % | 51.969 | -85.7 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VSWITCH_H | VSWITCH (3.3 V) | 8.856 | 8.842 | 9.703 | 9.268 | -0.847 | -0.426 | -9.6 % | -4.8 % | 28.241 | -68.7 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_H_N | VDDIO (3.3 V) | 3.940 | 3.946 | 4.681 | 4.234 | -0.741 | -0.289 | -18.8 % | -7.3 % | 5.352 | -26.3 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_OVR | VCCD (1.8 V) | 3.233 | 3.109 | 3.243 | 3.185 | -0.010 | -0.076 | -0.3 % | -2.5 % | 6.880 | -53.9 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| IB_MODE_SEL | VCCD (1.8 V) | 3.233 | 3.109 | 3.243 | 3.185 | -0.010 | -0.077 | -0.3 % | -2.5 % | 5.341 | -40.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| INP_DIS | VCCD (1.8 V) | 3.233 | 3.108 | 3.243 | 3.185 | -0.010 | -0.077 | -0.3 % | -2.5 % | 6.639 | -52.2 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OE_N | VCCHIB (1.8 V) | 8.035 | 7.538 | 8.049 | 7.704 | -0.014 | -0.166 | -0.2 % | -2.2 % | 24.898 | -68.7 % | drive | gate: 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| SLOW | VCCD (1.8 V) | 3.233 | 3.109 | 3.243 | 3.185 | -0.010 | -0.076 | -0.3 % | -2.5 % | 14.116 | -77.5 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| VTRIP_SEL | VCCD (1.8 V) | 3.233 | 3.108 | 3.243 | 3.185 | -0.010 | -0.077 | -0.3 % | -2.5 % | 6.725 | -52.9 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OUT | VCCHIB (1.8 V) | 10.121 | 9.522 | 10.141 | 9.709 | -0.020 | -0.187 | -0.2 % | -2.0 % | 36.793 | -73.3 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 2 |
| PAD | VDDIO (3.3 V) | 287.135 | 292.506 | 288.381 | 293.665 | -1.246 | -1.159 | -0.4 % | -0.4 % | 1117.215 | -74.1 % | driver_off | gate: 15x nfet_g5v0d10v5 W=5 L=0.8, 4x pfet_g5v0d10v5 W=5 L=0.8; diffusion: 80 devices; resistors: 44; held nets: 7 |

Largest Miller share at this ramp: ANALOG_EN, 0.3 % (the larger of its two edges).

### At a 1000.0 ps ramp (0-100 %), for the datasheet only

| pin | related supply | rise fF | fall fF | held rise fF | held fall fF | Miller rise fF | Miller fall fF | Miller share rise | Miller share fall |
|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | VDDA (3.3 V) | 40.908 | 40.728 | 40.908 | 40.728 | 0.000 | 0.000 | 0.0 % | 0.0 % |
| AMUXBUS_B | VDDA (3.3 V) | 40.908 | 40.728 | 40.908 | 40.728 | 0.000 | 0.000 | 0.0 % | 0.0 % |
| ANALOG_EN | VCCD (1.8 V) | 5.508 | 4.667 | 4.423 | 4.209 | 1.085 | 0.459 | 19.7 % | 9.8 % |
| ANALOG_POL | VCCD (1.8 V) | 2.612 | 2.491 | 2.074 | 2.012 | 0.538 | 0.479 | 20.6 % | 19.2 % |
| ANALOG_SEL | VCCD (1.8 V) | 2.614 | 2.564 | 2.074 | 2.012 | 0.541 | 0.552 | 20.7 % | 21.5 % |
| DM[0] | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % |
| DM[1] | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % |
| DM[2] | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % |
| ENABLE_H | VDDIO (3.3 V) | 16.329 | 14.812 | 13.843 | 12.837 | 2.486 | 1.975 | 15.2 % | 13.3 % |
| ENABLE_INP_H | VDDIO (3.3 V) | 8.782 | 8.789 | 9.435 | 8.990 | -0.653 | -0.201 | -7.4 % | -2.3 % |
| ENABLE_VDDA_H | VDDA (3.3 V) | 12.692 | 12.601 | 10.846 | 10.489 | 1.846 | 2.112 | 14.5 % | 16.8 % |
| ENABLE_VDDIO | VCCHIB (1.8 V) | 8.100 | 7.636 | 7.902 | 7.731 | 0.197 | -0.095 | 2.4 % | -1.2 % |
| ENABLE_VSWITCH_H | VSWITCH (3.3 V) | 10.959 | 10.874 | 9.640 | 9.308 | 1.318 | 1.566 | 12.0 % | 14.4 % |
| HLD_H_N | VDDIO (3.3 V) | 5.366 | 5.745 | 4.612 | 4.279 | 0.755 | 1.466 | 14.1 % | 25.5 % |
| HLD_OVR | VCCD (1.8 V) | 4.002 | 3.387 | 3.201 | 3.199 | 0.801 | 0.188 | 20.0 % | 5.6 % |
| IB_MODE_SEL | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % |
| INP_DIS | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % |
| OE_N | VCCHIB (1.8 V) | 9.669 | 8.235 | 7.938 | 7.746 | 1.731 | 0.490 | 17.9 % | 5.9 % |
| SLOW | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % |
| VTRIP_SEL | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % |
| OUT | VCCHIB (1.8 V) | 12.258 | 10.733 | 10.012 | 9.757 | 2.246 | 0.977 | 18.3 % | 9.1 % |
| PAD | VDDIO (3.3 V) | 591.126 | 588.692 | 540.237 | 594.177 | 50.889 | -5.485 | 8.6 % | -0.9 % |

Largest Miller share at this ramp: HLD_H_N, 25.5 % (the larger of its two edges).

### PAD capacitance against the ramp (0-100 %)

Part of PAD's capacitance sits behind its series resistors and has no time to charge at a fast edge; a user who drives PAD with a slow edge sees the larger value.

| ramp | rise fF | fall fF | mean fF |
|---|---|---|---|
| 10.0 ps | 261.559 | 266.317 | 263.938 |
| 16.7 ps | 287.135 | 292.506 | 289.820 |
| 100.0 ps | 410.224 | 435.546 | 422.885 |
| 1000.0 ps | 591.126 | 588.692 | 589.909 |
| 5000.0 ps | 648.444 | 629.662 | 639.053 |

What each pin's edges followed: the pins of one bias state are measured one after another in one deck; each pin's first edge leaves the level it held since the operating point, with the pad settled 500 ns after the previous pin's last edge; its second edge comes 500 ns after the first. The independent check's decks hold longer (the run's report), so a value still moving after 500 ns would show there as a difference.

Each pin's bias state, and why (the pad's configuration; the kit's capacitance entries carry no `when`):

- AMUXBUS_A: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for AMUXBUS_A: analog bus: driven by the ramp instead of its 1 Mohm bleed, the mux disabled
- AMUXBUS_B: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for AMUXBUS_B: analog bus: driven by the ramp instead of its 1 Mohm bleed, the mux disabled
- ANALOG_EN: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ANALOG_EN: analog mux enable; measured from the digital drive mode, where a core toggles it
- ANALOG_POL: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ANALOG_POL: analog mux polarity; measured with the mux disabled
- ANALOG_SEL: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ANALOG_SEL: analog mux select; measured with the mux disabled
- DM[0]: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for DM[0]: drive-mode bit; measured from the arc's drive mode
- DM[1]: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for DM[1]: drive-mode bit; measured from the arc's drive mode
- DM[2]: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for DM[2]: drive-mode bit; measured from the arc's drive mode
- ENABLE_H: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_H: power-on enable; measured from the enabled pad
- ENABLE_INP_H: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_INP_H: input enable while ENABLE_H is low; measured from the enabled pad
- ENABLE_VDDA_H: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_VDDA_H: VDDA-domain enable; measured from the enabled pad
- ENABLE_VDDIO: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_VDDIO: VDDIO-domain enable; measured from the enabled pad
- ENABLE_VSWITCH_H: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_VSWITCH_H: analog switch supply enable; measured with the analog mux disabled
- HLD_H_N: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for HLD_H_N: hold; measured from the released (transparent) state
- HLD_OVR: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for HLD_OVR: hold override; measured with the hold released
- IB_MODE_SEL: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for IB_MODE_SEL: input buffer mode select; measured with the buffer enabled
- INP_DIS: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for INP_DIS: input buffer disable; measured with the buffer enabled, as in bidirectional use
- OE_N: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for OE_N: enables the driver that OUT's arc uses; measured from the driving state
- SLOW: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for SLOW: slew select of the enabled driver; measured from the arc's drive mode
- VTRIP_SEL: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for VTRIP_SEL: input trip select; measured with the buffer enabled
- OUT: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for OUT: OUT matters when the driver follows it: the drive mode of the OUT-to-PAD arc. In a deck of its own: OUT's ramps switch PAD, and on the extracted netlist SLOW measured after them in one deck came out 5.1 % above SLOW measured alone (rise; 19.39 against 18.44 fF, the independent check's reverse order caught it), so no pin is measured after PAD has switched
- PAD: state `driver_off` (OE_N=1, OUT=0; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): output driver disabled (OE_N high, OUT low), the rest in the arc's drive mode: PAD as an input, so its capacitance is the receiver's and the idle driver's. Why this state for PAD: PAD's capacitance as a load on whatever drives the pad: driver off

## Netlist class `extracted`

Made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at commit `18f5d19`; 67 ngspice runs.

### At the Liberty ramp: 16.7 ps (0-100 %), written to Liberty

| pin | related supply | rise fF | fall fF | held rise fF | held fall fF | Miller rise fF | Miller fall fF | Miller share rise | Miller share fall | kit fF | error vs kit | bias state | first stage |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | VDDA (3.3 V) | 144.879 | 144.188 | 144.879 | 144.188 | 0.000 | 0.000 | 0.0 % | 0.0 % | 148.539 | -2.7 % | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| AMUXBUS_B | VDDA (3.3 V) | 136.012 | 135.277 | 136.012 | 135.277 | 0.000 | 0.000 | 0.0 % | 0.0 % | 141.664 | -4.2 % | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| ANALOG_EN | VCCD (1.8 V) | 37.667 | 37.362 | 37.679 | 37.432 | -0.012 | -0.070 | -0.0 % | -0.2 % | 32.784 | +14.4 % | drive | gate: 2x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ANALOG_POL | VCCD (1.8 V) | 22.599 | 22.499 | 22.626 | 22.557 | -0.027 | -0.059 | -0.1 % | -0.3 % | 17.677 | +27.6 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ANALOG_SEL | VCCD (1.8 V) | 25.324 | 25.239 | 25.328 | 25.268 | -0.004 | -0.029 | -0.0 % | -0.1 % | 16.761 | +50.8 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[0] | VCCD (1.8 V) | 9.639 | 9.549 | 9.671 | 9.656 | -0.033 | -0.107 | -0.3 % | -1.1 % | 6.331 | +51.5 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[1] | VCCD (1.8 V) | 5.867 | 5.761 | 5.950 | 5.932 | -0.083 | -0.172 | -1.4 % | -3.0 % | 4.674 | +24.4 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[2] | VCCD (1.8 V) | 6.919 | 6.829 | 6.953 | 6.937 | -0.034 | -0.108 | -0.5 % | -1.6 % | 6.439 | +6.8 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ENABLE_H | VDDIO (3.3 V) | 18.709 | 17.363 | 19.717 | 18.399 | -1.008 | -1.036 | -5.4 % | -6.0 % | 18.189 | -0.8 % | drive | gate: 3x nfet_g5v0d10v5 W=0.7 L=0.6, 6x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 5 |
| ENABLE_INP_H | VDDIO (3.3 V) | 11.691 | 11.231 | 13.215 | 12.512 | -1.524 | -1.281 | -13.0 % | -11.4 % | 12.304 | -6.9 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VDDA_H | VDDA (3.3 V) | 38.671 | 38.353 | 39.356 | 38.920 | -0.685 | -0.567 | -1.8 % | -1.5 % | 33.010 | +16.7 % | drive | gate: 1x nfet_g5v0d10v5 W=1 L=0.5, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1.5 L=0.5; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ENABLE_VDDIO | VCCHIB (1.8 V) | 59.287 | 59.128 | 59.703 | 59.523 | -0.416 | -0.395 | -0.7 % | -0.7 % | 51.969 | +13.9 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VSWITCH_H | VSWITCH (3.3 V) | 30.205 | 30.494 | 32.097 | 31.671 | -1.892 | -1.177 | -6.3 % | -3.9 % | 28.241 | +7.5 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_H_N | VDDIO (3.3 V) | 5.840 | 5.752 | 6.514 | 6.077 | -0.674 | -0.325 | -11.5 % | -5.7 % | 5.352 | +8.3 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_OVR | VCCD (1.8 V) | 7.485 | 7.401 | 7.510 | 7.494 | -0.025 | -0.093 | -0.3 % | -1.3 % | 6.880 | +8.2 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| IB_MODE_SEL | VCCD (1.8 V) | 5.421 | 5.360 | 5.429 | 5.411 | -0.008 | -0.051 | -0.1 % | -1.0 % | 5.341 | +0.9 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| INP_DIS | VCCD (1.8 V) | 6.846 | 6.754 | 6.881 | 6.865 | -0.035 | -0.111 | -0.5 % | -1.6 % | 6.639 | +2.4 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OE_N | VCCHIB (1.8 V) | 26.144 | 25.721 | 26.223 | 26.011 | -0.079 | -0.291 | -0.3 % | -1.1 % | 24.898 | +4.2 % | drive | gate: 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| SLOW | VCCD (1.8 V) | 17.128 | 17.043 | 17.153 | 17.136 | -0.025 | -0.092 | -0.1 % | -0.5 % | 14.116 | +21.0 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| VTRIP_SEL | VCCD (1.8 V) | 7.254 | 7.162 | 7.288 | 7.272 | -0.034 | -0.110 | -0.5 % | -1.5 % | 6.725 | +7.2 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OUT | VCCHIB (1.8 V) | 40.978 | 40.436 | 41.098 | 40.815 | -0.120 | -0.380 | -0.3 % | -0.9 % | 36.793 | +10.6 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 2 |
| PAD | VDDIO (3.3 V) | 1305.530 | 1312.586 | 1306.172 | 1313.348 | -0.641 | -0.763 | -0.0 % | -0.1 % | 1117.215 | +17.2 % | driver_off | gate: 15x nfet_g5v0d10v5 W=5 L=0.8, 4x pfet_g5v0d10v5 W=5 L=0.8; diffusion: 37 devices; resistors: 61; held nets: 7 |

Largest Miller share at this ramp: AMUXBUS_A, 0.0 % (the larger of its two edges).

### At a 1000.0 ps ramp (0-100 %), for the datasheet only

| pin | related supply | rise fF | fall fF | held rise fF | held fall fF | Miller rise fF | Miller fall fF | Miller share rise | Miller share fall |
|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | VDDA (3.3 V) | 165.236 | 164.571 | 165.236 | 164.571 | 0.000 | 0.000 | 0.0 % | 0.0 % |
| AMUXBUS_B | VDDA (3.3 V) | 157.248 | 156.574 | 157.248 | 156.574 | 0.000 | 0.000 | 0.0 % | 0.0 % |
| ANALOG_EN | VCCD (1.8 V) | 39.743 | 38.136 | 37.861 | 37.706 | 1.882 | 0.431 | 4.7 % | 1.1 % |
| ANALOG_POL | VCCD (1.8 V) | 23.260 | 23.162 | 22.703 | 22.665 | 0.557 | 0.497 | 2.4 % | 2.1 % |
| ANALOG_SEL | VCCD (1.8 V) | 26.082 | 25.693 | 25.359 | 25.321 | 0.723 | 0.371 | 2.8 % | 1.4 % |
| DM[0] | VCCD (1.8 V) | 10.963 | 9.829 | 9.644 | 9.682 | 1.320 | 0.147 | 12.0 % | 1.5 % |
| DM[1] | VCCD (1.8 V) | 7.703 | 6.125 | 5.908 | 5.946 | 1.795 | 0.179 | 23.3 % | 2.9 % |
| DM[2] | VCCD (1.8 V) | 8.242 | 7.103 | 6.917 | 6.956 | 1.325 | 0.147 | 16.1 % | 2.1 % |
| ENABLE_H | VDDIO (3.3 V) | 21.593 | 19.785 | 19.506 | 18.545 | 2.088 | 1.240 | 9.7 % | 6.3 % |
| ENABLE_INP_H | VDDIO (3.3 V) | 12.425 | 12.349 | 13.073 | 12.647 | -0.648 | -0.298 | -5.2 % | -2.4 % |
| ENABLE_VDDA_H | VDDA (3.3 V) | 41.613 | 41.397 | 39.555 | 39.224 | 2.058 | 2.173 | 4.9 % | 5.2 % |
| ENABLE_VDDIO | VCCHIB (1.8 V) | 63.049 | 62.670 | 62.913 | 62.772 | 0.136 | -0.102 | 0.2 % | -0.2 % |
| ENABLE_VSWITCH_H | VSWITCH (3.3 V) | 35.779 | 35.313 | 32.140 | 31.823 | 3.639 | 3.490 | 10.2 % | 9.9 % |
| HLD_H_N | VDDIO (3.3 V) | 7.267 | 7.481 | 6.442 | 6.125 | 0.824 | 1.356 | 11.3 % | 18.1 % |
| HLD_OVR | VCCD (1.8 V) | 8.705 | 7.668 | 7.495 | 7.533 | 1.210 | 0.134 | 13.9 % | 1.8 % |
| IB_MODE_SEL | VCCD (1.8 V) | 6.211 | 5.517 | 5.390 | 5.428 | 0.821 | 0.089 | 13.2 % | 1.6 % |
| INP_DIS | VCCD (1.8 V) | 8.201 | 7.035 | 6.846 | 6.885 | 1.354 | 0.150 | 16.5 % | 2.1 % |
| OE_N | VCCHIB (1.8 V) | 29.186 | 26.680 | 26.284 | 26.219 | 2.902 | 0.461 | 9.9 % | 1.7 % |
| SLOW | VCCD (1.8 V) | 18.443 | 17.409 | 17.238 | 17.276 | 1.205 | 0.133 | 6.5 % | 0.8 % |
| VTRIP_SEL | VCCD (1.8 V) | 8.593 | 7.439 | 7.251 | 7.290 | 1.342 | 0.149 | 15.6 % | 2.0 % |
| OUT | VCCHIB (1.8 V) | 44.957 | 41.904 | 41.052 | 40.943 | 3.905 | 0.961 | 8.7 % | 2.3 % |
| PAD | VDDIO (3.3 V) | 1907.343 | 1912.045 | 1865.742 | 1917.298 | 41.601 | -5.253 | 2.2 % | -0.3 % |

Largest Miller share at this ramp: DM[1], 23.3 % (the larger of its two edges).

### PAD capacitance against the ramp (0-100 %)

Part of PAD's capacitance sits behind its series resistors and has no time to charge at a fast edge; a user who drives PAD with a slow edge sees the larger value.

| ramp | rise fF | fall fF | mean fF |
|---|---|---|---|
| 10.0 ps | 1227.960 | 1236.217 | 1232.088 |
| 16.7 ps | 1305.530 | 1312.586 | 1309.058 |
| 100.0 ps | 1589.818 | 1604.667 | 1597.242 |
| 1000.0 ps | 1907.343 | 1912.045 | 1909.694 |
| 5000.0 ps | 2020.869 | 1985.111 | 2002.990 |

What each pin's edges followed: the pins of one bias state are measured one after another in one deck; each pin's first edge leaves the level it held since the operating point, with the pad settled 500 ns after the previous pin's last edge; its second edge comes 500 ns after the first. The independent check's decks hold longer (the run's report), so a value still moving after 500 ns would show there as a difference.

Each pin's bias state, and why (the pad's configuration; the kit's capacitance entries carry no `when`):

- AMUXBUS_A: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for AMUXBUS_A: analog bus: driven by the ramp instead of its 1 Mohm bleed, the mux disabled
- AMUXBUS_B: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for AMUXBUS_B: analog bus: driven by the ramp instead of its 1 Mohm bleed, the mux disabled
- ANALOG_EN: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ANALOG_EN: analog mux enable; measured from the digital drive mode, where a core toggles it
- ANALOG_POL: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ANALOG_POL: analog mux polarity; measured with the mux disabled
- ANALOG_SEL: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ANALOG_SEL: analog mux select; measured with the mux disabled
- DM[0]: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for DM[0]: drive-mode bit; measured from the arc's drive mode
- DM[1]: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for DM[1]: drive-mode bit; measured from the arc's drive mode
- DM[2]: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for DM[2]: drive-mode bit; measured from the arc's drive mode
- ENABLE_H: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_H: power-on enable; measured from the enabled pad
- ENABLE_INP_H: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_INP_H: input enable while ENABLE_H is low; measured from the enabled pad
- ENABLE_VDDA_H: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_VDDA_H: VDDA-domain enable; measured from the enabled pad
- ENABLE_VDDIO: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_VDDIO: VDDIO-domain enable; measured from the enabled pad
- ENABLE_VSWITCH_H: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for ENABLE_VSWITCH_H: analog switch supply enable; measured with the analog mux disabled
- HLD_H_N: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for HLD_H_N: hold; measured from the released (transparent) state
- HLD_OVR: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for HLD_OVR: hold override; measured with the hold released
- IB_MODE_SEL: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for IB_MODE_SEL: input buffer mode select; measured with the buffer enabled
- INP_DIS: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for INP_DIS: input buffer disable; measured with the buffer enabled, as in bidirectional use
- OE_N: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for OE_N: enables the driver that OUT's arc uses; measured from the driving state
- SLOW: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for SLOW: slew select of the enabled driver; measured from the arc's drive mode
- VTRIP_SEL: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for VTRIP_SEL: input trip select; measured with the buffer enabled
- OUT: state `drive` (OUT=0, 1.000000000e-12 F on PAD; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): the arc's drive mode with OUT low, driving 1 pF on PAD, input buffer enabled: the pad in bidirectional use, as a core sees it. Why this state for OUT: OUT matters when the driver follows it: the drive mode of the OUT-to-PAD arc. In a deck of its own: OUT's ramps switch PAD, and on the extracted netlist SLOW measured after them in one deck came out 5.1 % above SLOW measured alone (rise; 19.39 against 18.44 fF, the independent check's reverse order caught it), so no pin is measured after PAD has switched
- PAD: state `driver_off` (OE_N=1, OUT=0; the other pins per the arc's `when` (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) and the static pins): output driver disabled (OE_N high, OUT low), the rest in the arc's drive mode: PAD as an input, so its capacitance is the receiver's and the idle driver's. Why this state for PAD: PAD's capacitance as a load on whatever drives the pad: driver off

