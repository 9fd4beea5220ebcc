# napin report: sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `extracted`

Made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at commit `c10468a`: 59 ngspice runs (0 reused from the deck-hash cache of the same work folder).

## Settings as run (read from the kit)

- kit Liberty: `/opt/pdk/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` (header read; its tables only compared against)
- model section `tt` of combined/sky130.lib.spice, 25 C
- supplies (voltage_map): VCCD 1.8 V, VCCHIB 1.8 V, VDDA 3.3 V, VDDIO 3.3 V, VDDIO_Q 3.3 V, VSS 0 V, VSSA 0 V, VSSD 0 V, VSSIO 0 V, VSSIO_Q 0 V, VSWITCH 3.3 V
- thresholds: input 50/50 %, output 50/50 %, slew 20-80 % (rise) 20-80 % (fall), slew_derate_from_library 1
- units: time 1e-9 s, capacitance 1e-12 F
- capacitance ramp (0-100 %): 1000.0 ps (a stated input: the result depends on it; see the ramp sweep below)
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

Switching: the Liberty values. Held: every output net of the pin's first stage held at its level before the edge (napin: an ideal source through a 1 ohm switch; reference: a 100 pF capacitor whose far plate a source moves between the levels). Miller = switching - held.

| pin | state | rise | fall | reference rise | reference fall | held rise | held fall | reference held rise | reference held fall | Miller share rise | Miller share fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | drive | 165.24 fF | 164.57 fF | 165.23 fF | 164.57 fF | 165.24 fF | 164.57 fF | 165.23 fF | 164.57 fF | 0.0 % | 0.0 % |
| AMUXBUS_B | drive | 157.25 fF | 156.57 fF | 157.25 fF | 156.57 fF | 157.25 fF | 156.57 fF | 157.24 fF | 156.57 fF | 0.0 % | 0.0 % |
| ANALOG_EN | drive | 39.74 fF | 38.14 fF | 39.73 fF | 38.14 fF | 37.86 fF | 37.71 fF | 37.85 fF | 37.72 fF | 4.7 % | 1.1 % |
| ANALOG_POL | drive | 23.26 fF | 23.16 fF | 23.28 fF | 23.17 fF | 22.70 fF | 22.67 fF | 22.71 fF | 22.68 fF | 2.4 % | 2.1 % |
| ANALOG_SEL | drive | 26.08 fF | 25.69 fF | 26.08 fF | 25.70 fF | 25.36 fF | 25.32 fF | 25.36 fF | 25.33 fF | 2.8 % | 1.4 % |
| DM[0] | drive | 10.96 fF | 9.83 fF | 10.96 fF | 9.83 fF | 9.64 fF | 9.68 fF | 9.64 fF | 9.69 fF | 12.0 % | 1.5 % |
| DM[1] | drive | 7.70 fF | 6.12 fF | 7.70 fF | 6.12 fF | 5.90 fF | 5.95 fF | 5.91 fF | 5.95 fF | 23.3 % | 2.9 % |
| DM[2] | drive | 8.25 fF | 7.10 fF | 8.25 fF | 7.11 fF | 6.92 fF | 6.96 fF | 6.92 fF | 6.96 fF | 16.2 % | 2.1 % |
| ENABLE_H | drive | 21.57 fF | 19.79 fF | 21.57 fF | 19.79 fF | 19.51 fF | 18.54 fF | 19.52 fF | 18.54 fF | 9.6 % | 6.3 % |
| ENABLE_INP_H | drive | 12.36 fF | 12.33 fF | 12.40 fF | 12.33 fF | 13.09 fF | 12.65 fF | 13.08 fF | 12.65 fF | -5.8 % | -2.6 % |
| ENABLE_VDDA_H | drive | 41.61 fF | 41.40 fF | 41.61 fF | 41.40 fF | 39.55 fF | 39.23 fF | 39.56 fF | 39.23 fF | 4.9 % | 5.2 % |
| ENABLE_VDDIO | drive | 62.94 fF | 62.68 fF | 62.92 fF | 62.70 fF | 62.88 fF | 62.78 fF | 62.86 fF | 62.79 fF | 0.1 % | -0.2 % |
| ENABLE_VSWITCH_H | drive | 35.78 fF | 35.32 fF | 35.78 fF | 35.31 fF | 32.14 fF | 31.82 fF | 32.14 fF | 31.82 fF | 10.2 % | 9.9 % |
| HLD_H_N | drive | 7.27 fF | 7.48 fF | 7.27 fF | 7.48 fF | 6.44 fF | 6.12 fF | 6.45 fF | 6.12 fF | 11.3 % | 18.1 % |
| HLD_OVR | drive | 8.70 fF | 7.67 fF | 8.70 fF | 7.67 fF | 7.49 fF | 7.53 fF | 7.49 fF | 7.54 fF | 13.9 % | 1.8 % |
| IB_MODE_SEL | drive | 6.21 fF | 5.52 fF | 6.21 fF | 5.52 fF | 5.39 fF | 5.43 fF | 5.39 fF | 5.43 fF | 13.2 % | 1.6 % |
| INP_DIS | drive | 8.20 fF | 7.03 fF | 8.20 fF | 7.03 fF | 6.84 fF | 6.88 fF | 6.85 fF | 6.89 fF | 16.5 % | 2.1 % |
| OE_N | drive | 29.19 fF | 26.68 fF | 29.19 fF | 26.68 fF | 26.29 fF | 26.22 fF | 26.28 fF | 26.24 fF | 9.9 % | 1.7 % |
| SLOW | drive | 18.44 fF | 17.41 fF | 18.44 fF | 17.41 fF | 17.24 fF | 17.28 fF | 17.24 fF | 17.28 fF | 6.5 % | 0.8 % |
| VTRIP_SEL | drive | 8.59 fF | 7.44 fF | 8.59 fF | 7.44 fF | 7.25 fF | 7.29 fF | 7.25 fF | 7.29 fF | 15.6 % | 2.0 % |
| OUT | drive | 44.96 fF | 41.79 fF | 44.96 fF | 41.79 fF | 41.05 fF | 39.89 fF | 41.05 fF | 39.91 fF | 8.7 % | 4.5 % |
| PAD | driver_off | 1906.04 fF | 1912.03 fF | 1906.04 fF | 1912.01 fF | 1866.39 fF | 1917.30 fF | 1866.36 fF | 1917.37 fF | 2.1 % | -0.3 % |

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

