# napin report: sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `extracted`

Made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at commit `18f5d19`: 67 ngspice runs (59 reused from the deck-hash cache of the same work folder).

## Settings as run (read from the kit)

- kit Liberty: `/opt/pdk/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` (header read; its tables only compared against)
- model section `tt` of combined/sky130.lib.spice, 25 C
- supplies (voltage_map): VCCD 1.8 V, VCCHIB 1.8 V, VDDA 3.3 V, VDDIO 3.3 V, VDDIO_Q 3.3 V, VSS 0 V, VSSA 0 V, VSSD 0 V, VSSIO 0 V, VSSIO_Q 0 V, VSWITCH 3.3 V
- thresholds: input 50/50 %, output 50/50 %, slew 20-80 % (rise) 20-80 % (fall), slew_derate_from_library 1
- units: time 1e-9 s, capacitance 1e-12 F
- capacitance ramp (0-100 %): 16.7 ps (a stated input: the result depends on it; see the ramp sweep below)
- simulated netlist: `$NAPIN_WORK/netlists/sky130_fd_io__top_gpiov2.extracted.flat.spice`; the independent check includes `$NAPIN_WORK/extract/2fc2b75e6ba62f944410644f102a03ec28f2d0f8892fa72ebce84ec83ebb5705/sky130_fd_io__top_gpiov2__flat.spice` as written
- netlist class `extracted`: a flat Magic extraction of the kit's layout: devices with junction areas and perimeters, wiring capacitance to substrate and between nets, and the drawn resistors (poly, and the metal resistor shapes). Wire resistance is not extracted: this Magic build crashes on `extresist` and `extract do resistance` (on the unmet list)
- operating point: every deck's .spiceinit adds `optran 0 0 0 1n 100n 0`
- devices simulated: 11085 capacitor, 71 sky130_fd_pr__nfet_01v8, 34 sky130_fd_pr__nfet_01v8_lvt, 34 sky130_fd_pr__nfet_05v0_nvt, 424 sky130_fd_pr__nfet_g5v0d10v5, 15 sky130_fd_pr__pfet_01v8, 60 sky130_fd_pr__pfet_01v8_hvt, 325 sky130_fd_pr__pfet_g5v0d10v5, 260 sky130_fd_pr__res_generic_m1, 156 sky130_fd_pr__res_generic_m2, 4 sky130_fd_pr__res_generic_m3, 2 sky130_fd_pr__res_generic_m4, 37 sky130_fd_pr__res_generic_po

## Kit findings

- substitution, printed on every run: X469: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.57 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (Magic's extraction of the kit's layout of sky130_fd_io__top_gpiov2 gives the same ESD nfet (two instances, the plain netlist's W=5.4 L=0.6) as W=5.57 L=0.6, also below the first bin of its model (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0 starts at W=17.495 um). The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.57 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).)
- substitution, printed on every run: X1474: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.57 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (Magic's extraction of the kit's layout of sky130_fd_io__top_gpiov2 gives the same ESD nfet (two instances, the plain netlist's W=5.4 L=0.6) as W=5.57 L=0.6, also below the first bin of its model (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0 starts at W=17.495 um). The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.57 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).)
- Magic extraction of `sky130_fd_io__top_gpiov2` (flattened as `sky130_fd_io__top_gpiov2__flat`, style `ngspice()`, 8.3.629; reused from the extraction cache): 27 feedback entries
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
- fix-up: 7437 capacitors of value zero dropped (11085 kept)
- fix-up: nodes touched by capacitors only: none (Magic's `ext2spice resistor tee on` puts each metal resistor's body capacitance on the node between its two halves; any such node left would fail the run)
- fix-up: MOSFETs in parallel merged, as `m` with the mean junction areas and perimeters: 1799 -> 963 (374 groups; 3 devices left unmerged because a perimeter is below W). The independent check runs Magic's netlist without this merge.
- ports are mapped to deck nodes by name (the layout's port order differs from the schematic's)

## First-stage devices (napin's netlist reader)

- AMUXBUS_A (1 nets reached through resistors):
  - diffusion: 2 x sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 1 x sky130_fd_pr__pfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - output nets of the first stage: none (no gate-connected device; nothing is held)
- AMUXBUS_B (1 nets reached through resistors):
  - diffusion: 2 x sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 1 x sky130_fd_pr__pfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - output nets of the first stage: none (no gate-connected device; nothing is held)
- ANALOG_EN (1 nets reached through resistors):
  - gate: X244 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: X476 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: X724 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - gate: X1652 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - output nets of the first stage (held in the held deck): a_13816_1289#, a_6489_12794#
- ANALOG_POL (1 nets reached through resistors):
  - gate: X76 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - gate: X877 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - output nets of the first stage (held in the held deck): a_9333_13513#
- ANALOG_SEL (1 nets reached through resistors):
  - gate: X555 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - gate: X978 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - output nets of the first stage (held in the held deck): a_6376_13274#
- DM[0] (1 nets reached through resistors):
  - gate: X543 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - gate: X1702 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_9927_2051#
- DM[1] (1 nets reached through resistors):
  - gate: X318 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: X1383 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_12684_2260#
- DM[2] (1 nets reached through resistors):
  - gate: X292 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: X961 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_5773_2051#
- ENABLE_H (1 nets reached through resistors):
  - gate: X83 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: X209 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: X210 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: X297 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: X316 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: X987 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): a_2095_140#, a_6039_140#, a_6459_832#, a_8242_166#, a_8415_166#
- ENABLE_INP_H (1 nets reached through resistors):
  - gate: X243 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: X649 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: X920 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: X1328 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): a_7590_832#, a_7763_832#, a_8242_166#, a_8415_166#
- ENABLE_VDDA_H (1 nets reached through resistors):
  - gate: X276 sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 m=2
  - gate: X1277 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 m=1
  - gate: X1675 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
  - output nets of the first stage (held in the held deck): a_195_17182#, a_382_14828#
- ENABLE_VDDIO (1 nets reached through resistors):
  - gate: X241 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: X359 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: X680 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: X1151 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): a_11735_39196#, a_13490_37726#, a_13542_39095#, a_13842_37726#
- ENABLE_VSWITCH_H (1 nets reached through resistors):
  - gate: X259 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 m=1
  - gate: X707 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: X1094 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - output nets of the first stage (held in the held deck): a_3218_11709#, a_342_11805#
- HLD_H_N (1 nets reached through resistors):
  - gate: X1093 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: X1770 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): a_6039_140#, a_6459_832#
- HLD_OVR (1 nets reached through resistors):
  - gate: X121 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - gate: X1286 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_4376_2260#
- IB_MODE_SEL (1 nets reached through resistors):
  - gate: X1111 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: X1338 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_284_3822#
- INP_DIS (1 nets reached through resistors):
  - gate: X46 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - gate: X1219 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_8530_2260#
- OE_N (1 nets reached through resistors):
  - gate: X129 sky130_fd_pr__pfet_01v8_hvt W=3 L=0.25 m=1
  - gate: X261 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=2
  - output nets of the first stage (held in the held deck): a_3430_10033#
- SLOW (1 nets reached through resistors):
  - gate: X1186 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: X1764 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_14806_8800#
- VTRIP_SEL (1 nets reached through resistors):
  - gate: X28 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: X710 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_1619_2051#
- OUT (1 nets reached through resistors):
  - gate: X173 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: X193 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=2
  - gate: X717 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - gate: X1237 sky130_fd_pr__pfet_01v8_hvt W=3 L=0.25 m=1
  - output nets of the first stage (held in the held deck): a_4442_9047#, a_9333_12794#
