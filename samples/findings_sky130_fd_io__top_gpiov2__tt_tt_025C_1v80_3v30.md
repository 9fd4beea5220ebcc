# Kit findings: sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30

Where napin's models of this pad disagree with the kit's shipped Liberty, and the evidence. napin's values come from its own ngspice runs; the kit's Liberty is read for its header and as the reference compared against, never copied. Each class of netlist is a run of its own:

- `plain`: made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at commit `18f5d19`
- `extracted`: made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at commit `18f5d19`

## Pin capacitance against the kit

napin's Liberty value is the charge a linear edge delivers between the kit header's slew thresholds, divided by the swing (the specification's invariant), at the edge whose Liberty transition is the slew index's smallest input transition, the field's convention for pin capacitance; each value agrees with an independent ngspice run (decks and measurement of its own, on the class's netlist as written) within 5 % or 0.2 fF, or the run fails. The kit's values could not be reproduced. A pin is marked as a disagreement when its error exceeds the class's kit limit (25 % plain, 10 % extracted, the specification's median limits, applied here to one pin only to sort the list: pin capacitance is not gated against the kit).

### Netlist class `plain`

The kit's plain SPICE netlist: no junction areas, no wiring, no capacitor. Median error of the pins' `capacitance` against the kit: 68.7 % (a figure, not a gate). Columns: napin's rise/fall at the Liberty ramp (16.7 ps 0-100 %), the independent run's at that ramp, the kit's rise/fall (its `capacitance` where it gives no edge value), the error of napin's `capacitance` (mean of the edges) against the kit's, napin's rise/fall at the 1000 ps ramp and the Miller share (switching - held, over switching; rise/fall) at each ramp: the evidence that the value depends on the edge.

| pin | napin fF | independent fF | kit fF | error | disagreement | napin slow ramp fF | Miller share (Liberty ramp) | Miller share (slow ramp) | bias state | first stage |
|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | 27.68/30.12 | 27.68/30.12 | 149.25/147.83 | -80.5 % | yes | 40.91/40.73 | 0.0/0.0 % | 0.0/0.0 % | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| AMUXBUS_B | 27.68/30.12 | 27.68/30.12 | 142.34/140.99 | -79.6 % | yes | 40.91/40.73 | 0.0/0.0 % | 0.0/0.0 % | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| ANALOG_EN | 4.50/4.14 | 4.50/4.14 | 33.15/32.42 | -86.8 % | yes | 5.51/4.67 | 0.3/-0.9 % | 19.7/9.8 % | drive | gate: 2x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ANALOG_POL | 2.09/1.98 | 2.09/1.98 | 17.76/17.59 | -88.5 % | yes | 2.61/2.49 | -0.2/-1.0 % | 20.6/19.2 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ANALOG_SEL | 2.08/1.98 | 2.08/1.98 | 16.84/16.68 | -87.9 % | yes | 2.61/2.56 | -0.4/-1.0 % | 20.7/21.5 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[0] | 3.23/3.11 | 3.23/3.11 | 6.52/6.15 | -49.9 % | yes | 4.00/3.39 | -0.3/-2.5 % | 20.0/5.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[1] | 3.23/3.11 | 3.23/3.11 | 4.83/4.51 | -32.2 % | yes | 4.00/3.39 | -0.3/-2.5 % | 20.0/5.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[2] | 3.23/3.11 | 3.23/3.11 | 6.62/6.25 | -50.8 % | yes | 4.00/3.39 | -0.3/-2.5 % | 20.0/5.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ENABLE_H | 12.64/11.49 | 12.64/11.49 | 19.11/17.27 | -33.7 % | yes | 16.33/14.81 | -11.2/-10.6 % | 15.2/13.3 % | drive | gate: 3x nfet_g5v0d10v5 W=0.7 L=0.6, 6x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 5 |
| ENABLE_INP_H | 8.13/7.49 | 8.12/7.49 | 12.60/12.01 | -36.5 % | yes | 8.78/8.79 | -17.7/-18.3 % | -7.4/-2.3 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VDDA_H | 9.99/9.93 | 9.99/9.93 | 33.09/32.93 | -69.8 % | yes | 12.69/12.60 | -9.2/-5.3 % | 14.5/16.8 % | drive | gate: 1x nfet_g5v0d10v5 W=1 L=0.5, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1.5 L=0.5; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ENABLE_VDDIO | 7.57/7.27 | 7.57/7.27 | 52.52/51.41 | -85.7 % | yes | 8.10/7.64 | -6.3/-4.8 % | 2.4/-1.2 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VSWITCH_H | 8.86/8.84 | 8.86/8.84 | 28.24/28.24 | -68.7 % | yes | 10.96/10.87 | -9.6/-4.8 % | 12.0/14.4 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_H_N | 3.94/3.95 | 3.94/3.95 | 5.65/5.05 | -26.3 % | yes | 5.37/5.74 | -18.8/-7.3 % | 14.1/25.5 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_OVR | 3.23/3.11 | 3.23/3.11 | 7.06/6.70 | -53.9 % | yes | 4.00/3.39 | -0.3/-2.5 % | 20.0/5.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| IB_MODE_SEL | 3.23/3.11 | 3.23/3.11 | 5.50/5.18 | -40.6 % | yes | 4.00/3.39 | -0.3/-2.5 % | 20.0/5.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| INP_DIS | 3.23/3.11 | 3.23/3.11 | 6.82/6.46 | -52.2 % | yes | 4.00/3.39 | -0.3/-2.5 % | 20.0/5.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OE_N | 8.04/7.54 | 8.03/7.54 | 25.21/24.02 | -68.7 % | yes | 9.67/8.24 | -0.2/-2.2 % | 17.9/5.9 % | drive | gate: 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| SLOW | 3.23/3.11 | 3.23/3.11 | 14.24/13.99 | -77.5 % | yes | 4.00/3.39 | -0.3/-2.5 % | 20.0/5.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| VTRIP_SEL | 3.23/3.11 | 3.23/3.11 | 6.91/6.54 | -52.9 % | yes | 4.00/3.39 | -0.3/-2.5 % | 20.0/5.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OUT | 10.12/9.52 | 10.12/9.52 | 37.42/36.17 | -73.3 % | yes | 12.26/10.73 | -0.2/-2.0 % | 18.3/9.1 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 2 |
| PAD | 287.13/292.51 | 287.11/292.46 | 1117.22/1117.22 | -74.1 % | yes | 591.13/588.69 | -0.4/-0.4 % | 8.6/-0.9 % | driver_off | gate: 15x nfet_g5v0d10v5 W=5 L=0.8, 4x pfet_g5v0d10v5 W=5 L=0.8; diffusion: 80 devices; resistors: 44; held nets: 7 |

PAD against the ramp (0-100 %), mean of the edges: 10.0 ps: 263.94 fF; 16.7 ps: 289.82 fF; 100.0 ps: 422.89 fF; 1000.0 ps: 589.91 fF; 5000.0 ps: 639.05 fF. Part of PAD's capacitance sits behind its series resistors and charges only at a slow edge.

Bias states (the kit's capacitance entries carry no `when`; each state is a stated choice of the pad configuration):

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

### Netlist class `extracted`

Extraction: Magic 8.3.629 of the kit's layout of `sky130_fd_io__top_gpiov2`, style `ngspice()` (devices with junction areas, wiring capacitance, drawn resistors; no wire resistance). Median error of the pins' `capacitance` against the kit: 8.2 % (a figure, not a gate). Columns: napin's rise/fall at the Liberty ramp (16.7 ps 0-100 %), the independent run's at that ramp, the kit's rise/fall (its `capacitance` where it gives no edge value), the error of napin's `capacitance` (mean of the edges) against the kit's, napin's rise/fall at the 1000 ps ramp and the Miller share (switching - held, over switching; rise/fall) at each ramp: the evidence that the value depends on the edge.

| pin | napin fF | independent fF | kit fF | error | disagreement | napin slow ramp fF | Miller share (Liberty ramp) | Miller share (slow ramp) | bias state | first stage |
|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | 144.88/144.19 | 144.88/144.19 | 149.25/147.83 | -2.7 % | no | 165.24/164.57 | 0.0/0.0 % | 0.0/0.0 % | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| AMUXBUS_B | 136.01/135.28 | 136.01/135.27 | 142.34/140.99 | -4.2 % | no | 157.25/156.57 | 0.0/0.0 % | 0.0/0.0 % | drive | gate: none; diffusion: 3 devices; resistors: 0; held nets: 0 |
| ANALOG_EN | 37.67/37.36 | 37.67/37.36 | 33.15/32.42 | +14.4 % | yes | 39.74/38.14 | -0.0/-0.2 % | 4.7/1.1 % | drive | gate: 2x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ANALOG_POL | 22.60/22.50 | 22.60/22.50 | 17.76/17.59 | +27.6 % | yes | 23.26/23.16 | -0.1/-0.3 % | 2.4/2.1 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ANALOG_SEL | 25.32/25.24 | 25.33/25.24 | 16.84/16.68 | +50.8 % | yes | 26.08/25.69 | -0.0/-0.1 % | 2.8/1.4 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 1x pfet_01v8_hvt W=1.12 L=0.15; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[0] | 9.64/9.55 | 9.64/9.55 | 6.52/6.15 | +51.5 % | yes | 10.96/9.83 | -0.3/-1.1 % | 12.0/1.5 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[1] | 5.87/5.76 | 5.87/5.76 | 4.83/4.51 | +24.4 % | yes | 7.70/6.12 | -1.4/-3.0 % | 23.3/2.9 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| DM[2] | 6.92/6.83 | 6.92/6.83 | 6.62/6.25 | +6.8 % | no | 8.24/7.10 | -0.5/-1.6 % | 16.1/2.1 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| ENABLE_H | 18.71/17.36 | 18.71/17.36 | 19.11/17.27 | -0.8 % | no | 21.59/19.79 | -5.4/-6.0 % | 9.7/6.3 % | drive | gate: 3x nfet_g5v0d10v5 W=0.7 L=0.6, 6x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 5 |
| ENABLE_INP_H | 11.69/11.23 | 11.69/11.24 | 12.60/12.01 | -6.9 % | no | 12.42/12.35 | -13.0/-11.4 % | -5.2/-2.4 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VDDA_H | 38.67/38.35 | 38.67/38.35 | 33.09/32.93 | +16.7 % | yes | 41.61/41.40 | -1.8/-1.5 % | 4.9/5.2 % | drive | gate: 1x nfet_g5v0d10v5 W=1 L=0.5, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1.5 L=0.5; diffusion: 0 devices; resistors: 0; held nets: 2 |
| ENABLE_VDDIO | 59.29/59.13 | 59.29/59.13 | 52.52/51.41 | +13.9 % | yes | 63.05/62.67 | -0.7/-0.7 % | 0.2/-0.2 % | drive | gate: 2x nfet_g5v0d10v5 W=0.7 L=0.6, 4x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 4 |
| ENABLE_VSWITCH_H | 30.20/30.49 | 30.20/30.50 | 28.24/28.24 | +7.5 % | no | 35.78/35.31 | -6.3/-3.9 % | 10.2/9.9 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 1x nfet_g5v0d10v5 W=3 L=0.5, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_H_N | 5.84/5.75 | 5.84/5.75 | 5.65/5.05 | +8.3 % | no | 7.27/7.48 | -11.5/-5.7 % | 11.3/18.1 % | drive | gate: 1x nfet_g5v0d10v5 W=0.7 L=0.6, 2x pfet_g5v0d10v5 W=1 L=0.6; diffusion: 0 devices; resistors: 0; held nets: 2 |
| HLD_OVR | 7.49/7.40 | 7.48/7.40 | 7.06/6.70 | +8.2 % | no | 8.70/7.67 | -0.3/-1.3 % | 13.9/1.8 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| IB_MODE_SEL | 5.42/5.36 | 5.42/5.36 | 5.50/5.18 | +0.9 % | no | 6.21/5.52 | -0.1/-1.0 % | 13.2/1.6 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| INP_DIS | 6.85/6.75 | 6.85/6.75 | 6.82/6.46 | +2.4 % | no | 8.20/7.04 | -0.5/-1.6 % | 16.5/2.1 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OE_N | 26.14/25.72 | 26.14/25.72 | 25.21/24.02 | +4.2 % | no | 29.19/26.68 | -0.3/-1.1 % | 9.9/1.7 % | drive | gate: 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| SLOW | 17.13/17.04 | 17.13/17.04 | 14.24/13.99 | +21.0 % | yes | 18.44/17.41 | -0.1/-0.5 % | 6.5/0.8 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| VTRIP_SEL | 7.25/7.16 | 7.25/7.16 | 6.91/6.54 | +7.2 % | no | 8.59/7.44 | -0.5/-1.5 % | 15.6/2.0 % | drive | gate: 1x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 1 |
| OUT | 40.98/40.44 | 40.98/40.44 | 37.42/36.17 | +10.6 % | yes | 44.96/41.90 | -0.3/-0.9 % | 8.7/2.3 % | drive | gate: 1x nfet_01v8 W=0.74 L=0.15, 2x nfet_01v8 W=1 L=0.25, 1x pfet_01v8_hvt W=1.12 L=0.15, 1x pfet_01v8_hvt W=3 L=0.25; diffusion: 0 devices; resistors: 0; held nets: 2 |
| PAD | 1305.53/1312.59 | 1305.57/1312.64 | 1117.22/1117.22 | +17.2 % | yes | 1907.34/1912.05 | -0.0/-0.1 % | 2.2/-0.3 % | driver_off | gate: 15x nfet_g5v0d10v5 W=5 L=0.8, 4x pfet_g5v0d10v5 W=5 L=0.8; diffusion: 37 devices; resistors: 61; held nets: 7 |

PAD against the ramp (0-100 %), mean of the edges: 10.0 ps: 1232.09 fF; 16.7 ps: 1309.06 fF; 100.0 ps: 1597.24 fF; 1000.0 ps: 1909.69 fF; 5000.0 ps: 2002.99 fF. Part of PAD's capacitance sits behind its series resistors and charges only at a slow edge.

Bias states (the kit's capacitance entries carry no `when`; each state is a stated choice of the pad configuration):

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

## Timing tables against the kit (the kit gate)

One median per table kind per class of arcs per netlist class, over the kit's own index points, against the specification's limit (25 % plain, 10 % extracted); a kind that misses is left out of the released library with its pair (a delay table with its transition table) and stands on the unmet list. Each point is compared at the kit's input transition and the kit's external load: the kit indexes its OUT-to-PAD tables by its own PAD capacitance plus the external load (below), napin by napin's own. Under each verdict, the signed error at each of the kit's external loads (the median over the kit's input transitions).

### Netlist class `plain` (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at `18f5d19`)

| class of arcs: table | median | limit | verdict | detail |
|---|---|---|---|---|
| PAD<-OUT:timing_sense | 0.0 % | same as the kit | pass | ours positive_unate, kit positive_unate |
| OUT-to-PAD combinational:cell_rise | 31.2 % | median 25% | miss: left out | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error -30.5%; PAD<-OUT:cell_rise median 31.2% over 49 points |
| OUT-to-PAD combinational:cell_fall | 30.9 % | median 25% | miss: left out | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error -28.6%; PAD<-OUT:cell_fall median 30.9% over 49 points |
| OUT-to-PAD combinational:rise_transition | 34.8 % | median 25% | miss: left out | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error -32.8%; PAD<-OUT:rise_transition median 34.8% over 49 points |
| OUT-to-PAD combinational:fall_transition | 21.7 % | median 25% | pass | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error -17.5%; PAD<-OUT:fall_transition median 21.7% over 49 points |

- PAD<-OUT:cell_rise: 0.01 pF: -40.3 %, 0.06 pF: -40.1 %, 0.38 pF: -38.7 %, 2.35 pF: -31.2 %, 14.46 pF: -27.0 %, 89.19 pF: -21.1 %, 550.00 pF: -14.4 %
- PAD<-OUT:cell_fall: 0.01 pF: -41.8 %, 0.06 pF: -41.3 %, 0.38 pF: -38.6 %, 2.35 pF: -30.9 %, 14.46 pF: -25.3 %, 89.19 pF: -20.4 %, 550.00 pF: -1.3 %
- PAD<-OUT:rise_transition: 0.01 pF: -51.2 %, 0.06 pF: -49.5 %, 0.38 pF: -44.6 %, 2.35 pF: -34.8 %, 14.46 pF: -20.6 %, 89.19 pF: -15.9 %, 550.00 pF: -12.7 %
- PAD<-OUT:fall_transition: 0.01 pF: -39.1 %, 0.06 pF: -35.3 %, 0.38 pF: -25.9 %, 2.35 pF: -21.0 %, 14.46 pF: -13.2 %, 89.19 pF: -9.9 %, 550.00 pF: +21.7 %

### Netlist class `extracted` (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at `18f5d19`)

| class of arcs: table | median | limit | verdict | detail |
|---|---|---|---|---|
| PAD<-OUT:timing_sense | 0.0 % | same as the kit | pass | ours positive_unate, kit positive_unate |
| OUT-to-PAD combinational:cell_rise | 3.0 % | median 10% | pass | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error +1.1%; PAD<-OUT:cell_rise median 3.0% over 49 points |
| OUT-to-PAD combinational:cell_fall | 6.9 % | median 10% | pass | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error +6.1%; PAD<-OUT:cell_fall median 6.9% over 49 points |
| OUT-to-PAD combinational:rise_transition | 3.1 % | median 10% | pass | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error +0.3%; PAD<-OUT:rise_transition median 3.1% over 49 points |
| OUT-to-PAD combinational:fall_transition | 14.4 % | median 10% | miss: left out | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error +9.8%; PAD<-OUT:fall_transition median 14.4% over 49 points |

- PAD<-OUT:cell_rise: 0.01 pF: +2.4 %, 0.06 pF: +2.2 %, 0.38 pF: +2.0 %, 2.35 pF: +4.4 %, 14.46 pF: +3.7 %, 89.19 pF: -2.8 %, 550.00 pF: -4.6 %
- PAD<-OUT:cell_fall: 0.01 pF: +7.1 %, 0.06 pF: +7.2 %, 0.38 pF: +7.5 %, 2.35 pF: +7.7 %, 14.46 pF: +5.1 %, 89.19 pF: +4.7 %, 550.00 pF: +2.0 %
- PAD<-OUT:rise_transition: 0.01 pF: +2.2 %, 0.06 pF: +2.2 %, 0.38 pF: +3.1 %, 2.35 pF: +9.0 %, 14.46 pF: -2.1 %, 89.19 pF: -7.7 %, 550.00 pF: -4.6 %
- PAD<-OUT:fall_transition: 0.01 pF: +14.9 %, 0.06 pF: +14.9 %, 0.38 pF: +15.7 %, 2.35 pF: +14.4 %, 14.46 pF: +1.6 %, 89.19 pF: +7.7 %, 550.00 pF: -0.9 %

## Other findings of these runs

- `plain`: the kit's ESD nfet lies outside its model's only bin, so ngspice stops on the kit as shipped (`cargo test --release --test netlist_ngspice` runs it and expects that stop); simulated through a declared substitution: Xipath_q0.XI120.Xggnfet6_q0.XI1: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (sky130_fd_io uses this ESD nfet at W=5.4 L=0.6 (subckts sky130_fd_io__signal_5_sym_hv_local_5term and sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd), but the only bin of its model in combined/sky130.lib.spice (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0) starts at W=17.495 um, and ngspice stops with "could not find a valid modelname". The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.4 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).) (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at `18f5d19`)
- `plain`: the kit's ESD nfet lies outside its model's only bin, so ngspice stops on the kit as shipped (`cargo test --release --test netlist_ngspice` runs it and expects that stop); simulated through a declared substitution: Xipath_q0.XI120.Xggnfet1_q0.XI1: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (sky130_fd_io uses this ESD nfet at W=5.4 L=0.6 (subckts sky130_fd_io__signal_5_sym_hv_local_5term and sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd), but the only bin of its model in combined/sky130.lib.spice (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0) starts at W=17.495 um, and ngspice stops with "could not find a valid modelname". The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.4 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).) (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at `18f5d19`)
- `extracted`: the kit's ESD nfet lies outside its model's only bin, so ngspice stops on the kit as shipped (`cargo test --release --test netlist_ngspice` runs it and expects that stop); simulated through a declared substitution: X469: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.57 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (Magic's extraction of the kit's layout of sky130_fd_io__top_gpiov2 gives the same ESD nfet (two instances, the plain netlist's W=5.4 L=0.6) as W=5.57 L=0.6, also below the first bin of its model (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0 starts at W=17.495 um). The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.57 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).) (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at `18f5d19`)
- `extracted`: the kit's ESD nfet lies outside its model's only bin, so ngspice stops on the kit as shipped (`cargo test --release --test netlist_ngspice` runs it and expects that stop); simulated through a declared substitution: X1474: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.57 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (Magic's extraction of the kit's layout of sky130_fd_io__top_gpiov2 gives the same ESD nfet (two instances, the plain netlist's W=5.4 L=0.6) as W=5.57 L=0.6, also below the first bin of its model (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0 starts at W=17.495 um). The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.57 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).) (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at `18f5d19`)
- `extracted`: Magic reports 27 feedback entries on the flat extraction of `sky130_fd_io__top_gpiov2` (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at `18f5d19`):
  - feedback x2: Label "VDDIO" attached to more than one unconnected node: dw_0_29132#
  - feedback x2: Label "VDDIO" attached to more than one unconnected node: dw_1000_3563#
  - feedback x6: Label "VSSA" attached to more than one unconnected node: m3_516_9548#
  - feedback x2: Label "VSSA" attached to more than one unconnected node: w_143_11604#
  - feedback x2: Label "VSSIO" attached to more than one unconnected node: w_1206_4848#
  - feedback x2: Label "VSSIO" attached to more than one unconnected node: w_1277_29338#
  - feedback x2: device missing 1 terminal; connecting remainder to node PAD
  - feedback x1: device missing 1 terminal; connecting remainder to node VDDIO_Q
  - feedback x8: device missing 1 terminal; connecting remainder to node VSSD
  - log x2: WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues [rlim_cur=20000]
- The kit indexes its PAD<-OUT:* tables by total output capacitance whose first value, 1.12721 pF, is its own PAD capacitance, 1.117215 pF, plus 0.00999 pF of external load; napin's tables add napin's own PAD capacitance instead, so the two are compared at the same external load (read from `/opt/pdk/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at `18f5d19`)
- The kit on this machine has no Liberty for `sky130_fd_io__top_gpio_ovtv2`, and three of its `sky130_fd_io` Liberty files (`top_pwrdetv2` tt, `top_sio_macro` tt 025C and 100C) do not parse: stray ` *` lines after the licence comment (`cargo test --release --test liberty_kit`; OpenSTA and Yosys stop at line 18 of the `top_sio_macro` tt 025C file too, `cargo test --release --test liberty_tools`).
- The Miller part at the Liberty ramp is negative on most pins and positive at the slow ramp (the tables above): at a fast edge the first stage's free output is pushed along with the input through its gate-drain capacitance, so holding it adds charge.
- Pins measured one after another in one deck: each pin's second edge follows its first by the hold of napin's decks; the independent check's decks hold longer and run the pins in the reverse order, so a value still moving after napin's hold shows there as a difference (within the check's 5 % or 0.2 fF on every pin, or the run fails; each class's report gives both values).