index_2 of the tables is the external load plus napin's PAD capacitance, 1909.03 fF.

### PAD capacitance against the ramp (0-100 %) of the charging source

| ramp | rise | fall | mean |
|---|---|---|---|
| 10.0 ps | 1227.91 fF | 1236.23 fF | 1232.07 fF |
| 100.0 ps | 1589.83 fF | 1604.71 fF | 1597.27 fF |
| 1000.0 ps | 1906.04 fF | 1912.03 fF | 1909.03 fF |
| 5000.0 ps | 2019.75 fF | 1984.87 fF | 2002.31 fF |

Only the value at the main ramp is written to Liberty and checked against an independent run; the others are evidence for the kit finding that the charge-based value depends on the ramp (part of PAD's capacitance sits behind its series resistors) and have no independent check (on the unmet list).

## Reference points (class netlist as written, .meas) against the written tables

| point | input transition | load | cell_rise ref | cell_fall ref | rise_transition ref | fall_transition ref | sense |
|---|---|---|---|---|---|---|---|
| unseen | 400.0 ps | 0.05 pF | 3323.0 ps | 3775.3 ps | 1237.5 ps | 973.1 ps | positive_unate |
| unseen | 1300.0 ps | 0.70 pF | 3733.9 ps | 4350.7 ps | 1324.2 ps | 1040.0 ps | positive_unate |
| unseen | 300.0 ps | 7.00 pF | 4589.2 ps | 4858.1 ps | 1525.2 ps | 1643.2 ps | positive_unate |
| unseen | 800.0 ps | 150.00 pF | 14348.5 ps | 12782.6 ps | 14952.8 ps | 7187.2 ps | positive_unate |
| unseen | 100.0 ps | 470.00 pF | 34079.7 ps | 20516.2 ps | 42424.4 ps | 15469.4 ps | positive_unate |
| unseen | 1300.0 ps | 300.00 pF | 23953.9 ps | 17012.3 ps | 28273.3 ps | 10936.0 ps | positive_unate |
| used to choose the grid | 100.0 ps | 0.30 pF | 3342.2 ps | 3696.0 ps | 1274.4 ps | 1000.7 ps | positive_unate |
| used to choose the grid | 250.0 ps | 2.00 pF | 3932.3 ps | 4149.4 ps | 1424.2 ps | 1143.0 ps | positive_unate |
| used to choose the grid | 1000.0 ps | 13.00 pF | 5212.0 ps | 5847.1 ps | 1873.4 ps | 2387.0 ps | positive_unate |
| used to choose the grid | 700.0 ps | 40.00 pF | 7028.5 ps | 8141.3 ps | 4354.0 ps | 4282.6 ps | positive_unate |
| used to choose the grid | 1200.0 ps | 370.00 pF | 28217.6 ps | 18735.9 ps | 34165.3 ps | 12768.3 ps | positive_unate |

Points marked as used were seen when the load grid was chosen; the unseen ones were fixed by a written rule (the pad's configuration) before any result at them. Each arc verdict below gives its worst error over all points and over the unseen points alone.

## Verdicts

| check | entry | figure | limit | pass | detail |
|---|---|---|---|---|---|
| independent | VTRIP_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.015917e-15 F, reference 8.015890e-15 F, error 2.666700e-20 F |
| independent | VTRIP_SEL:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.592963e-15 F, reference 8.592980e-15 F, error -1.703700e-20 F |
| independent | VTRIP_SEL:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.438870e-15 F, reference 7.438800e-15 F, error 7.037000e-20 F |
| independent | SLOW:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.792644e-14 F, reference 1.792600e-14 F, error 4.351900e-19 F |
| independent | SLOW:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.844361e-14 F, reference 1.844290e-14 F, error 7.111100e-19 F |
| independent | SLOW:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.740926e-14 F, reference 1.740910e-14 F, error 1.592600e-19 F |
| independent | OE_N:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.793407e-14 F, reference 2.793310e-14 F, error 9.740700e-19 F |
| independent | OE_N:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.918806e-14 F, reference 2.918620e-14 F, error 1.855560e-18 F |
| independent | OE_N:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.668009e-14 F, reference 2.668000e-14 F, error 9.259000e-20 F |
| independent | INP_DIS:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 7.616208e-15 F, reference 7.617300e-15 F, error -1.091667e-18 F |
| independent | INP_DIS:rise_capacitance | 0.03% | 5% or 2e-16 F | yes | ours 8.198296e-15 F, reference 8.200590e-15 F, error -2.293704e-18 F |
| independent | INP_DIS:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.034120e-15 F, reference 7.034010e-15 F, error 1.103700e-19 F |
| independent | IB_MODE_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.864014e-15 F, reference 5.864030e-15 F, error -1.611100e-20 F |
| independent | IB_MODE_SEL:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.211009e-15 F, reference 6.211000e-15 F, error 9.259000e-21 F |
| independent | IB_MODE_SEL:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.517019e-15 F, reference 5.517060e-15 F, error -4.148100e-20 F |
| independent | HLD_OVR:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.185759e-15 F, reference 8.186015e-15 F, error -2.557410e-19 F |
| independent | HLD_OVR:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 8.703815e-15 F, reference 8.704260e-15 F, error -4.451850e-19 F |
| independent | HLD_OVR:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.667704e-15 F, reference 7.667770e-15 F, error -6.629600e-20 F |
| independent | HLD_H_N:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.373914e-15 F, reference 7.373915e-15 F, error -8.590000e-22 F |
| independent | HLD_H_N:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.266616e-15 F, reference 7.266610e-15 F, error 6.162000e-21 F |
| independent | HLD_H_N:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.481212e-15 F, reference 7.481220e-15 F, error -7.879000e-21 F |
| independent | ENABLE_VSWITCH_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.554907e-14 F, reference 3.554890e-14 F, error 1.656600e-19 F |
| independent | ENABLE_VSWITCH_H:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.577914e-14 F, reference 3.578340e-14 F, error -4.258590e-18 F |
| independent | ENABLE_VSWITCH_H:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.531899e-14 F, reference 3.531440e-14 F, error 4.589900e-18 F |
| independent | ENABLE_VDDIO:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.281222e-14 F, reference 6.281230e-14 F, error -7.778000e-20 F |
| independent | ENABLE_VDDIO:rise_capacitance | 0.03% | 5% or 2e-16 F | yes | ours 6.294417e-14 F, reference 6.292310e-14 F, error 2.106667e-17 F |
| independent | ENABLE_VDDIO:fall_capacitance | 0.03% | 5% or 2e-16 F | yes | ours 6.268028e-14 F, reference 6.270150e-14 F, error -2.122222e-17 F |
| independent | ENABLE_VDDA_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.150581e-14 F, reference 4.150595e-14 F, error -1.419200e-19 F |
| independent | ENABLE_VDDA_H:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.161394e-14 F, reference 4.161230e-14 F, error 1.639390e-18 F |
| independent | ENABLE_VDDA_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.139768e-14 F, reference 4.139960e-14 F, error -1.923230e-18 F |
| independent | ENABLE_INP_H:capacitance | 0.16% | 5% or 2e-16 F | yes | ours 1.234654e-14 F, reference 1.236685e-14 F, error -2.030960e-17 F |
| independent | ENABLE_INP_H:rise_capacitance | 0.32% | 5% or 2e-16 F | yes | ours 1.236404e-14 F, reference 1.240420e-14 F, error -4.015960e-17 F |
| independent | ENABLE_INP_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.232904e-14 F, reference 1.232950e-14 F, error -4.596000e-19 F |
| independent | ENABLE_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.067856e-14 F, reference 2.067860e-14 F, error -3.939000e-20 F |
| independent | ENABLE_H:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.157167e-14 F, reference 2.157170e-14 F, error -3.333000e-20 F |
| independent | ENABLE_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.978545e-14 F, reference 1.978550e-14 F, error -4.545000e-20 F |
| independent | DM[2]:capacitance | 0.03% | 5% or 2e-16 F | yes | ours 7.678481e-15 F, reference 7.680435e-15 F, error -1.953519e-18 F |
| independent | DM[2]:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.253778e-15 F, reference 8.253740e-15 F, error 3.777800e-20 F |
| independent | DM[2]:fall_capacitance | 0.06% | 5% or 2e-16 F | yes | ours 7.103185e-15 F, reference 7.107130e-15 F, error -3.944815e-18 F |
| independent | DM[1]:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.913648e-15 F, reference 6.913725e-15 F, error -7.685200e-20 F |
| independent | DM[1]:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.702935e-15 F, reference 7.702840e-15 F, error 9.518500e-20 F |
| independent | DM[1]:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 6.124361e-15 F, reference 6.124610e-15 F, error -2.488890e-19 F |
| independent | DM[0]:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.039630e-14 F, reference 1.039632e-14 F, error -2.370000e-20 F |
| independent | DM[0]:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.096333e-14 F, reference 1.096340e-14 F, error -6.667000e-20 F |
| independent | DM[0]:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 9.829259e-15 F, reference 9.829240e-15 F, error 1.925900e-20 F |
| independent | ANALOG_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.588782e-14 F, reference 2.588850e-14 F, error -6.759300e-19 F |
| independent | ANALOG_SEL:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.608231e-14 F, reference 2.608110e-14 F, error 1.214810e-18 F |
| independent | ANALOG_SEL:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.569333e-14 F, reference 2.569590e-14 F, error -2.566670e-18 F |
| independent | ANALOG_POL:capacitance | 0.07% | 5% or 2e-16 F | yes | ours 2.321227e-14 F, reference 2.322865e-14 F, error -1.638148e-17 F |
| independent | ANALOG_POL:rise_capacitance | 0.09% | 5% or 2e-16 F | yes | ours 2.326250e-14 F, reference 2.328320e-14 F, error -2.070000e-17 F |
| independent | ANALOG_POL:fall_capacitance | 0.05% | 5% or 2e-16 F | yes | ours 2.316204e-14 F, reference 2.317410e-14 F, error -1.206296e-17 F |
| independent | ANALOG_EN:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.893944e-14 F, reference 3.893795e-14 F, error 1.494440e-18 F |
| independent | ANALOG_EN:rise_capacitance | 0.02% | 5% or 2e-16 F | yes | ours 3.974278e-14 F, reference 3.973360e-14 F, error 9.177780e-18 F |
| independent | ANALOG_EN:fall_capacitance | 0.02% | 5% or 2e-16 F | yes | ours 3.813611e-14 F, reference 3.814230e-14 F, error -6.188890e-18 F |
| independent | AMUXBUS_B:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.569109e-13 F, reference 1.569100e-13 F, error 8.586000e-19 F |
| independent | AMUXBUS_B:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.572480e-13 F, reference 1.572460e-13 F, error 1.979800e-18 F |
| independent | AMUXBUS_B:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.565737e-13 F, reference 1.565740e-13 F, error -2.626000e-19 F |
| independent | AMUXBUS_A:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.649033e-13 F, reference 1.649025e-13 F, error 7.828000e-19 F |
| independent | AMUXBUS_A:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.652354e-13 F, reference 1.652330e-13 F, error 2.353500e-18 F |
| independent | AMUXBUS_A:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.645712e-13 F, reference 1.645720e-13 F, error -7.879000e-19 F |
| independent | PAD:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.909033e-12 F, reference 1.909025e-12 F, error 7.828000e-18 F |
| independent | PAD:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.906035e-12 F, reference 1.906040e-12 F, error -4.646000e-18 F |
| independent | PAD:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.912030e-12 F, reference 1.912010e-12 F, error 2.030300e-17 F |
| independent | OUT:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.337398e-14 F, reference 4.337430e-14 F, error -3.185200e-19 F |
| independent | OUT:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.495889e-14 F, reference 4.495890e-14 F, error -1.111000e-20 F |
| independent | OUT:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.178907e-14 F, reference 4.178970e-14 F, error -6.259300e-19 F |
| independent | PAD<-OUT:cell_rise | 1.68% | 5% or 2e-12 s | yes | worst of 11 points at (1.3000e-9 s, 3.0000e-10 F): ours 2.355035e-8 s, reference 2.395390e-8 s, error -4.035540e-10 s (0.34 of the allowed); over the 6 unseen points alone: 1.68% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 2.355035e-8 s, reference 2.395390e-8 s, error -4.035540e-10 s (0.34 of the allowed)) |
| independent | PAD<-OUT:cell_fall | 1.54% | 5% or 2e-12 s | yes | worst of 11 points at (8.0000e-10 s, 1.5000e-10 F): ours 1.258601e-8 s, reference 1.278264e-8 s, error -1.966350e-10 s (0.31 of the allowed); over the 6 unseen points alone: 1.54% (worst of 6 points at (8.0000e-10 s, 1.5000e-10 F): ours 1.258601e-8 s, reference 1.278264e-8 s, error -1.966350e-10 s (0.31 of the allowed)) |
| independent | PAD<-OUT:rise_transition | 2.43% | 5% or 2e-12 s | yes | worst of 11 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.562205e-9 s, reference 1.525178e-9 s, error 3.702686e-11 s (0.49 of the allowed); over the 6 unseen points alone: 2.43% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.562205e-9 s, reference 1.525178e-9 s, error 3.702686e-11 s (0.49 of the allowed)) |
| independent | PAD<-OUT:fall_transition | 1.22% | 5% or 2e-12 s | yes | worst of 11 points at (7.0000e-10 s, 4.0000e-11 F) [used to choose the grid]: ours 4.230390e-9 s, reference 4.282563e-9 s, error -5.217300e-11 s (0.24 of the allowed); over the 6 unseen points alone: 0.82% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.656655e-9 s, reference 1.643187e-9 s, error 1.346810e-11 s (0.16 of the allowed)) |
| independent | PAD<-OUT:timing_sense | 0.00% | 0 reference points with another sense | yes | written positive_unate matches every reference waveform |
| independent | VTRIP_SEL:miller_rise | 0.03% | 5% or 2e-16 F | yes | ours 1.342083e-15 F, reference 1.341740e-15 F, error 3.433333e-19 F; switching/held: ours 8.5930e-15/7.2509e-15 F, reference 8.5930e-15/7.2512e-15 F |
| independent | VTRIP_SEL:miller_fall | 3.26% | 5% or 2e-16 F | yes | ours 1.491667e-16 F, reference 1.444600e-16 F, error 4.706667e-18 F; switching/held: ours 7.4389e-15/7.2897e-15 F, reference 7.4388e-15/7.2943e-15 F |
| independent | SLOW:miller_rise | 0.02% | 5% or 2e-16 F | yes | ours 1.204722e-15 F, reference 1.205000e-15 F, error -2.777778e-19 F; switching/held: ours 1.8444e-14/1.7239e-14 F, reference 1.8443e-14/1.7238e-14 F |
| independent | SLOW:miller_fall | 3.68% | 5% or 2e-16 F | yes | ours 1.333333e-16 F, reference 1.286000e-16 F, error 4.733333e-18 F; switching/held: ours 1.7409e-14/1.7276e-14 F, reference 1.7409e-14/1.7281e-14 F |
| independent | OE_N:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 2.902130e-15 F, reference 2.902200e-15 F, error -7.037037e-20 F; switching/held: ours 2.9188e-14/2.6286e-14 F, reference 2.9186e-14/2.6284e-14 F |
| independent | OE_N:miller_fall | 3.93% | 5% or 2e-16 F | yes | ours 4.607407e-16 F, reference 4.433000e-16 F, error 1.744074e-17 F; switching/held: ours 2.6680e-14/2.6219e-14 F, reference 2.6680e-14/2.6237e-14 F |
| independent | INP_DIS:miller_rise | 0.02% | 5% or 2e-16 F | yes | ours 1.354296e-15 F, reference 1.354010e-15 F, error 2.862963e-19 F; switching/held: ours 8.1983e-15/6.8440e-15 F, reference 8.2006e-15/6.8466e-15 F |
| independent | INP_DIS:miller_fall | 3.21% | 5% or 2e-16 F | yes | ours 1.510741e-16 F, reference 1.463700e-16 F, error 4.704074e-18 F; switching/held: ours 7.0341e-15/6.8830e-15 F, reference 7.0340e-15/6.8876e-15 F |
| independent | IB_MODE_SEL:miller_rise | 0.05% | 5% or 2e-16 F | yes | ours 8.206667e-16 F, reference 8.210800e-16 F, error -4.133333e-19 F; switching/held: ours 6.2110e-15/5.3903e-15 F, reference 6.2110e-15/5.3899e-15 F |
| independent | IB_MODE_SEL:miller_fall | 5.40% | 5% or 2e-16 F | yes | ours 8.845370e-17 F, reference 8.392000e-17 F, error 4.533704e-18 F; switching/held: ours 5.5170e-15/5.4286e-15 F, reference 5.5171e-15/5.4331e-15 F |
| independent | HLD_OVR:miller_rise | 0.12% | 5% or 2e-16 F | yes | ours 1.208926e-15 F, reference 1.210340e-15 F, error -1.414074e-18 F; switching/held: ours 8.7038e-15/7.4949e-15 F, reference 8.7043e-15/7.4939e-15 F |
| independent | HLD_OVR:miller_fall | 3.55% | 5% or 2e-16 F | yes | ours 1.343519e-16 F, reference 1.297500e-16 F, error 4.601852e-18 F; switching/held: ours 7.6677e-15/7.5334e-15 F, reference 7.6678e-15/7.5380e-15 F |
| independent | HLD_H_N:miller_rise | 0.49% | 5% or 2e-16 F | yes | ours 8.243939e-16 F, reference 8.203800e-16 F, error 4.013939e-18 F; switching/held: ours 7.2666e-15/6.4422e-15 F, reference 7.2666e-15/6.4462e-15 F |
| independent | HLD_H_N:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 1.356465e-15 F, reference 1.356410e-15 F, error 5.464646e-20 F; switching/held: ours 7.4812e-15/6.1247e-15 F, reference 7.4812e-15/6.1248e-15 F |
| independent | ENABLE_VSWITCH_H:miller_rise | 0.22% | 5% or 2e-16 F | yes | ours 3.638990e-15 F, reference 3.647000e-15 F, error -8.010101e-18 F; switching/held: ours 3.5779e-14/3.2140e-14 F, reference 3.5783e-14/3.2136e-14 F |
| independent | ENABLE_VSWITCH_H:miller_fall | 0.18% | 5% or 2e-16 F | yes | ours 3.496061e-15 F, reference 3.489800e-15 F, error 6.260606e-18 F; switching/held: ours 3.5319e-14/3.1823e-14 F, reference 3.5314e-14/3.1825e-14 F |
| independent | ENABLE_VDDIO:miller_rise | 3.92% | 5% or 2e-16 F | yes | ours 6.370370e-17 F, reference 6.630000e-17 F, error -2.596296e-18 F; switching/held: ours 6.2944e-14/6.2880e-14 F, reference 6.2923e-14/6.2857e-14 F |
| independent | ENABLE_VDDIO:miller_fall | 10.19% | 5% or 2e-16 F | yes | ours -1.020370e-16 F, reference -9.260000e-17 F, error -9.437037e-18 F; switching/held: ours 6.2680e-14/6.2782e-14 F, reference 6.2701e-14/6.2794e-14 F |
| independent | ENABLE_VDDA_H:miller_rise | 0.46% | 5% or 2e-16 F | yes | ours 2.059646e-15 F, reference 2.050200e-15 F, error 9.446465e-18 F; switching/held: ours 4.1614e-14/3.9554e-14 F, reference 4.1612e-14/3.9562e-14 F |
| independent | ENABLE_VDDA_H:miller_fall | 0.04% | 5% or 2e-16 F | yes | ours 2.172576e-15 F, reference 2.173400e-15 F, error -8.242424e-19 F; switching/held: ours 4.1398e-14/3.9225e-14 F, reference 4.1400e-14/3.9226e-14 F |
| independent | ENABLE_INP_H:miller_rise | 7.38% | 5% or 2e-16 F | yes | ours -7.222222e-16 F, reference -6.726000e-16 F, error -4.962222e-17 F; switching/held: ours 1.2364e-14/1.3086e-14 F, reference 1.2404e-14/1.3077e-14 F |
| independent | ENABLE_INP_H:miller_fall | 0.74% | 5% or 2e-16 F | yes | ours -3.210606e-16 F, reference -3.187000e-16 F, error -2.360606e-18 F; switching/held: ours 1.2329e-14/1.2650e-14 F, reference 1.2329e-14/1.2648e-14 F |
| independent | ENABLE_H:miller_rise | 0.38% | 5% or 2e-16 F | yes | ours 2.060859e-15 F, reference 2.053000e-15 F, error 7.858586e-18 F; switching/held: ours 2.1572e-14/1.9511e-14 F, reference 2.1572e-14/1.9519e-14 F |
| independent | ENABLE_H:miller_fall | 0.10% | 5% or 2e-16 F | yes | ours 1.240606e-15 F, reference 1.241900e-15 F, error -1.293939e-18 F; switching/held: ours 1.9785e-14/1.8545e-14 F, reference 1.9785e-14/1.8544e-14 F |
| independent | DM[2]:miller_rise | 0.08% | 5% or 2e-16 F | yes | ours 1.336981e-15 F, reference 1.335960e-15 F, error 1.021481e-18 F; switching/held: ours 8.2538e-15/6.9168e-15 F, reference 8.2537e-15/6.9178e-15 F |
| independent | DM[2]:miller_fall | 0.56% | 5% or 2e-16 F | yes | ours 1.474537e-16 F, reference 1.482800e-16 F, error -8.262963e-19 F; switching/held: ours 7.1032e-15/6.9557e-15 F, reference 7.1071e-15/6.9588e-15 F |
| independent | DM[1]:miller_rise | 0.26% | 5% or 2e-16 F | yes | ours 1.798333e-15 F, reference 1.793710e-15 F, error 4.623333e-18 F; switching/held: ours 7.7029e-15/5.9046e-15 F, reference 7.7028e-15/5.9091e-15 F |
| independent | DM[1]:miller_fall | 0.01% | 5% or 2e-16 F | yes | ours 1.786574e-16 F, reference 1.786400e-16 F, error 1.740741e-20 F; switching/held: ours 6.1244e-15/5.9457e-15 F, reference 6.1246e-15/5.9460e-15 F |
| independent | DM[0]:miller_rise | 0.02% | 5% or 2e-16 F | yes | ours 1.319722e-15 F, reference 1.319500e-15 F, error 2.222222e-19 F; switching/held: ours 1.0963e-14/9.6436e-15 F, reference 1.0963e-14/9.6439e-15 F |
| independent | DM[0]:miller_fall | 3.07% | 5% or 2e-16 F | yes | ours 1.461111e-16 F, reference 1.417600e-16 F, error 4.351111e-18 F; switching/held: ours 9.8293e-15/9.6831e-15 F, reference 9.8292e-15/9.6875e-15 F |
| independent | ANALOG_SEL:miller_rise | 0.03% | 5% or 2e-16 F | yes | ours 7.238889e-16 F, reference 7.237000e-16 F, error 1.888889e-19 F; switching/held: ours 2.6082e-14/2.5358e-14 F, reference 2.6081e-14/2.5357e-14 F |
| independent | ANALOG_SEL:miller_fall | 0.50% | 5% or 2e-16 F | yes | ours 3.718519e-16 F, reference 3.700000e-16 F, error 1.851852e-18 F; switching/held: ours 2.5693e-14/2.5321e-14 F, reference 2.5696e-14/2.5326e-14 F |
| independent | ANALOG_POL:miller_rise | 2.55% | 5% or 2e-16 F | yes | ours 5.604630e-16 F, reference 5.751000e-16 F, error -1.463704e-17 F; switching/held: ours 2.3262e-14/2.2702e-14 F, reference 2.3283e-14/2.2708e-14 F |
| independent | ANALOG_POL:miller_fall | 0.58% | 5% or 2e-16 F | yes | ours 4.968519e-16 F, reference 4.940000e-16 F, error 2.851852e-18 F; switching/held: ours 2.3162e-14/2.2665e-14 F, reference 2.3174e-14/2.2680e-14 F |
| independent | ANALOG_EN:miller_rise | 0.02% | 5% or 2e-16 F | yes | ours 1.881667e-15 F, reference 1.881300e-15 F, error 3.666667e-19 F; switching/held: ours 3.9743e-14/3.7861e-14 F, reference 3.9734e-14/3.7852e-14 F |
| independent | ANALOG_EN:miller_fall | 0.92% | 5% or 2e-16 F | yes | ours 4.297222e-16 F, reference 4.258000e-16 F, error 3.922222e-18 F; switching/held: ours 3.8136e-14/3.7706e-14 F, reference 3.8142e-14/3.7717e-14 F |
| independent | AMUXBUS_B:miller_rise | 100.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 3.000000e-18 F, error -3.000000e-18 F; switching/held: ours 1.5725e-13/1.5725e-13 F, reference 1.5725e-13/1.5724e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_B:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.5657e-13/1.5657e-13 F, reference 1.5657e-13/1.5657e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.6524e-13/1.6524e-13 F, reference 1.6523e-13/1.6523e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 1.6457e-13/1.6457e-13 F, reference 1.6457e-13/1.6457e-13 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | PAD:miller_rise | 0.10% | 5% or 2e-16 F | yes | ours 3.964141e-14 F, reference 3.968000e-14 F, error -3.858586e-17 F; switching/held: ours 1.9060e-12/1.8664e-12 F, reference 1.9060e-12/1.8664e-12 F |
| independent | PAD:miller_fall | 1.72% | 5% or 2e-16 F | yes | ours -5.267677e-15 F, reference -5.360000e-15 F, error 9.232323e-17 F; switching/held: ours 1.9120e-12/1.9173e-12 F, reference 1.9120e-12/1.9174e-12 F |
| independent | OUT:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 3.905370e-15 F, reference 3.905400e-15 F, error -2.962963e-20 F; switching/held: ours 4.4959e-14/4.1054e-14 F, reference 4.4959e-14/4.1054e-14 F |
| independent | OUT:miller_fall | 1.09% | 5% or 2e-16 F | yes | ours 1.897685e-15 F, reference 1.877300e-15 F, error 2.038519e-17 F; switching/held: ours 4.1789e-14/3.9891e-14 F, reference 4.1790e-14/3.9912e-14 F |
| kit | ENABLE_VSWITCH_H:capacitance | 25.88% | median 10% | **no** | ours 3.554907e-14 F, kit 2.824100e-14 F |
| kit | ENABLE_VSWITCH_H:rise_capacitance | 26.67% | median 10% | **no** | ours 3.577914e-14 F, kit 2.824500e-14 F |
| kit | ENABLE_VSWITCH_H:fall_capacitance | 25.08% | median 10% | **no** | ours 3.531899e-14 F, kit 2.823600e-14 F |
| kit | ANALOG_EN:capacitance | 18.78% | median 10% | **no** | ours 3.893944e-14 F, kit 3.278400e-14 F |
| kit | ANALOG_EN:rise_capacitance | 19.89% | median 10% | **no** | ours 3.974278e-14 F, kit 3.315000e-14 F |
| kit | ANALOG_EN:fall_capacitance | 17.64% | median 10% | **no** | ours 3.813611e-14 F, kit 3.241800e-14 F |
| kit | ENABLE_VDDIO:capacitance | 20.86% | median 10% | **no** | ours 6.281222e-14 F, kit 5.196900e-14 F |
| kit | ENABLE_VDDIO:rise_capacitance | 19.84% | median 10% | **no** | ours 6.294417e-14 F, kit 5.252500e-14 F |
| kit | ENABLE_VDDIO:fall_capacitance | 21.92% | median 10% | **no** | ours 6.268028e-14 F, kit 5.141300e-14 F |
| kit | ANALOG_SEL:capacitance | 54.45% | median 10% | **no** | ours 2.588782e-14 F, kit 1.676100e-14 F |
| kit | ANALOG_SEL:rise_capacitance | 54.88% | median 10% | **no** | ours 2.608231e-14 F, kit 1.684000e-14 F |
| kit | ANALOG_SEL:fall_capacitance | 54.03% | median 10% | **no** | ours 2.569333e-14 F, kit 1.668100e-14 F |
| kit | OUT:capacitance | 17.89% | median 10% | **no** | ours 4.337398e-14 F, kit 3.679300e-14 F |
| kit | OUT:rise_capacitance | 20.15% | median 10% | **no** | ours 4.495889e-14 F, kit 3.741800e-14 F |
| kit | OUT:fall_capacitance | 15.54% | median 10% | **no** | ours 4.178907e-14 F, kit 3.616700e-14 F |
| kit | ENABLE_INP_H:capacitance | 0.35% | median 10% | yes | ours 1.234654e-14 F, kit 1.230400e-14 F |
| kit | ENABLE_INP_H:rise_capacitance | 1.90% | median 10% | yes | ours 1.236404e-14 F, kit 1.260300e-14 F |
| kit | ENABLE_INP_H:fall_capacitance | 2.69% | median 10% | yes | ours 1.232904e-14 F, kit 1.200600e-14 F |
| kit | VTRIP_SEL:capacitance | 19.20% | median 10% | **no** | ours 8.015917e-15 F, kit 6.725000e-15 F |
| kit | VTRIP_SEL:rise_capacitance | 24.39% | median 10% | **no** | ours 8.592963e-15 F, kit 6.908000e-15 F |
| kit | VTRIP_SEL:fall_capacitance | 13.69% | median 10% | **no** | ours 7.438870e-15 F, kit 6.543000e-15 F |
| kit | ANALOG_POL:capacitance | 31.31% | median 10% | **no** | ours 2.321227e-14 F, kit 1.767700e-14 F |
| kit | ANALOG_POL:rise_capacitance | 30.96% | median 10% | **no** | ours 2.326250e-14 F, kit 1.776300e-14 F |
| kit | ANALOG_POL:fall_capacitance | 31.66% | median 10% | **no** | ours 2.316204e-14 F, kit 1.759200e-14 F |
| kit | IB_MODE_SEL:capacitance | 9.79% | median 10% | yes | ours 5.864014e-15 F, kit 5.341000e-15 F |
| kit | IB_MODE_SEL:rise_capacitance | 12.89% | median 10% | **no** | ours 6.211009e-15 F, kit 5.502000e-15 F |
| kit | IB_MODE_SEL:fall_capacitance | 6.53% | median 10% | yes | ours 5.517019e-15 F, kit 5.179000e-15 F |
| kit | HLD_H_N:capacitance | 37.78% | median 10% | **no** | ours 7.373914e-15 F, kit 5.352000e-15 F |
| kit | HLD_H_N:rise_capacitance | 28.61% | median 10% | **no** | ours 7.266616e-15 F, kit 5.650000e-15 F |
| kit | HLD_H_N:fall_capacitance | 48.05% | median 10% | **no** | ours 7.481212e-15 F, kit 5.053000e-15 F |
| kit | OE_N:capacitance | 12.19% | median 10% | **no** | ours 2.793407e-14 F, kit 2.489800e-14 F |
| kit | OE_N:rise_capacitance | 15.80% | median 10% | **no** | ours 2.918806e-14 F, kit 2.520500e-14 F |
| kit | OE_N:fall_capacitance | 11.08% | median 10% | **no** | ours 2.668009e-14 F, kit 2.401900e-14 F |
| kit | INP_DIS:capacitance | 14.72% | median 10% | **no** | ours 7.616208e-15 F, kit 6.639000e-15 F |
| kit | INP_DIS:rise_capacitance | 20.19% | median 10% | **no** | ours 8.198296e-15 F, kit 6.821000e-15 F |
| kit | INP_DIS:fall_capacitance | 8.92% | median 10% | yes | ours 7.034120e-15 F, kit 6.458000e-15 F |
| kit | ENABLE_H:capacitance | 13.69% | median 10% | **no** | ours 2.067856e-14 F, kit 1.818900e-14 F |
| kit | ENABLE_H:rise_capacitance | 12.87% | median 10% | **no** | ours 2.157167e-14 F, kit 1.911200e-14 F |
| kit | ENABLE_H:fall_capacitance | 14.60% | median 10% | **no** | ours 1.978545e-14 F, kit 1.726500e-14 F |
| kit | ENABLE_VDDA_H:capacitance | 25.74% | median 10% | **no** | ours 4.150581e-14 F, kit 3.301000e-14 F |
| kit | ENABLE_VDDA_H:rise_capacitance | 25.75% | median 10% | **no** | ours 4.161394e-14 F, kit 3.309300e-14 F |
| kit | ENABLE_VDDA_H:fall_capacitance | 25.73% | median 10% | **no** | ours 4.139768e-14 F, kit 3.292700e-14 F |
| kit | HLD_OVR:capacitance | 18.98% | median 10% | **no** | ours 8.185759e-15 F, kit 6.880000e-15 F |
| kit | HLD_OVR:rise_capacitance | 23.30% | median 10% | **no** | ours 8.703815e-15 F, kit 7.059000e-15 F |
| kit | HLD_OVR:fall_capacitance | 14.43% | median 10% | **no** | ours 7.667704e-15 F, kit 6.701000e-15 F |
| kit | SLOW:capacitance | 26.99% | median 10% | **no** | ours 1.792644e-14 F, kit 1.411600e-14 F |
| kit | SLOW:rise_capacitance | 29.51% | median 10% | **no** | ours 1.844361e-14 F, kit 1.424100e-14 F |
| kit | SLOW:fall_capacitance | 24.44% | median 10% | **no** | ours 1.740926e-14 F, kit 1.399000e-14 F |
| kit | PAD:capacitance | 70.87% | median 10% | **no** | ours 1.909033e-12 F, kit 1.117215e-12 F |
| kit | PAD:rise_capacitance | 70.61% | median 10% | **no** | ours 1.906035e-12 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F |
| kit | PAD:fall_capacitance | 71.14% | median 10% | **no** | ours 1.912030e-12 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F |
| kit | AMUXBUS_A:capacitance | 11.02% | median 10% | **no** | ours 1.649033e-13 F, kit 1.485390e-13 F |
| kit | AMUXBUS_A:rise_capacitance | 10.71% | median 10% | **no** | ours 1.652354e-13 F, kit 1.492510e-13 F |
| kit | AMUXBUS_A:fall_capacitance | 11.33% | median 10% | **no** | ours 1.645712e-13 F, kit 1.478270e-13 F |
| kit | AMUXBUS_B:capacitance | 10.76% | median 10% | **no** | ours 1.569109e-13 F, kit 1.416640e-13 F |
| kit | AMUXBUS_B:rise_capacitance | 10.47% | median 10% | **no** | ours 1.572480e-13 F, kit 1.423390e-13 F |
| kit | AMUXBUS_B:fall_capacitance | 11.05% | median 10% | **no** | ours 1.565737e-13 F, kit 1.409890e-13 F |
| kit | DM[2]:capacitance | 19.25% | median 10% | **no** | ours 7.678481e-15 F, kit 6.439000e-15 F |
| kit | DM[2]:rise_capacitance | 24.60% | median 10% | **no** | ours 8.253778e-15 F, kit 6.624000e-15 F |
| kit | DM[2]:fall_capacitance | 13.56% | median 10% | **no** | ours 7.103185e-15 F, kit 6.255000e-15 F |
| kit | DM[1]:capacitance | 47.92% | median 10% | **no** | ours 6.913648e-15 F, kit 4.674000e-15 F |
| kit | DM[1]:rise_capacitance | 59.32% | median 10% | **no** | ours 7.702935e-15 F, kit 4.835000e-15 F |
| kit | DM[1]:fall_capacitance | 35.67% | median 10% | **no** | ours 6.124361e-15 F, kit 4.514000e-15 F |
| kit | DM[0]:capacitance | 64.21% | median 10% | **no** | ours 1.039630e-14 F, kit 6.331000e-15 F |
| kit | DM[0]:rise_capacitance | 68.28% | median 10% | **no** | ours 1.096333e-14 F, kit 6.515000e-15 F |
| kit | DM[0]:fall_capacitance | 59.90% | median 10% | **no** | ours 9.829259e-15 F, kit 6.147000e-15 F |
| kit | PAD<-OUT:cell_rise | 3.04% | median 10% | yes | 49 kit points at the kit's external loads; mean signed error +1.2% |
| kit | PAD<-OUT:cell_fall | 6.78% | median 10% | yes | 49 kit points at the kit's external loads; mean signed error +6.0% |
| kit | PAD<-OUT:rise_transition | 3.10% | median 10% | yes | 49 kit points at the kit's external loads; mean signed error +0.3% |
| kit | PAD<-OUT:fall_transition | 14.60% | median 10% | **no** | 49 kit points at the kit's external loads; mean signed error +9.9% |
| kit | PAD<-OUT:timing_sense | 0.00% | same as the kit | yes | ours positive_unate, kit positive_unate |