- PAD (49 nets reached through resistors):
  - gate: X212 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.8 m=6
  - gate: X219 sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.8 m=2
  - gate: X307 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.8 m=2
  - gate: X648 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.8 m=2
  - gate: X662 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.8 m=5
  - gate: X856 sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.8 m=1
  - gate: X1238 sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.8 m=1
  - diffusion: 1 x sky130_fd_pr__nfet_g5v0d10v5 W=3 L=1 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 2 x sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 12 x sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.6 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 2 x sky130_fd_pr__nfet_g5v0d10v5 W=5.57 L=0.6 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 4 x sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 2 x sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 1 x sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 7 x sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.6 in sky130_fd_io__top_gpiov2__flat
  - diffusion: 6 x sky130_fd_pr__pfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__top_gpiov2__flat
  - resistor: 24 x sky130_fd_pr__res_generic_m1 W=0.66 L=0.005 in sky130_fd_io__top_gpiov2__flat
  - resistor: 4 x sky130_fd_pr__res_generic_m1 W=1.32 L=0.005 in sky130_fd_io__top_gpiov2__flat
  - resistor: 2 x sky130_fd_pr__res_generic_m3 W=1.07 L=0.0175 in sky130_fd_io__top_gpiov2__flat
  - resistor: 2 x sky130_fd_pr__res_generic_m3 W=12.37 L=0.0175 in sky130_fd_io__top_gpiov2__flat
  - resistor: 2 x sky130_fd_pr__res_generic_m4 W=12.37 L=0.0175 in sky130_fd_io__top_gpiov2__flat
  - resistor: 4 x sky130_fd_pr__res_generic_po W=0.8 L=1.5 in sky130_fd_io__top_gpiov2__flat
  - resistor: 1 x sky130_fd_pr__res_generic_po W=0.8 L=12 in sky130_fd_io__top_gpiov2__flat
  - resistor: 1 x sky130_fd_pr__res_generic_po W=0.8 L=50 in sky130_fd_io__top_gpiov2__flat
  - resistor: 2 x sky130_fd_pr__res_generic_po W=0.8 L=6 in sky130_fd_io__top_gpiov2__flat
  - resistor: 2 x sky130_fd_pr__res_generic_po W=2 L=10.07 in sky130_fd_io__top_gpiov2__flat
  - resistor: 1 x sky130_fd_pr__res_generic_po W=2 L=2 in sky130_fd_io__top_gpiov2__flat
  - resistor: 1 x sky130_fd_pr__res_generic_po W=2 L=3 in sky130_fd_io__top_gpiov2__flat
  - resistor: 14 x sky130_fd_pr__res_generic_po W=2 L=3.15 in sky130_fd_io__top_gpiov2__flat
  - resistor: 1 x sky130_fd_pr__res_generic_po W=2 L=5 in sky130_fd_io__top_gpiov2__flat
  - output nets of the first stage (held in the held deck): a_11880_36918#, a_11901_38831#, a_12040_36950#, a_3115_36150#, a_3298_38817#, a_3328_36150#, a_3996_38817#

## Pin capacitance (napin, extracted netlist) and reference (extracted netlist as written)

Switching: the Liberty values. Held: every output net of the pin's first stage held at its level before the edge (napin: an ideal source through a 1 ohm switch; reference: a 100 pF capacitor whose far plate a source moves between the levels). Miller = switching - held. The reference (its own decks, `templates/reference/`) holds the pad 1 ms in its state before every edge; its values at the ramps napin did not run are in references.json.

| pin | state | rise | fall | reference rise | reference fall | held rise | held fall | reference held rise | reference held fall | Miller share rise | Miller share fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | drive | 144.88 fF | 144.19 fF | 144.88 fF | 144.19 fF | 144.88 fF | 144.19 fF | 144.88 fF | 144.19 fF | 0.0 % | 0.0 % |
| AMUXBUS_B | drive | 136.01 fF | 135.28 fF | 136.01 fF | 135.27 fF | 136.01 fF | 135.28 fF | 136.01 fF | 135.27 fF | 0.0 % | 0.0 % |
| ANALOG_EN | drive | 37.67 fF | 37.36 fF | 37.67 fF | 37.36 fF | 37.68 fF | 37.43 fF | 37.67 fF | 37.42 fF | -0.0 % | -0.2 % |
| ANALOG_POL | drive | 22.60 fF | 22.50 fF | 22.60 fF | 22.50 fF | 22.63 fF | 22.56 fF | 22.63 fF | 22.56 fF | -0.1 % | -0.3 % |
| ANALOG_SEL | drive | 25.32 fF | 25.24 fF | 25.33 fF | 25.24 fF | 25.33 fF | 25.27 fF | 25.33 fF | 25.27 fF | -0.0 % | -0.1 % |
| DM[0] | drive | 9.64 fF | 9.55 fF | 9.64 fF | 9.55 fF | 9.67 fF | 9.66 fF | 9.67 fF | 9.66 fF | -0.3 % | -1.1 % |
| DM[1] | drive | 5.87 fF | 5.76 fF | 5.87 fF | 5.76 fF | 5.95 fF | 5.93 fF | 5.95 fF | 5.93 fF | -1.4 % | -3.0 % |
| DM[2] | drive | 6.92 fF | 6.83 fF | 6.92 fF | 6.83 fF | 6.95 fF | 6.94 fF | 6.95 fF | 6.94 fF | -0.5 % | -1.6 % |
| ENABLE_H | drive | 18.71 fF | 17.36 fF | 18.71 fF | 17.36 fF | 19.72 fF | 18.40 fF | 19.71 fF | 18.40 fF | -5.4 % | -6.0 % |
| ENABLE_INP_H | drive | 11.69 fF | 11.23 fF | 11.69 fF | 11.24 fF | 13.21 fF | 12.51 fF | 13.21 fF | 12.51 fF | -13.0 % | -11.4 % |
| ENABLE_VDDA_H | drive | 38.67 fF | 38.35 fF | 38.67 fF | 38.35 fF | 39.36 fF | 38.92 fF | 39.36 fF | 38.92 fF | -1.8 % | -1.5 % |
| ENABLE_VDDIO | drive | 59.29 fF | 59.13 fF | 59.29 fF | 59.13 fF | 59.70 fF | 59.52 fF | 59.71 fF | 59.52 fF | -0.7 % | -0.7 % |
| ENABLE_VSWITCH_H | drive | 30.20 fF | 30.49 fF | 30.20 fF | 30.50 fF | 32.10 fF | 31.67 fF | 32.10 fF | 31.67 fF | -6.3 % | -3.9 % |
| HLD_H_N | drive | 5.84 fF | 5.75 fF | 5.84 fF | 5.75 fF | 6.51 fF | 6.08 fF | 6.51 fF | 6.08 fF | -11.5 % | -5.7 % |
| HLD_OVR | drive | 7.49 fF | 7.40 fF | 7.48 fF | 7.40 fF | 7.51 fF | 7.49 fF | 7.51 fF | 7.49 fF | -0.3 % | -1.3 % |
| IB_MODE_SEL | drive | 5.42 fF | 5.36 fF | 5.42 fF | 5.36 fF | 5.43 fF | 5.41 fF | 5.43 fF | 5.41 fF | -0.1 % | -1.0 % |
| INP_DIS | drive | 6.85 fF | 6.75 fF | 6.85 fF | 6.75 fF | 6.88 fF | 6.87 fF | 6.88 fF | 6.87 fF | -0.5 % | -1.6 % |
| OE_N | drive | 26.14 fF | 25.72 fF | 26.14 fF | 25.72 fF | 26.22 fF | 26.01 fF | 26.22 fF | 26.01 fF | -0.3 % | -1.1 % |
| SLOW | drive | 17.13 fF | 17.04 fF | 17.13 fF | 17.04 fF | 17.15 fF | 17.14 fF | 17.15 fF | 17.14 fF | -0.1 % | -0.5 % |
| VTRIP_SEL | drive | 7.25 fF | 7.16 fF | 7.25 fF | 7.16 fF | 7.29 fF | 7.27 fF | 7.29 fF | 7.27 fF | -0.5 % | -1.5 % |
| OUT | drive | 40.98 fF | 40.44 fF | 40.98 fF | 40.44 fF | 41.10 fF | 40.82 fF | 41.10 fF | 40.82 fF | -0.3 % | -0.9 % |
| PAD | driver_off | 1305.53 fF | 1312.59 fF | 1305.57 fF | 1312.64 fF | 1306.17 fF | 1313.35 fF | 1306.21 fF | 1313.41 fF | -0.0 % | -0.1 % |

Each pin's bias state:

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

index_2 of the tables is the external load plus napin's PAD capacitance, 1309.06 fF.

### PAD capacitance against the ramp (0-100 %) of the charging source

| ramp | rise | fall | mean |
|---|---|---|---|
| 10.0 ps | 1227.96 fF | 1236.22 fF | 1232.09 fF |
| 16.7 ps | 1305.53 fF | 1312.59 fF | 1309.06 fF |
| 100.0 ps | 1589.82 fF | 1604.67 fF | 1597.24 fF |
| 5000.0 ps | 2020.87 fF | 1985.11 fF | 2002.99 fF |

