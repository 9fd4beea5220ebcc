# sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30: pin capacitance

Written by napin at commit `c10468a` from the runs under build/ (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30`). Every value is from napin's own ngspice runs: capacitance by charge between the kit header's slew thresholds, divided by the swing between them, on each edge of an ideal ramp on the pin. `held` is the same edge with every output net of the pin's first stage held at its level before the edge by an ideal source, so the stage cannot switch; Miller part = switching - held, Miller share = Miller part / switching. The Liberty files carry the switching values. `kit` is the kit Liberty's `capacitance` and napin's error against it (the kit comparison; a pin over the class's limit is left out of the released library).

## Netlist class `plain`

Ramp 1000 ps (0-100 %); 59 ngspice runs. Limit against the kit: median 25 %.

| pin | related supply | rise fF | fall fF | held rise fF | held fall fF | Miller rise fF | Miller fall fF | Miller share rise | Miller share fall | kit fF | error vs kit | bias state | first stage |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | VDDA (3.3 V) | 40.908 | 40.728 | 40.908 | 40.728 | 0.000 | 0.000 | 0.0 % | 0.0 % | 148.539 | 72.5 % (left out) | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| AMUXBUS_B | VDDA (3.3 V) | 40.908 | 40.728 | 40.908 | 40.728 | 0.000 | 0.000 | 0.0 % | 0.0 % | 141.664 | 71.2 % (left out) | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| ANALOG_EN | VCCD (1.8 V) | 5.508 | 4.668 | 4.423 | 4.209 | 1.085 | 0.459 | 19.7 % | 9.8 % | 32.784 | 84.5 % (left out) | drive | gate: 2x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ANALOG_POL | VCCD (1.8 V) | 2.612 | 2.491 | 2.074 | 2.012 | 0.538 | 0.480 | 20.6 % | 19.2 % | 17.677 | 85.6 % (left out) | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ANALOG_SEL | VCCD (1.8 V) | 2.614 | 2.563 | 2.074 | 2.012 | 0.541 | 0.552 | 20.7 % | 21.5 % | 16.761 | 84.6 % (left out) | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[0] | VCCD (1.8 V) | 3.997 | 3.388 | 3.201 | 3.199 | 0.796 | 0.189 | 19.9 % | 5.6 % | 6.331 | 41.7 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[1] | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % | 4.674 | 21.0 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[2] | VCCD (1.8 V) | 4.001 | 3.387 | 3.201 | 3.199 | 0.800 | 0.188 | 20.0 % | 5.6 % | 6.439 | 42.6 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ENABLE_H | VDDIO (3.3 V) | 16.299 | 14.812 | 13.844 | 12.837 | 2.455 | 1.975 | 15.1 % | 13.3 % | 18.189 | 14.5 % | drive | gate: 3x nfet_g5v0d10v5 W=0.7 L=0.6, 6x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 5 |
| ENABLE_INP_H | VDDIO (3.3 V) | 8.741 | 8.727 | 9.446 | 8.988 | -0.705 | -0.261 | -8.1 % | -3.0 % | 12.304 | 29.0 % (left out) | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VDDA_H | VDDA (3.3 V) | 12.697 | 12.601 | 10.846 | 10.489 | 1.851 | 2.112 | 14.6 % | 16.8 % | 33.010 | 61.7 % (left out) | drive | gate: 1x nfet_g5v0d10v5 W=1 L=0.5, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1.5 L=0.5; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ENABLE_VDDIO | VCCHIB (1.8 V) | 8.022 | 7.636 | 7.893 | 7.731 | 0.129 | -0.095 | 1.6 % | -1.2 % | 51.969 | 84.9 % (left out) | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VSWITCH_H | VSWITCH (3.3 V) | 10.959 | 10.874 | 9.640 | 9.308 | 1.318 | 1.566 | 12.0 % | 14.4 % | 28.241 | 61.3 % (left out) | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_H_N | VDDIO (3.3 V) | 5.366 | 5.743 | 4.612 | 4.279 | 0.755 | 1.464 | 14.1 % | 25.5 % | 5.352 | 3.8 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_OVR | VCCD (1.8 V) | 4.002 | 3.388 | 3.201 | 3.199 | 0.801 | 0.189 | 20.0 % | 5.6 % | 6.880 | 46.3 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| IB_MODE_SEL | VCCD (1.8 V) | 4.001 | 3.388 | 3.201 | 3.199 | 0.800 | 0.189 | 20.0 % | 5.6 % | 5.341 | 30.8 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| INP_DIS | VCCD (1.8 V) | 4.001 | 3.388 | 3.201 | 3.199 | 0.800 | 0.189 | 20.0 % | 5.6 % | 6.639 | 44.4 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OE_N | VCCHIB (1.8 V) | 9.669 | 8.238 | 7.938 | 7.745 | 1.730 | 0.493 | 17.9 % | 6.0 % | 24.898 | 64.0 % (left out) | drive | gate: 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| SLOW | VCCD (1.8 V) | 4.001 | 3.388 | 3.201 | 3.199 | 0.800 | 0.189 | 20.0 % | 5.6 % | 14.116 | 73.8 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| VTRIP_SEL | VCCD (1.8 V) | 4.001 | 3.388 | 3.201 | 3.199 | 0.800 | 0.189 | 20.0 % | 5.6 % | 6.725 | 45.1 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OUT | VCCHIB (1.8 V) | 12.258 | 10.739 | 10.012 | 9.757 | 2.246 | 0.982 | 18.3 % | 9.1 % | 36.793 | 68.7 % (left out) | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 2 |
| PAD | VDDIO (3.3 V) | 591.126 | 588.717 | 540.237 | 595.096 | 50.889 | -6.379 | 8.6 % | -1.1 % | 1117.215 | 47.2 % (left out) | driver_off | gate: 15x nfet_g5v0d10v5 W=5 L=0.8, 4x pfet_g5v0d10v5 W=5 L=0.8; diffusion: 80 devices; resistors: 44; held nets: 7 |

Largest Miller share: HLD_H_N, 25.5 % (the larger of its two edges).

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

Ramp 1000 ps (0-100 %); 59 ngspice runs. Limit against the kit: median 10 %.

| pin | related supply | rise fF | fall fF | held rise fF | held fall fF | Miller rise fF | Miller fall fF | Miller share rise | Miller share fall | kit fF | error vs kit | bias state | first stage |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | VDDA (3.3 V) | 165.235 | 164.571 | 165.235 | 164.571 | 0.000 | 0.000 | 0.0 % | 0.0 % | 148.539 | 11.0 % (left out) | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| AMUXBUS_B | VDDA (3.3 V) | 157.248 | 156.574 | 157.248 | 156.574 | 0.000 | 0.000 | 0.0 % | 0.0 % | 141.664 | 10.8 % (left out) | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| ANALOG_EN | VCCD (1.8 V) | 39.743 | 38.136 | 37.861 | 37.706 | 1.882 | 0.430 | 4.7 % | 1.1 % | 32.784 | 18.8 % (left out) | drive | gate: 2x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ANALOG_POL | VCCD (1.8 V) | 23.262 | 23.162 | 22.702 | 22.665 | 0.560 | 0.497 | 2.4 % | 2.1 % | 17.677 | 31.3 % (left out) | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ANALOG_SEL | VCCD (1.8 V) | 26.082 | 25.693 | 25.358 | 25.321 | 0.724 | 0.372 | 2.8 % | 1.4 % | 16.761 | 54.5 % (left out) | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[0] | VCCD (1.8 V) | 10.963 | 9.829 | 9.644 | 9.683 | 1.320 | 0.146 | 12.0 % | 1.5 % | 6.331 | 64.2 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[1] | VCCD (1.8 V) | 7.703 | 6.124 | 5.905 | 5.946 | 1.798 | 0.179 | 23.3 % | 2.9 % | 4.674 | 47.9 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[2] | VCCD (1.8 V) | 8.254 | 7.103 | 6.917 | 6.956 | 1.337 | 0.147 | 16.2 % | 2.1 % | 6.439 | 19.2 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ENABLE_H | VDDIO (3.3 V) | 21.572 | 19.785 | 19.511 | 18.545 | 2.061 | 1.241 | 9.6 % | 6.3 % | 18.189 | 13.7 % (left out) | drive | gate: 3x nfet_g5v0d10v5 W=0.7 L=0.6, 6x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 5 |
| ENABLE_INP_H | VDDIO (3.3 V) | 12.364 | 12.329 | 13.086 | 12.650 | -0.722 | -0.321 | -5.8 % | -2.6 % | 12.304 | 0.3 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VDDA_H | VDDA (3.3 V) | 41.614 | 41.398 | 39.554 | 39.225 | 2.060 | 2.173 | 4.9 % | 5.2 % | 33.010 | 25.7 % (left out) | drive | gate: 1x nfet_g5v0d10v5 W=1 L=0.5, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1.5 L=0.5; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ENABLE_VDDIO | VCCHIB (1.8 V) | 62.944 | 62.680 | 62.880 | 62.782 | 0.064 | -0.102 | 0.1 % | -0.2 % | 51.969 | 20.9 % (left out) | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VSWITCH_H | VSWITCH (3.3 V) | 35.779 | 35.319 | 32.140 | 31.823 | 3.639 | 3.496 | 10.2 % | 9.9 % | 28.241 | 25.9 % (left out) | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_H_N | VDDIO (3.3 V) | 7.267 | 7.481 | 6.442 | 6.125 | 0.824 | 1.356 | 11.3 % | 18.1 % | 5.352 | 37.8 % (left out) | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_OVR | VCCD (1.8 V) | 8.704 | 7.668 | 7.495 | 7.533 | 1.209 | 0.134 | 13.9 % | 1.8 % | 6.880 | 19.0 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| IB_MODE_SEL | VCCD (1.8 V) | 6.211 | 5.517 | 5.390 | 5.429 | 0.821 | 0.088 | 13.2 % | 1.6 % | 5.341 | 9.8 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| INP_DIS | VCCD (1.8 V) | 8.198 | 7.034 | 6.844 | 6.883 | 1.354 | 0.151 | 16.5 % | 2.1 % | 6.639 | 14.7 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OE_N | VCCHIB (1.8 V) | 29.188 | 26.680 | 26.286 | 26.219 | 2.902 | 0.461 | 9.9 % | 1.7 % | 24.898 | 12.2 % (left out) | drive | gate: 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| SLOW | VCCD (1.8 V) | 18.444 | 17.409 | 17.239 | 17.276 | 1.205 | 0.133 | 6.5 % | 0.8 % | 14.116 | 27.0 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| VTRIP_SEL | VCCD (1.8 V) | 8.593 | 7.439 | 7.251 | 7.290 | 1.342 | 0.149 | 15.6 % | 2.0 % | 6.725 | 19.2 % (left out) | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OUT | VCCHIB (1.8 V) | 44.959 | 41.789 | 41.054 | 39.891 | 3.905 | 1.898 | 8.7 % | 4.5 % | 36.793 | 17.9 % (left out) | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 2 |
| PAD | VDDIO (3.3 V) | 1906.035 | 1912.030 | 1866.394 | 1917.298 | 39.641 | -5.268 | 2.1 % | -0.3 % | 1117.215 | 70.9 % (left out) | driver_off | gate: 15x nfet_g5v0d10v5 W=5 L=0.8, 4x pfet_g5v0d10v5 W=5 L=0.8; diffusion: 37 devices; resistors: 61; held nets: 7 |

Largest Miller share: DM[1], 23.3 % (the larger of its two edges).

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