## Left out of the released library

- ENABLE_VSWITCH_H:capacitance
- ENABLE_VSWITCH_H:rise_capacitance
- ENABLE_VSWITCH_H:fall_capacitance
- ANALOG_EN:capacitance
- ANALOG_EN:rise_capacitance
- ANALOG_EN:fall_capacitance
- ENABLE_VDDIO:capacitance
- ENABLE_VDDIO:rise_capacitance
- ENABLE_VDDIO:fall_capacitance
- ANALOG_SEL:capacitance
- ANALOG_SEL:rise_capacitance
- ANALOG_SEL:fall_capacitance
- OUT:capacitance
- OUT:rise_capacitance
- OUT:fall_capacitance
- VTRIP_SEL:capacitance
- VTRIP_SEL:rise_capacitance
- VTRIP_SEL:fall_capacitance
- ANALOG_POL:capacitance
- ANALOG_POL:rise_capacitance
- ANALOG_POL:fall_capacitance
- IB_MODE_SEL:rise_capacitance
- HLD_H_N:capacitance
- HLD_H_N:rise_capacitance
- HLD_H_N:fall_capacitance
- OE_N:capacitance
- OE_N:rise_capacitance
- OE_N:fall_capacitance
- INP_DIS:capacitance
- INP_DIS:rise_capacitance
- ENABLE_H:capacitance
- ENABLE_H:rise_capacitance
- ENABLE_H:fall_capacitance
- ENABLE_VDDA_H:capacitance
- ENABLE_VDDA_H:rise_capacitance
- ENABLE_VDDA_H:fall_capacitance
- HLD_OVR:capacitance
- HLD_OVR:rise_capacitance
- HLD_OVR:fall_capacitance
- SLOW:capacitance
- SLOW:rise_capacitance
- SLOW:fall_capacitance
- PAD:capacitance
- PAD:rise_capacitance
- PAD:fall_capacitance
- AMUXBUS_A:capacitance
- AMUXBUS_A:rise_capacitance
- AMUXBUS_A:fall_capacitance
- AMUXBUS_B:capacitance
- AMUXBUS_B:rise_capacitance
- AMUXBUS_B:fall_capacitance
- DM[2]:capacitance
- DM[2]:rise_capacitance
- DM[2]:fall_capacitance
- DM[1]:capacitance
- DM[1]:rise_capacitance
- DM[1]:fall_capacitance
- DM[0]:capacitance
- DM[0]:rise_capacitance
- DM[0]:fall_capacitance
- PAD<-OUT:cell_fall (passed, left out with PAD<-OUT:fall_transition)
- PAD<-OUT:fall_transition
- cell sky130_fd_io__top_gpiov2 (whole): 21 of 22 pins lack a released capacitance: ENABLE_VSWITCH_H (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ANALOG_EN (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ENABLE_VDDIO (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ANALOG_SEL (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); OUT (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); VTRIP_SEL (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ANALOG_POL (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); IB_MODE_SEL (rise_capacitance: left out by a failed check); HLD_H_N (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); OE_N (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); INP_DIS (capacitance, rise_capacitance: left out by a failed check); ENABLE_H (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ENABLE_VDDA_H (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); HLD_OVR (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); SLOW (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); PAD (capacitance: left out by a failed check); AMUXBUS_A (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); AMUXBUS_B (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); DM[2] (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); DM[1] (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); DM[0] (capacitance, rise_capacitance, fall_capacitance: left out by a failed check)