Only the value at the main ramp is written to Liberty and checked against an independent run; the others are evidence for the kit finding that the charge-based value depends on the ramp (part of PAD's capacitance sits behind its series resistors) and have no independent check (on the unmet list).

## Reference points (class netlist as written, .meas) against the written tables

| point | input transition | load | cell_rise ref | cell_fall ref | rise_transition ref | fall_transition ref | sense |
|---|---|---|---|---|---|---|---|
| unseen | 400.0 ps | 0.05 pF | 3323.4 ps | 3776.2 ps | 1237.5 ps | 973.1 ps | positive_unate |
| unseen | 1300.0 ps | 0.70 pF | 3732.6 ps | 4349.0 ps | 1324.5 ps | 1039.7 ps | positive_unate |
| unseen | 300.0 ps | 7.00 pF | 4592.7 ps | 4861.4 ps | 1525.3 ps | 1642.7 ps | positive_unate |
| unseen | 800.0 ps | 150.00 pF | 14412.2 ps | 12751.5 ps | 15015.3 ps | 7163.6 ps | positive_unate |
| unseen | 100.0 ps | 470.00 pF | 34025.2 ps | 20597.7 ps | 42376.3 ps | 15454.8 ps | positive_unate |
| unseen | 1300.0 ps | 300.00 pF | 23971.5 ps | 17052.0 ps | 28302.3 ps | 10911.1 ps | positive_unate |
| used to choose the grid | 100.0 ps | 0.30 pF | 3342.1 ps | 3696.8 ps | 1274.4 ps | 1000.5 ps | positive_unate |
| used to choose the grid | 250.0 ps | 2.00 pF | 3934.2 ps | 4147.4 ps | 1424.3 ps | 1142.7 ps | positive_unate |
| used to choose the grid | 1000.0 ps | 13.00 pF | 5210.2 ps | 5851.5 ps | 1872.9 ps | 2386.9 ps | positive_unate |
| used to choose the grid | 700.0 ps | 40.00 pF | 7048.6 ps | 8135.9 ps | 4354.5 ps | 4279.1 ps | positive_unate |
| used to choose the grid | 1200.0 ps | 370.00 pF | 28268.5 ps | 18837.2 ps | 34207.0 ps | 12744.5 ps | positive_unate |

Points marked as used were seen when the load grid was chosen; the unseen ones were fixed by a written rule (the pad's configuration) before any result at them. Each arc verdict below gives its worst error over all points and over the unseen points alone.

## Verdicts

| check | entry | figure | limit | pass | detail |
|---|---|---|---|---|---|
| independent | VTRIP_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.207972e-15 F, reference 7.208240e-15 F, error -2.677780e-19 F |
| independent | VTRIP_SEL:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.253870e-15 F, reference 7.253520e-15 F, error 3.503700e-19 F |
| independent | VTRIP_SEL:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 7.162074e-15 F, reference 7.162960e-15 F, error -8.859260e-19 F |
| independent | SLOW:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.708588e-14 F, reference 1.708590e-14 F, error -2.037000e-20 F |
| independent | SLOW:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.712833e-14 F, reference 1.712820e-14 F, error 1.333300e-19 F |
| independent | SLOW:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.704343e-14 F, reference 1.704360e-14 F, error -1.740700e-19 F |
| independent | OE_N:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.593241e-14 F, reference 2.593220e-14 F, error 2.074100e-19 F |
| independent | OE_N:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.614407e-14 F, reference 2.614340e-14 F, error 6.740700e-19 F |
| independent | OE_N:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.572074e-14 F, reference 2.572100e-14 F, error -2.592600e-19 F |
| independent | INP_DIS:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.800083e-15 F, reference 6.799830e-15 F, error 2.533330e-19 F |
| independent | INP_DIS:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 6.845704e-15 F, reference 6.845340e-15 F, error 3.637040e-19 F |
| independent | INP_DIS:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.754463e-15 F, reference 6.754320e-15 F, error 1.429630e-19 F |
| independent | IB_MODE_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.390472e-15 F, reference 5.390490e-15 F, error -1.777800e-20 F |
| independent | IB_MODE_SEL:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.421028e-15 F, reference 5.420900e-15 F, error 1.277780e-19 F |
| independent | IB_MODE_SEL:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.359917e-15 F, reference 5.360080e-15 F, error -1.633330e-19 F |
| independent | HLD_OVR:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.442889e-15 F, reference 7.442975e-15 F, error -8.611100e-20 F |
| independent | HLD_OVR:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.485130e-15 F, reference 7.484840e-15 F, error 2.896300e-19 F |
| independent | HLD_OVR:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 7.400648e-15 F, reference 7.401110e-15 F, error -4.618520e-19 F |
| independent | HLD_H_N:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.796288e-15 F, reference 5.796230e-15 F, error 5.787900e-20 F |
| independent | HLD_H_N:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.840404e-15 F, reference 5.840570e-15 F, error -1.659600e-19 F |
| independent | HLD_H_N:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.752172e-15 F, reference 5.751890e-15 F, error 2.817170e-19 F |
| independent | ENABLE_VSWITCH_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.034932e-14 F, reference 3.035070e-14 F, error -1.381820e-18 F |
| independent | ENABLE_VSWITCH_H:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.020485e-14 F, reference 3.020390e-14 F, error 9.484800e-19 F |
| independent | ENABLE_VSWITCH_H:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.049379e-14 F, reference 3.049750e-14 F, error -3.712120e-18 F |
| independent | ENABLE_VDDIO:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.920713e-14 F, reference 5.920775e-14 F, error -6.203700e-19 F |
| independent | ENABLE_VDDIO:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.928657e-14 F, reference 5.928650e-14 F, error 7.407000e-20 F |
| independent | ENABLE_VDDIO:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.912769e-14 F, reference 5.912900e-14 F, error -1.314810e-18 F |
| independent | ENABLE_VDDA_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.851212e-14 F, reference 3.851240e-14 F, error -2.787900e-19 F |
| independent | ENABLE_VDDA_H:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.867106e-14 F, reference 3.867210e-14 F, error -1.039390e-18 F |
| independent | ENABLE_VDDA_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.835318e-14 F, reference 3.835270e-14 F, error 4.818200e-19 F |
| independent | ENABLE_INP_H:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.146096e-14 F, reference 1.146250e-14 F, error -1.540400e-18 F |
| independent | ENABLE_INP_H:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.169051e-14 F, reference 1.168960e-14 F, error 9.050500e-19 F |
| independent | ENABLE_INP_H:fall_capacitance | 0.04% | 5% or 2e-16 F | yes | ours 1.123141e-14 F, reference 1.123540e-14 F, error -3.985860e-18 F |
| independent | ENABLE_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.803581e-14 F, reference 1.803580e-14 F, error 8.080000e-21 F |
| independent | ENABLE_H:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.870909e-14 F, reference 1.870940e-14 F, error -3.090900e-19 F |
| independent | ENABLE_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.736253e-14 F, reference 1.736220e-14 F, error 3.252500e-19 F |
| independent | DM[2]:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.874074e-15 F, reference 6.874030e-15 F, error 4.407400e-20 F |
| independent | DM[2]:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.918917e-15 F, reference 6.918740e-15 F, error 1.766670e-19 F |
| independent | DM[2]:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.829231e-15 F, reference 6.829320e-15 F, error -8.851900e-20 F |
| independent | DM[1]:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 5.813944e-15 F, reference 5.813600e-15 F, error 3.444440e-19 F |
| independent | DM[1]:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 5.867065e-15 F, reference 5.866290e-15 F, error 7.748150e-19 F |
| independent | DM[1]:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.760824e-15 F, reference 5.760910e-15 F, error -8.592600e-20 F |
| independent | DM[0]:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 9.593519e-15 F, reference 9.593355e-15 F, error 1.635190e-19 F |
| independent | DM[0]:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 9.638519e-15 F, reference 9.638280e-15 F, error 2.385190e-19 F |
| independent | DM[0]:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 9.548519e-15 F, reference 9.548430e-15 F, error 8.851900e-20 F |
| independent | ANALOG_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.528162e-14 F, reference 2.528175e-14 F, error -1.296300e-19 F |
| independent | ANALOG_SEL:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.532435e-14 F, reference 2.532510e-14 F, error -7.481500e-19 F |
| independent | ANALOG_SEL:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.523889e-14 F, reference 2.523840e-14 F, error 4.888900e-19 F |
| independent | ANALOG_POL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.254852e-14 F, reference 2.254860e-14 F, error -8.148000e-20 F |
| independent | ANALOG_POL:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.259852e-14 F, reference 2.259840e-14 F, error 1.185200e-19 F |
| independent | ANALOG_POL:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.249852e-14 F, reference 2.249880e-14 F, error -2.814800e-19 F |
| independent | ANALOG_EN:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.751449e-14 F, reference 3.751370e-14 F, error 7.907400e-19 F |
| independent | ANALOG_EN:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.766694e-14 F, reference 3.766610e-14 F, error 8.444400e-19 F |
| independent | ANALOG_EN:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.736204e-14 F, reference 3.736130e-14 F, error 7.370400e-19 F |
| independent | AMUXBUS_B:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.356447e-13 F, reference 1.356420e-13 F, error 2.697000e-18 F |
| independent | AMUXBUS_B:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.360121e-13 F, reference 1.360120e-13 F, error 1.212000e-19 F |
| independent | AMUXBUS_B:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.352773e-13 F, reference 1.352720e-13 F, error 5.272700e-18 F |
| independent | AMUXBUS_A:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.445336e-13 F, reference 1.445335e-13 F, error 8.590000e-20 F |
| independent | AMUXBUS_A:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.448788e-13 F, reference 1.448800e-13 F, error -1.212100e-18 F |
| independent | AMUXBUS_A:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.441884e-13 F, reference 1.441870e-13 F, error 1.383800e-18 F |
| independent | PAD:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.309058e-12 F, reference 1.309105e-12 F, error -4.691900e-17 F |
| independent | PAD:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.305530e-12 F, reference 1.305570e-12 F, error -3.969700e-17 F |
| independent | PAD:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.312586e-12 F, reference 1.312640e-12 F, error -5.414100e-17 F |
| independent | OUT:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.070681e-14 F, reference 4.070610e-14 F, error 7.055600e-19 F |
| independent | OUT:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.097806e-14 F, reference 4.097680e-14 F, error 1.255560e-18 F |
| independent | OUT:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.043556e-14 F, reference 4.043540e-14 F, error 1.555600e-19 F |
| independent | PAD<-OUT:cell_rise | 1.76% | 5% or 2e-12 s | yes | worst of 11 points at (1.3000e-9 s, 3.0000e-10 F): ours 2.355035e-8 s, reference 2.397146e-8 s, error -4.211140e-10 s (0.35 of the allowed); over the 6 unseen points alone: 1.76% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 2.355035e-8 s, reference 2.397146e-8 s, error -4.211140e-10 s (0.35 of the allowed)) |
| independent | PAD<-OUT:cell_fall | 1.33% | 5% or 2e-12 s | yes | worst of 11 points at (8.0000e-10 s, 1.5000e-10 F): ours 1.258235e-8 s, reference 1.275151e-8 s, error -1.691550e-10 s (0.27 of the allowed); over the 6 unseen points alone: 1.33% (worst of 6 points at (8.0000e-10 s, 1.5000e-10 F): ours 1.258235e-8 s, reference 1.275151e-8 s, error -1.691550e-10 s (0.27 of the allowed)) |
| independent | PAD<-OUT:rise_transition | 2.43% | 5% or 2e-12 s | yes | worst of 11 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.562279e-9 s, reference 1.525280e-9 s, error 3.699914e-11 s (0.49 of the allowed); over the 6 unseen points alone: 2.43% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.562279e-9 s, reference 1.525280e-9 s, error 3.699914e-11 s (0.49 of the allowed)) |
| independent | PAD<-OUT:fall_transition | 1.11% | 5% or 2e-12 s | yes | worst of 11 points at (7.0000e-10 s, 4.0000e-11 F) [used to choose the grid]: ours 4.231710e-9 s, reference 4.279099e-9 s, error -4.738900e-11 s (0.22 of the allowed); over the 6 unseen points alone: 0.82% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 1.100014e-8 s, reference 1.091110e-8 s, error 8.904000e-11 s (0.16 of the allowed)) |
| independent | PAD<-OUT:timing_sense | 0.00% | 0 reference points with another sense | yes | written positive_unate matches every reference waveform |
| independent | AMUXBUS_A:capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.649035e-13 F, reference 1.649010e-13 F, error 2.535354e-18 F |
| independent | AMUXBUS_A:rise_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.652359e-13 F, reference 1.652330e-13 F, error 2.858586e-18 F |
| independent | AMUXBUS_A:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.645712e-13 F, reference 1.645690e-13 F, error 2.212121e-18 F |
| independent | AMUXBUS_B:capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.569111e-13 F, reference 1.569075e-13 F, error 3.611111e-18 F |
| independent | AMUXBUS_B:rise_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.572485e-13 F, reference 1.572440e-13 F, error 4.484848e-18 F |
| independent | AMUXBUS_B:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.565737e-13 F, reference 1.565710e-13 F, error 2.737374e-18 F |
| independent | ANALOG_EN:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 3.893940e-14 F, reference 3.893630e-14 F, error 3.098148e-18 F |
| independent | ANALOG_EN:rise_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 3.974269e-14 F, reference 3.973760e-14 F, error 5.085185e-18 F |
| independent | ANALOG_EN:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 3.813611e-14 F, reference 3.813500e-14 F, error 1.111111e-18 F |
| independent | ANALOG_POL:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 2.321102e-14 F, reference 2.321260e-14 F, error -1.581481e-18 F |
| independent | ANALOG_POL:rise_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 2.326019e-14 F, reference 2.325740e-14 F, error 2.785185e-18 F |
| independent | ANALOG_POL:fall_capacitance@1000ps | 0.03% | 5% or 2e-16 F | yes | ours 2.316185e-14 F, reference 2.316780e-14 F, error -5.948148e-18 F |
| independent | ANALOG_SEL:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 2.588741e-14 F, reference 2.588880e-14 F, error -1.392593e-18 F |
| independent | ANALOG_SEL:rise_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 2.608222e-14 F, reference 2.608430e-14 F, error -2.077778e-18 F |
| independent | ANALOG_SEL:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 2.569259e-14 F, reference 2.569330e-14 F, error -7.074074e-19 F |
| independent | DM[0]:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 1.039630e-14 F, reference 1.039510e-14 F, error 1.196296e-18 F |
| independent | DM[0]:rise_capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 1.096343e-14 F, reference 1.096100e-14 F, error 2.425926e-18 F |
| independent | DM[0]:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 9.829167e-15 F, reference 9.829200e-15 F, error -3.333333e-20 F |
| independent | DM[1]:capacitance@1000ps | 0.18% | 5% or 2e-16 F | yes | ours 6.913736e-15 F, reference 6.926160e-15 F, error -1.242389e-17 F |
| independent | DM[1]:rise_capacitance@1000ps | 0.33% | 5% or 2e-16 F | yes | ours 7.702926e-15 F, reference 7.728670e-15 F, error -2.574407e-17 F |
| independent | DM[1]:fall_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 6.124546e-15 F, reference 6.123650e-15 F, error 8.962963e-19 F |
| independent | DM[2]:capacitance@1000ps | 0.08% | 5% or 2e-16 F | yes | ours 7.672463e-15 F, reference 7.678370e-15 F, error -5.907037e-18 F |
| independent | DM[2]:rise_capacitance@1000ps | 0.14% | 5% or 2e-16 F | yes | ours 8.241787e-15 F, reference 8.253510e-15 F, error -1.172296e-17 F |
| independent | DM[2]:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 7.103139e-15 F, reference 7.103230e-15 F, error -9.111111e-20 F |
| independent | ENABLE_H:capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 2.068932e-14 F, reference 2.069405e-14 F, error -4.731818e-18 F |
| independent | ENABLE_H:rise_capacitance@1000ps | 0.03% | 5% or 2e-16 F | yes | ours 2.159318e-14 F, reference 2.160010e-14 F, error -6.918182e-18 F |
| independent | ENABLE_H:fall_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 1.978545e-14 F, reference 1.978800e-14 F, error -2.545455e-18 F |
| independent | ENABLE_INP_H:capacitance@1000ps | 0.08% | 5% or 2e-16 F | yes | ours 1.238684e-14 F, reference 1.239665e-14 F, error -9.806566e-18 F |
| independent | ENABLE_INP_H:rise_capacitance@1000ps | 0.06% | 5% or 2e-16 F | yes | ours 1.242475e-14 F, reference 1.243280e-14 F, error -8.052525e-18 F |
| independent | ENABLE_INP_H:fall_capacitance@1000ps | 0.09% | 5% or 2e-16 F | yes | ours 1.234894e-14 F, reference 1.236050e-14 F, error -1.156061e-17 F |
| independent | ENABLE_VDDA_H:capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.150503e-14 F, reference 4.150455e-14 F, error 4.752525e-19 F |
| independent | ENABLE_VDDA_H:rise_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.161293e-14 F, reference 4.161260e-14 F, error 3.292929e-19 F |
| independent | ENABLE_VDDA_H:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.139712e-14 F, reference 4.139650e-14 F, error 6.212121e-19 F |
| independent | ENABLE_VDDIO:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 6.285968e-14 F, reference 6.286410e-14 F, error -4.424074e-18 F |
| independent | ENABLE_VDDIO:rise_capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 6.304898e-14 F, reference 6.305850e-14 F, error -9.518519e-18 F |
| independent | ENABLE_VDDIO:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 6.267037e-14 F, reference 6.266970e-14 F, error 6.703704e-19 F |
| independent | ENABLE_VSWITCH_H:capacitance@1000ps | 0.04% | 5% or 2e-16 F | yes | ours 3.554598e-14 F, reference 3.556145e-14 F, error -1.546515e-17 F |
| independent | ENABLE_VSWITCH_H:rise_capacitance@1000ps | 0.05% | 5% or 2e-16 F | yes | ours 3.577919e-14 F, reference 3.579600e-14 F, error -1.680808e-17 F |
| independent | ENABLE_VSWITCH_H:fall_capacitance@1000ps | 0.04% | 5% or 2e-16 F | yes | ours 3.531278e-14 F, reference 3.532690e-14 F, error -1.412222e-17 F |
| independent | HLD_H_N:capacitance@1000ps | 0.06% | 5% or 2e-16 F | yes | ours 7.373864e-15 F, reference 7.378325e-15 F, error -4.461364e-18 F |
| independent | HLD_H_N:rise_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 7.266616e-15 F, reference 7.267400e-15 F, error -7.838384e-19 F |
| independent | HLD_H_N:fall_capacitance@1000ps | 0.11% | 5% or 2e-16 F | yes | ours 7.481111e-15 F, reference 7.489250e-15 F, error -8.138889e-18 F |
| independent | HLD_OVR:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 8.186218e-15 F, reference 8.185150e-15 F, error 1.067593e-18 F |
| independent | HLD_OVR:rise_capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 8.704704e-15 F, reference 8.702610e-15 F, error 2.093704e-18 F |
| independent | HLD_OVR:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 7.667731e-15 F, reference 7.667690e-15 F, error 4.148148e-20 F |
| independent | IB_MODE_SEL:capacitance@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 5.864148e-15 F, reference 5.871325e-15 F, error -7.176852e-18 F |
| independent | IB_MODE_SEL:rise_capacitance@1000ps | 0.23% | 5% or 2e-16 F | yes | ours 6.211000e-15 F, reference 6.225300e-15 F, error -1.430000e-17 F |
| independent | IB_MODE_SEL:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 5.517296e-15 F, reference 5.517350e-15 F, error -5.370370e-20 F |
| independent | INP_DIS:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 7.617898e-15 F, reference 7.617265e-15 F, error 6.331481e-19 F |
| independent | INP_DIS:rise_capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 8.200648e-15 F, reference 8.199260e-15 F, error 1.388148e-18 F |
| independent | INP_DIS:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 7.035148e-15 F, reference 7.035270e-15 F, error -1.218519e-19 F |
| independent | OE_N:capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 2.793273e-14 F, reference 2.792750e-14 F, error 5.231481e-18 F |
| independent | OE_N:rise_capacitance@1000ps | 0.04% | 5% or 2e-16 F | yes | ours 2.918574e-14 F, reference 2.917540e-14 F, error 1.034074e-17 F |
| independent | OE_N:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 2.667972e-14 F, reference 2.667960e-14 F, error 1.222222e-19 F |
| independent | SLOW:capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.792593e-14 F, reference 1.792555e-14 F, error 3.759259e-19 F |
| independent | SLOW:rise_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.844287e-14 F, reference 1.844200e-14 F, error 8.703704e-19 F |
| independent | SLOW:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.740898e-14 F, reference 1.740910e-14 F, error -1.185185e-19 F |
| independent | VTRIP_SEL:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 8.015801e-15 F, reference 8.015185e-15 F, error 6.159259e-19 F |
| independent | VTRIP_SEL:rise_capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 8.593046e-15 F, reference 8.591620e-15 F, error 1.426296e-18 F |
| independent | VTRIP_SEL:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 7.438556e-15 F, reference 7.438750e-15 F, error -1.944444e-19 F |
| independent | OUT:capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 4.343069e-14 F, reference 4.342285e-14 F, error 7.844444e-18 F |
| independent | OUT:rise_capacitance@1000ps | 0.04% | 5% or 2e-16 F | yes | ours 4.495731e-14 F, reference 4.494090e-14 F, error 1.641481e-17 F |
| independent | OUT:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.190407e-14 F, reference 4.190480e-14 F, error -7.259259e-19 F |
| independent | PAD:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 1.909694e-12 F, reference 1.909790e-12 F, error -9.555556e-17 F |
| independent | PAD:rise_capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 1.907343e-12 F, reference 1.907630e-12 F, error -2.865657e-16 F |
| independent | PAD:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 1.912045e-12 F, reference 1.911950e-12 F, error 9.545455e-17 F |
| independent | VTRIP_SEL:miller_rise | 0.72% | 5% or 2e-16 F | yes | ours -3.424074e-17 F, reference -3.449000e-17 F, error 2.492593e-19 F; switching/held: ours 7.2539e-15/7.2881e-15 F, reference 7.2535e-15/7.2880e-15 F |
| independent | VTRIP_SEL:miller_fall | 0.62% | 5% or 2e-16 F | yes | ours -1.100648e-16 F, reference -1.093900e-16 F, error -6.748148e-19 F; switching/held: ours 7.1621e-15/7.2721e-15 F, reference 7.1630e-15/7.2723e-15 F |
| independent | SLOW:miller_rise | 0.71% | 5% or 2e-16 F | yes | ours -2.472222e-17 F, reference -2.490000e-17 F, error 1.777778e-19 F; switching/held: ours 1.7128e-14/1.7153e-14 F, reference 1.7128e-14/1.7153e-14 F |
| independent | SLOW:miller_fall | 0.44% | 5% or 2e-16 F | yes | ours -9.240741e-17 F, reference -9.200000e-17 F, error -4.074074e-19 F; switching/held: ours 1.7043e-14/1.7136e-14 F, reference 1.7044e-14/1.7136e-14 F |
| independent | OE_N:miller_rise | 0.36% | 5% or 2e-16 F | yes | ours -7.851852e-17 F, reference -7.880000e-17 F, error 2.814815e-19 F; switching/held: ours 2.6144e-14/2.6223e-14 F, reference 2.6143e-14/2.6222e-14 F |
| independent | OE_N:miller_fall | 0.15% | 5% or 2e-16 F | yes | ours -2.907407e-16 F, reference -2.903000e-16 F, error -4.407407e-19 F; switching/held: ours 2.5721e-14/2.6011e-14 F, reference 2.5721e-14/2.6011e-14 F |
| independent | INP_DIS:miller_rise | 0.74% | 5% or 2e-16 F | yes | ours -3.529630e-17 F, reference -3.556000e-17 F, error 2.637037e-19 F; switching/held: ours 6.8457e-15/6.8810e-15 F, reference 6.8453e-15/6.8809e-15 F |
| independent | INP_DIS:miller_fall | 0.16% | 5% or 2e-16 F | yes | ours -1.108704e-16 F, reference -1.110500e-16 F, error 1.796296e-19 F; switching/held: ours 6.7545e-15/6.8653e-15 F, reference 6.7543e-15/6.8654e-15 F |
| independent | IB_MODE_SEL:miller_rise | 0.44% | 5% or 2e-16 F | yes | ours -7.805556e-18 F, reference -7.840000e-18 F, error 3.444444e-20 F; switching/held: ours 5.4210e-15/5.4288e-15 F, reference 5.4209e-15/5.4287e-15 F |
| independent | IB_MODE_SEL:miller_fall | 0.20% | 5% or 2e-16 F | yes | ours -5.143519e-17 F, reference -5.133000e-17 F, error -1.051852e-19 F; switching/held: ours 5.3599e-15/5.4114e-15 F, reference 5.3601e-15/5.4114e-15 F |
| independent | HLD_OVR:miller_rise | 0.97% | 5% or 2e-16 F | yes | ours -2.519444e-17 F, reference -2.544000e-17 F, error 2.455556e-19 F; switching/held: ours 7.4851e-15/7.5103e-15 F, reference 7.4848e-15/7.5103e-15 F |
| independent | HLD_OVR:miller_fall | 0.28% | 5% or 2e-16 F | yes | ours -9.322222e-17 F, reference -9.348000e-17 F, error 2.577778e-19 F; switching/held: ours 7.4006e-15/7.4939e-15 F, reference 7.4011e-15/7.4946e-15 F |
| independent | HLD_H_N:miller_rise | 0.07% | 5% or 2e-16 F | yes | ours -6.735354e-16 F, reference -6.730900e-16 F, error -4.453535e-19 F; switching/held: ours 5.8404e-15/6.5139e-15 F, reference 5.8406e-15/6.5137e-15 F |
| independent | HLD_H_N:miller_fall | 0.07% | 5% or 2e-16 F | yes | ours -3.250505e-16 F, reference -3.252700e-16 F, error 2.194949e-19 F; switching/held: ours 5.7522e-15/6.0772e-15 F, reference 5.7519e-15/6.0772e-15 F |
| independent | ENABLE_VSWITCH_H:miller_rise | 0.06% | 5% or 2e-16 F | yes | ours -1.892020e-15 F, reference -1.893100e-15 F, error 1.079798e-18 F; switching/held: ours 3.0205e-14/3.2097e-14 F, reference 3.0204e-14/3.2097e-14 F |
| independent | ENABLE_VSWITCH_H:miller_fall | 0.30% | 5% or 2e-16 F | yes | ours -1.177323e-15 F, reference -1.173800e-15 F, error -3.523232e-18 F; switching/held: ours 3.0494e-14/3.1671e-14 F, reference 3.0497e-14/3.1671e-14 F |
| independent | ENABLE_VDDIO:miller_rise | 0.65% | 5% or 2e-16 F | yes | ours -4.163889e-16 F, reference -4.191000e-16 F, error 2.711111e-18 F; switching/held: ours 5.9287e-14/5.9703e-14 F, reference 5.9287e-14/5.9706e-14 F |
| independent | ENABLE_VDDIO:miller_fall | 0.05% | 5% or 2e-16 F | yes | ours -3.950000e-16 F, reference -3.948000e-16 F, error -2.000000e-19 F; switching/held: ours 5.9128e-14/5.9523e-14 F, reference 5.9129e-14/5.9524e-14 F |
| independent | ENABLE_VDDA_H:miller_rise | 0.24% | 5% or 2e-16 F | yes | ours -6.850505e-16 F, reference -6.834000e-16 F, error -1.650505e-18 F; switching/held: ours 3.8671e-14/3.9356e-14 F, reference 3.8672e-14/3.9355e-14 F |
| independent | ENABLE_VDDA_H:miller_fall | 0.11% | 5% or 2e-16 F | yes | ours -5.670707e-16 F, reference -5.677000e-16 F, error 6.292929e-19 F; switching/held: ours 3.8353e-14/3.8920e-14 F, reference 3.8353e-14/3.8920e-14 F |
| independent | ENABLE_INP_H:miller_rise | 0.12% | 5% or 2e-16 F | yes | ours -1.524242e-15 F, reference -1.522400e-15 F, error -1.842424e-18 F; switching/held: ours 1.1691e-14/1.3215e-14 F, reference 1.1690e-14/1.3212e-14 F |
| independent | ENABLE_INP_H:miller_fall | 0.52% | 5% or 2e-16 F | yes | ours -1.280808e-15 F, reference -1.274200e-15 F, error -6.608081e-18 F; switching/held: ours 1.1231e-14/1.2512e-14 F, reference 1.1235e-14/1.2510e-14 F |
| independent | ENABLE_H:miller_rise | 0.23% | 5% or 2e-16 F | yes | ours -1.007576e-15 F, reference -1.005300e-15 F, error -2.275758e-18 F; switching/held: ours 1.8709e-14/1.9717e-14 F, reference 1.8709e-14/1.9715e-14 F |
| independent | ENABLE_H:miller_fall | 0.08% | 5% or 2e-16 F | yes | ours -1.036465e-15 F, reference -1.037300e-15 F, error 8.353535e-19 F; switching/held: ours 1.7363e-14/1.8399e-14 F, reference 1.7362e-14/1.8400e-14 F |
| independent | DM[2]:miller_rise | 1.80% | 5% or 2e-16 F | yes | ours -3.373148e-17 F, reference -3.435000e-17 F, error 6.185185e-19 F; switching/held: ours 6.9189e-15/6.9526e-15 F, reference 6.9187e-15/6.9531e-15 F |
| independent | DM[2]:miller_fall | 0.13% | 5% or 2e-16 F | yes | ours -1.082037e-16 F, reference -1.080600e-16 F, error -1.437037e-19 F; switching/held: ours 6.8292e-15/6.9374e-15 F, reference 6.8293e-15/6.9374e-15 F |
| independent | DM[1]:miller_rise | 0.05% | 5% or 2e-16 F | yes | ours -8.297222e-17 F, reference -8.301000e-17 F, error 3.777778e-20 F; switching/held: ours 5.8671e-15/5.9500e-15 F, reference 5.8663e-15/5.9493e-15 F |
| independent | DM[1]:miller_fall | 0.10% | 5% or 2e-16 F | yes | ours -1.715093e-16 F, reference -1.713400e-16 F, error -1.692593e-19 F; switching/held: ours 5.7608e-15/5.9323e-15 F, reference 5.7609e-15/5.9323e-15 F |
| independent | DM[0]:miller_rise | 0.65% | 5% or 2e-16 F | yes | ours -3.268519e-17 F, reference -3.290000e-17 F, error 2.148148e-19 F; switching/held: ours 9.6385e-15/9.6712e-15 F, reference 9.6383e-15/9.6712e-15 F |
| independent | DM[0]:miller_fall | 0.11% | 5% or 2e-16 F | yes | ours -1.070370e-16 F, reference -1.071600e-16 F, error 1.229630e-19 F; switching/held: ours 9.5485e-15/9.6556e-15 F, reference 9.5484e-15/9.6556e-15 F |
| independent | ANALOG_SEL:miller_rise | 5.15% | 5% or 2e-16 F | yes | ours -3.888889e-18 F, reference -4.100000e-18 F, error 2.111111e-19 F; switching/held: ours 2.5324e-14/2.5328e-14 F, reference 2.5325e-14/2.5329e-14 F |
| independent | ANALOG_SEL:miller_fall | 0.98% | 5% or 2e-16 F | yes | ours -2.898148e-17 F, reference -2.870000e-17 F, error -2.814815e-19 F; switching/held: ours 2.5239e-14/2.5268e-14 F, reference 2.5238e-14/2.5267e-14 F |
| independent | ANALOG_POL:miller_rise | 2.27% | 5% or 2e-16 F | yes | ours -2.740741e-17 F, reference -2.680000e-17 F, error -6.074074e-19 F; switching/held: ours 2.2599e-14/2.2626e-14 F, reference 2.2598e-14/2.2625e-14 F |
| independent | ANALOG_POL:miller_fall | 1.42% | 5% or 2e-16 F | yes | ours -5.851852e-17 F, reference -5.770000e-17 F, error -8.185185e-19 F; switching/held: ours 2.2499e-14/2.2557e-14 F, reference 2.2499e-14/2.2556e-14 F |
| independent | ANALOG_EN:miller_rise | 226.51% | 5% or 2e-16 F | yes | ours -1.240741e-17 F, reference -3.800000e-18 F, error -8.607407e-18 F; switching/held: ours 3.7667e-14/3.7679e-14 F, reference 3.7666e-14/3.7670e-14 F |
| independent | ANALOG_EN:miller_fall | 14.90% | 5% or 2e-16 F | yes | ours -6.962963e-17 F, reference -6.060000e-17 F, error -9.029630e-18 F; switching/held: ours 3.7362e-14/3.7432e-14 F, reference 3.7361e-14/3.7422e-14 F |
| independent | AMUXBUS_B:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.3601e-13/1.3601e-13 F, reference 1.3601e-13/1.3601e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_B:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.3528e-13/1.3528e-13 F, reference 1.3527e-13/1.3527e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.4488e-13/1.4488e-13 F, reference 1.4488e-13/1.4488e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.4419e-13/1.4419e-13 F, reference 1.4419e-13/1.4419e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | PAD:miller_rise | 0.22% | 5% or 2e-16 F | yes | ours -6.414141e-16 F, reference -6.400000e-16 F, error -1.414141e-18 F; switching/held: ours 1.3055e-12/1.3062e-12 F, reference 1.3056e-12/1.3062e-12 F |
| independent | PAD:miller_fall | 0.96% | 5% or 2e-16 F | yes | ours -7.626263e-16 F, reference -7.700000e-16 F, error 7.373737e-18 F; switching/held: ours 1.3126e-12/1.3133e-12 F, reference 1.3126e-12/1.3134e-12 F |
| independent | OUT:miller_rise | 0.23% | 5% or 2e-16 F | yes | ours -1.196296e-16 F, reference -1.199000e-16 F, error 2.703704e-19 F; switching/held: ours 4.0978e-14/4.1098e-14 F, reference 4.0977e-14/4.1097e-14 F |
| independent | OUT:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours -3.799074e-16 F, reference -3.799000e-16 F, error -7.407407e-21 F; switching/held: ours 4.0436e-14/4.0815e-14 F, reference 4.0435e-14/4.0815e-14 F |
| independent | VTRIP_SEL:miller_rise@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 1.341907e-15 F, reference 1.340250e-15 F, error 1.657407e-18 F; switching/held: ours 8.5930e-15/7.2511e-15 F, reference 8.5916e-15/7.2514e-15 F |
| independent | VTRIP_SEL:miller_fall@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 1.489352e-16 F, reference 1.489200e-16 F, error 1.518519e-20 F; switching/held: ours 7.4386e-15/7.2896e-15 F, reference 7.4388e-15/7.2898e-15 F |
| independent | SLOW:miller_rise@1000ps | 0.06% | 5% or 2e-16 F | yes | ours 1.205000e-15 F, reference 1.204300e-15 F, error 7.000000e-19 F; switching/held: ours 1.8443e-14/1.7238e-14 F, reference 1.8442e-14/1.7238e-14 F |
| independent | SLOW:miller_fall@1000ps | 0.10% | 5% or 2e-16 F | yes | ours 1.333333e-16 F, reference 1.332000e-16 F, error 1.333333e-19 F; switching/held: ours 1.7409e-14/1.7276e-14 F, reference 1.7409e-14/1.7276e-14 F |
| independent | OE_N:miller_rise@1000ps | 0.38% | 5% or 2e-16 F | yes | ours 2.901667e-15 F, reference 2.890600e-15 F, error 1.106667e-17 F; switching/held: ours 2.9186e-14/2.6284e-14 F, reference 2.9175e-14/2.6285e-14 F |
| independent | OE_N:miller_fall@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 4.608333e-16 F, reference 4.603000e-16 F, error 5.333333e-19 F; switching/held: ours 2.6680e-14/2.6219e-14 F, reference 2.6680e-14/2.6219e-14 F |
| independent | INP_DIS:miller_rise@1000ps | 0.11% | 5% or 2e-16 F | yes | ours 1.354324e-15 F, reference 1.352820e-15 F, error 1.504074e-18 F; switching/held: ours 8.2006e-15/6.8463e-15 F, reference 8.1993e-15/6.8464e-15 F |
| independent | INP_DIS:miller_fall@1000ps | 0.05% | 5% or 2e-16 F | yes | ours 1.502222e-16 F, reference 1.501500e-16 F, error 7.222222e-20 F; switching/held: ours 7.0351e-15/6.8849e-15 F, reference 7.0353e-15/6.8851e-15 F |
| independent | IB_MODE_SEL:miller_rise@1000ps | 1.71% | 5% or 2e-16 F | yes | ours 8.206852e-16 F, reference 8.349900e-16 F, error -1.430481e-17 F; switching/held: ours 6.2110e-15/5.3903e-15 F, reference 6.2253e-15/5.3903e-15 F |
| independent | IB_MODE_SEL:miller_fall@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 8.892593e-17 F, reference 8.891000e-17 F, error 1.592593e-20 F; switching/held: ours 5.5173e-15/5.4284e-15 F, reference 5.5173e-15/5.4284e-15 F |
| independent | HLD_OVR:miller_rise@1000ps | 0.19% | 5% or 2e-16 F | yes | ours 1.210037e-15 F, reference 1.207700e-15 F, error 2.337037e-18 F; switching/held: ours 8.7047e-15/7.4947e-15 F, reference 8.7026e-15/7.4949e-15 F |
| independent | HLD_OVR:miller_fall@1000ps | 0.17% | 5% or 2e-16 F | yes | ours 1.343981e-16 F, reference 1.341700e-16 F, error 2.281481e-19 F; switching/held: ours 7.6677e-15/7.5333e-15 F, reference 7.6677e-15/7.5335e-15 F |
| independent | HLD_H_N:miller_rise@1000ps | 0.08% | 5% or 2e-16 F | yes | ours 8.242929e-16 F, reference 8.249700e-16 F, error -6.770707e-19 F; switching/held: ours 7.2666e-15/6.4423e-15 F, reference 7.2674e-15/6.4424e-15 F |
| independent | HLD_H_N:miller_fall@1000ps | 0.58% | 5% or 2e-16 F | yes | ours 1.356414e-15 F, reference 1.364270e-15 F, error -7.855859e-18 F; switching/held: ours 7.4811e-15/6.1247e-15 F, reference 7.4893e-15/6.1250e-15 F |
| independent | ENABLE_VSWITCH_H:miller_rise@1000ps | 0.46% | 5% or 2e-16 F | yes | ours 3.639040e-15 F, reference 3.655800e-15 F, error -1.675960e-17 F; switching/held: ours 3.5779e-14/3.2140e-14 F, reference 3.5796e-14/3.2140e-14 F |
| independent | ENABLE_VSWITCH_H:miller_fall@1000ps | 0.39% | 5% or 2e-16 F | yes | ours 3.490101e-15 F, reference 3.503700e-15 F, error -1.359899e-17 F; switching/held: ours 3.5313e-14/3.1823e-14 F, reference 3.5327e-14/3.1823e-14 F |
| independent | ENABLE_VDDIO:miller_rise@1000ps | 4.82% | 5% or 2e-16 F | yes | ours 1.364815e-16 F, reference 1.434000e-16 F, error -6.918519e-18 F; switching/held: ours 6.3049e-14/6.2912e-14 F, reference 6.3059e-14/6.2915e-14 F |
| independent | ENABLE_VDDIO:miller_fall@1000ps | 0.06% | 5% or 2e-16 F | yes | ours -1.020370e-16 F, reference -1.021000e-16 F, error 6.296296e-20 F; switching/held: ours 6.2670e-14/6.2772e-14 F, reference 6.2670e-14/6.2772e-14 F |
| independent | ENABLE_VDDA_H:miller_rise@1000ps | 0.06% | 5% or 2e-16 F | yes | ours 2.058283e-15 F, reference 2.057100e-15 F, error 1.182828e-18 F; switching/held: ours 4.1613e-14/3.9555e-14 F, reference 4.1613e-14/3.9555e-14 F |
| independent | ENABLE_VDDA_H:miller_fall@1000ps | 0.13% | 5% or 2e-16 F | yes | ours 2.172626e-15 F, reference 2.169900e-15 F, error 2.726263e-18 F; switching/held: ours 4.1397e-14/3.9224e-14 F, reference 4.1396e-14/3.9227e-14 F |
| independent | ENABLE_INP_H:miller_rise@1000ps | 1.43% | 5% or 2e-16 F | yes | ours -6.478283e-16 F, reference -6.387000e-16 F, error -9.128283e-18 F; switching/held: ours 1.2425e-14/1.3073e-14 F, reference 1.2433e-14/1.3071e-14 F |
| independent | ENABLE_INP_H:miller_fall@1000ps | 5.03% | 5% or 2e-16 F | yes | ours -2.984848e-16 F, reference -2.842000e-16 F, error -1.428485e-17 F; switching/held: ours 1.2349e-14/1.2647e-14 F, reference 1.2361e-14/1.2645e-14 F |
| independent | ENABLE_H:miller_rise@1000ps | 0.32% | 5% or 2e-16 F | yes | ours 2.087525e-15 F, reference 2.094300e-15 F, error -6.774747e-18 F; switching/held: ours 2.1593e-14/1.9506e-14 F, reference 2.1600e-14/1.9506e-14 F |
| independent | ENABLE_H:miller_fall@1000ps | 0.19% | 5% or 2e-16 F | yes | ours 1.240354e-15 F, reference 1.242700e-15 F, error -2.346465e-18 F; switching/held: ours 1.9785e-14/1.8545e-14 F, reference 1.9788e-14/1.8545e-14 F |
| independent | DM[2]:miller_rise@1000ps | 0.85% | 5% or 2e-16 F | yes | ours 1.324833e-15 F, reference 1.336190e-15 F, error -1.135667e-17 F; switching/held: ours 8.2418e-15/6.9170e-15 F, reference 8.2535e-15/6.9173e-15 F |
| independent | DM[2]:miller_fall@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 1.474167e-16 F, reference 1.473800e-16 F, error 3.666667e-20 F; switching/held: ours 7.1031e-15/6.9557e-15 F, reference 7.1032e-15/6.9558e-15 F |
| independent | DM[1]:miller_rise@1000ps | 1.40% | 5% or 2e-16 F | yes | ours 1.794935e-15 F, reference 1.820370e-15 F, error -2.543481e-17 F; switching/held: ours 7.7029e-15/5.9080e-15 F, reference 7.7287e-15/5.9083e-15 F |
| independent | DM[1]:miller_fall@1000ps | 0.60% | 5% or 2e-16 F | yes | ours 1.785185e-16 F, reference 1.774500e-16 F, error 1.068519e-18 F; switching/held: ours 6.1245e-15/5.9460e-15 F, reference 6.1237e-15/5.9462e-15 F |
| independent | DM[0]:miller_rise@1000ps | 0.18% | 5% or 2e-16 F | yes | ours 1.319815e-15 F, reference 1.317480e-15 F, error 2.334815e-18 F; switching/held: ours 1.0963e-14/9.6436e-15 F, reference 1.0961e-14/9.6435e-15 F |
| independent | DM[0]:miller_fall@1000ps | 0.14% | 5% or 2e-16 F | yes | ours 1.471296e-16 F, reference 1.469300e-16 F, error 1.996296e-19 F; switching/held: ours 9.8292e-15/9.6820e-15 F, reference 9.8292e-15/9.6823e-15 F |
| independent | ANALOG_SEL:miller_rise@1000ps | 0.30% | 5% or 2e-16 F | yes | ours 7.232407e-16 F, reference 7.254000e-16 F, error -2.159259e-18 F; switching/held: ours 2.6082e-14/2.5359e-14 F, reference 2.6084e-14/2.5359e-14 F |
| independent | ANALOG_SEL:miller_fall@1000ps | 0.22% | 5% or 2e-16 F | yes | ours 3.712963e-16 F, reference 3.721000e-16 F, error -8.037037e-19 F; switching/held: ours 2.5693e-14/2.5321e-14 F, reference 2.5693e-14/2.5321e-14 F |
| independent | ANALOG_POL:miller_rise@1000ps | 0.48% | 5% or 2e-16 F | yes | ours 5.567593e-16 F, reference 5.541000e-16 F, error 2.659259e-18 F; switching/held: ours 2.3260e-14/2.2703e-14 F, reference 2.3257e-14/2.2703e-14 F |
| independent | ANALOG_POL:miller_fall@1000ps | 1.34% | 5% or 2e-16 F | yes | ours 4.967593e-16 F, reference 5.035000e-16 F, error -6.740741e-18 F; switching/held: ours 2.3162e-14/2.2665e-14 F, reference 2.3168e-14/2.2664e-14 F |
| independent | ANALOG_EN:miller_rise@1000ps | 0.06% | 5% or 2e-16 F | yes | ours 1.881574e-15 F, reference 1.880500e-15 F, error 1.074074e-18 F; switching/held: ours 3.9743e-14/3.7861e-14 F, reference 3.9738e-14/3.7857e-14 F |
| independent | ANALOG_EN:miller_fall@1000ps | 1.07% | 5% or 2e-16 F | yes | ours 4.305556e-16 F, reference 4.352000e-16 F, error -4.644444e-18 F; switching/held: ours 3.8136e-14/3.7706e-14 F, reference 3.8135e-14/3.7700e-14 F |
| independent | AMUXBUS_B:miller_rise@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.5725e-13/1.5725e-13 F, reference 1.5724e-13/1.5724e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_B:miller_fall@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.5657e-13/1.5657e-13 F, reference 1.5657e-13/1.5657e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_rise@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.6524e-13/1.6524e-13 F, reference 1.6523e-13/1.6523e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_fall@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.6457e-13/1.6457e-13 F, reference 1.6457e-13/1.6457e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | PAD:miller_rise@1000ps | 1.44% | 5% or 2e-16 F | yes | ours 4.160101e-14 F, reference 4.221000e-14 F, error -6.089899e-16 F; switching/held: ours 1.9073e-12/1.8657e-12 F, reference 1.9076e-12/1.8654e-12 F |
| independent | PAD:miller_fall@1000ps | 1.40% | 5% or 2e-16 F | yes | ours -5.252525e-15 F, reference -5.180000e-15 F, error -7.252525e-17 F; switching/held: ours 1.9120e-12/1.9173e-12 F, reference 1.9120e-12/1.9171e-12 F |
| independent | OUT:miller_rise@1000ps | 0.44% | 5% or 2e-16 F | yes | ours 3.905463e-15 F, reference 3.888300e-15 F, error 1.716296e-17 F; switching/held: ours 4.4957e-14/4.1052e-14 F, reference 4.4941e-14/4.1053e-14 F |
| independent | OUT:miller_fall@1000ps | 0.07% | 5% or 2e-16 F | yes | ours 9.613889e-16 F, reference 9.621000e-16 F, error -7.111111e-19 F; switching/held: ours 4.1904e-14/4.0943e-14 F, reference 4.1905e-14/4.0943e-14 F |
| independent | PAD:max_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.613091e-10 F, reference 5.613091e-10 F, error -4.690000e-17 F; reference: own PAD capacitance 1.309105e-12 F + the grid's largest load 5.600000e-10 F |
| independent | PAD:max_transition | 0.06% | 5% or 2e-12 s | yes | ours 4.956660e-8 s, reference 4.953563e-8 s, error 3.097000e-11 s; reference: the larger of rise 4.953563e-8 s and fall 1.796846e-8 s at the corner (1.5e-9 s, 5.6e-10 F) |
| independent | OUT:max_transition | 0.00% | 5% or 2e-12 s | yes | ours 1.500000e-9 s, reference 1.500000e-9 s, error 2.067952e-25 s; reference: OUT's own transition measured at the corner (1.5e-9 s, 5.6e-10 F) |
| independent | PAD:output_voltage:vol | 0.04% | 5% or 1e-3 V | yes | ours 4.128287e-2 V, reference 4.126820e-2 V, error 1.467000e-5 V; reference load current 4e-3 A |
| independent | PAD:output_voltage:voh | 0.00% | 5% or 1e-3 V | yes | ours 3.156626e0 V, reference 3.156701e0 V, error -7.500000e-5 V; reference load current 4e-3 A |
| independent | PAD:output_voltage:vomin | 242.85% | 5% or 1e-3 V | yes | ours 6.970146e-8 V, reference -4.879446e-8 V, error 1.184959e-7 V; reference load current 4e-3 A |
| independent | PAD:output_voltage:vomax | 0.00% | 5% or 1e-3 V | yes | ours 3.299955e0 V, reference 3.299985e0 V, error -3.000000e-5 V; reference load current 4e-3 A |
| kit | PAD<-OUT:timing_sense | 0.00% | same as the kit | yes | ours positive_unate, kit positive_unate |
| kit | OUT-to-PAD combinational:cell_rise | 3.04% | median 10% | yes | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error +1.1%; PAD<-OUT:cell_rise median 3.0% over 49 points |
| kit | OUT-to-PAD combinational:cell_fall | 6.86% | median 10% | yes | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error +6.1%; PAD<-OUT:cell_fall median 6.9% over 49 points |
| kit | OUT-to-PAD combinational:rise_transition | 3.06% | median 10% | yes | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error +0.3%; PAD<-OUT:rise_transition median 3.1% over 49 points |
| kit | OUT-to-PAD combinational:fall_transition | 14.40% | median 10% | **no** | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error +9.8%; PAD<-OUT:fall_transition median 14.4% over 49 points |

## Left out of the released library

- PAD<-OUT:cell_fall (passed, left out with PAD<-OUT:fall_transition)
- PAD<-OUT:fall_transition (OUT-to-PAD combinational:fall_transition)
