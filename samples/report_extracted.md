# napin report: sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `extracted`

Made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted` at commit `58621c6`: 53 ngspice runs (0 reused from the deck-hash cache of the same work folder).

## Settings as run (read from the kit)

- kit Liberty: `/opt/pdk/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` (header read; its tables only compared against)
- model section `tt` of combined/sky130.lib.spice, 25 C
- supplies (voltage_map): VCCD 1.8 V, VCCHIB 1.8 V, VDDA 3.3 V, VDDIO 3.3 V, VDDIO_Q 3.3 V, VSS 0 V, VSSA 0 V, VSSD 0 V, VSSIO 0 V, VSSIO_Q 0 V, VSWITCH 3.3 V
- thresholds: input 50/50 %, output 50/50 %, slew 20-80 % (rise) 20-80 % (fall), slew_derate_from_library 1
- units: time 1e-9 s, capacitance 1e-12 F
- capacitance ramp (0-100 %): 1000.0 ps (a stated input: the result depends on it; see the ramp sweep below)
- simulated netlist: `$NAPIN_WORK/netlists/sky130_fd_io__top_gpiov2.extracted.flat.spice`; the independent check includes `$NAPIN_WORK/extract/2fc2b75e6ba62f944410644f102a03ec28f2d0f8892fa72ebce84ec83ebb5705/sky130_fd_io__top_gpiov2__flat.spice` as written
- netlist class `extracted`: a flat Magic extraction of the kit's layout: devices with junction areas and perimeters, wiring capacitance to substrate and between nets, and the drawn resistors (poly, and the metal resistor shapes). Wire resistance is not extracted: this Magic build crashes on `extresist` and `extract do resistance` (on the unmet list)
- operating point: every deck's .spiceinit adds `optran 0 0 0 1n 300n 0`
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
  - log x1: Warning: cell <sky130_fd_io__res75only_small> from file sky130_fd_io__res75only_small.mag is not writeable
- fix-up: 7437 capacitors of value zero dropped (11085 kept)
- fix-up: nodes touched by capacitors only: none (Magic's `ext2spice resistor tee on` puts each metal resistor's body capacitance on the node between its two halves; any such node left would fail the run)
- fix-up: MOSFETs in parallel merged, as `m` with the mean junction areas and perimeters: 1799 -> 963 (374 groups; 3 devices left unmerged because a perimeter is below W). The independent check runs Magic's netlist without this merge.
- ports are mapped to deck nodes by name (the layout's port order differs from the schematic's)

## First-stage devices (napin's netlist reader)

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
- OUT (1 nets reached through resistors):
  - gate: X173 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: X193 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=2
  - gate: X717 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - gate: X1237 sky130_fd_pr__pfet_01v8_hvt W=3 L=0.25 m=1

## Pin capacitance (napin, extracted netlist) and reference (extracted netlist as written)

| pin | rise | fall | reference rise | reference fall | condition |
|---|---|---|---|---|---|
| PAD | 1906.79 fF | 1912.04 fF | 1906.67 fF | 1911.94 fF | output driver disabled (OE_N=1, OUT=0); other pins per the arc's when and the static pins |
| OUT | 44.94 fF | 41.78 fF | 44.94 fF | 41.78 fF | drive mode (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) with 1.000000000e-12 F on PAD |

index_2 of the tables is the external load plus napin's PAD capacitance, 1909.42 fF.

### PAD capacitance against the ramp (0-100 %) of the charging source

| ramp | rise | fall | mean |
|---|---|---|---|
| 10.0 ps | 1224.17 fF | 1234.21 fF | 1229.19 fF |
| 100.0 ps | 1592.24 fF | 1607.32 fF | 1599.78 fF |
| 1000.0 ps | 1906.79 fF | 1912.04 fF | 1909.42 fF |
| 5000.0 ps | 2020.68 fF | 1985.23 fF | 2002.95 fF |

Only the value at the main ramp is written to Liberty and checked against an independent run; the others are evidence for the kit finding that the charge-based value depends on the ramp (part of PAD's capacitance sits behind its series resistors) and have no independent check (on the unmet list).

## Reference points (class netlist as written, .meas) against the written tables

| point | input transition | load | cell_rise ref | cell_fall ref | rise_transition ref | fall_transition ref | sense |
|---|---|---|---|---|---|---|---|
| unseen | 400.0 ps | 0.05 pF | 3324.5 ps | 3775.4 ps | 1238.4 ps | 973.4 ps | positive_unate |
| unseen | 1300.0 ps | 0.70 pF | 3735.6 ps | 4350.9 ps | 1325.1 ps | 1040.3 ps | positive_unate |
| unseen | 300.0 ps | 7.00 pF | 4590.8 ps | 4858.4 ps | 1525.8 ps | 1643.3 ps | positive_unate |
| unseen | 800.0 ps | 150.00 pF | 14374.8 ps | 12782.3 ps | 14996.5 ps | 7187.6 ps | positive_unate |
| unseen | 100.0 ps | 470.00 pF | 34058.2 ps | 20518.8 ps | 42403.6 ps | 15473.9 ps | positive_unate |
| unseen | 1300.0 ps | 300.00 pF | 23974.6 ps | 17012.1 ps | 28291.9 ps | 10936.0 ps | positive_unate |
| used to choose the grid | 100.0 ps | 0.30 pF | 3343.8 ps | 3696.2 ps | 1275.3 ps | 1001.0 ps | positive_unate |
| used to choose the grid | 250.0 ps | 2.00 pF | 3933.9 ps | 4149.7 ps | 1425.1 ps | 1143.4 ps | positive_unate |
| used to choose the grid | 1000.0 ps | 13.00 pF | 5214.1 ps | 5847.3 ps | 1873.6 ps | 2387.0 ps | positive_unate |
| used to choose the grid | 700.0 ps | 40.00 pF | 7030.4 ps | 8141.7 ps | 4354.6 ps | 4282.5 ps | positive_unate |
| used to choose the grid | 1200.0 ps | 370.00 pF | 28213.3 ps | 18735.8 ps | 34160.6 ps | 12768.3 ps | positive_unate |

Points marked as used were seen when the load grid was chosen; the unseen ones were fixed by a written rule (the pad's configuration) before any result at them. Each arc verdict below gives its worst error over all points and over the unseen points alone.

## Verdicts

| check | entry | figure | limit | pass | detail |
|---|---|---|---|---|---|
| independent | PAD:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.909417e-12 F, reference 1.909305e-12 F, error 1.116670e-16 F |
| independent | PAD:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.906793e-12 F, reference 1.906670e-12 F, error 1.229290e-16 F |
| independent | PAD:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.912040e-12 F, reference 1.911940e-12 F, error 1.004040e-16 F |
| independent | OUT:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.335963e-14 F, reference 4.335775e-14 F, error 1.879630e-18 F |
| independent | OUT:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.493944e-14 F, reference 4.493760e-14 F, error 1.844440e-18 F |
| independent | OUT:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.177981e-14 F, reference 4.177790e-14 F, error 1.914810e-18 F |
| independent | PAD<-OUT:cell_rise | 1.66% | 5% or 2e-12 s | yes | worst of 11 points at (1.3000e-9 s, 3.0000e-10 F): ours 2.357637e-8 s, reference 2.397459e-8 s, error -3.982240e-10 s (0.33 of the allowed); over the 6 unseen points alone: 1.66% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 2.357637e-8 s, reference 2.397459e-8 s, error -3.982240e-10 s (0.33 of the allowed)) |
| independent | PAD<-OUT:cell_fall | 1.55% | 5% or 2e-12 s | yes | worst of 11 points at (8.0000e-10 s, 1.5000e-10 F): ours 1.258462e-8 s, reference 1.278231e-8 s, error -1.976900e-10 s (0.31 of the allowed); over the 6 unseen points alone: 1.55% (worst of 6 points at (8.0000e-10 s, 1.5000e-10 F): ours 1.258462e-8 s, reference 1.278231e-8 s, error -1.976900e-10 s (0.31 of the allowed)) |
| independent | PAD<-OUT:rise_transition | 2.43% | 5% or 2e-12 s | yes | worst of 11 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.562838e-9 s, reference 1.525816e-9 s, error 3.702220e-11 s (0.49 of the allowed); over the 6 unseen points alone: 2.43% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.562838e-9 s, reference 1.525816e-9 s, error 3.702220e-11 s (0.49 of the allowed)) |
| independent | PAD<-OUT:fall_transition | 1.21% | 5% or 2e-12 s | yes | worst of 11 points at (7.0000e-10 s, 4.0000e-11 F) [used to choose the grid]: ours 4.230540e-9 s, reference 4.282541e-9 s, error -5.200100e-11 s (0.24 of the allowed); over the 6 unseen points alone: 0.83% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.656947e-9 s, reference 1.643291e-9 s, error 1.365553e-11 s (0.17 of the allowed)) |
| independent | PAD<-OUT:timing_sense | 0.00% | 0 reference points with another sense | yes | written positive_unate matches every reference waveform |
| kit | OUT:capacitance | 17.85% | median 10% | **no** | ours 4.335963e-14 F, kit 3.679300e-14 F |
| kit | OUT:rise_capacitance | 20.10% | median 10% | **no** | ours 4.493944e-14 F, kit 3.741800e-14 F |
| kit | OUT:fall_capacitance | 15.52% | median 10% | **no** | ours 4.177981e-14 F, kit 3.616700e-14 F |
| kit | PAD:capacitance | 70.91% | median 10% | **no** | ours 1.909417e-12 F, kit 1.117215e-12 F |
| kit | PAD:rise_capacitance | 70.67% | median 10% | **no** | ours 1.906793e-12 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F |
| kit | PAD:fall_capacitance | 71.14% | median 10% | **no** | ours 1.912040e-12 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F |
| kit | PAD<-OUT:cell_rise | 2.81% | median 10% | yes | 49 kit points at the kit's external loads; mean signed error +1.3% |
| kit | PAD<-OUT:cell_fall | 6.79% | median 10% | yes | 49 kit points at the kit's external loads; mean signed error +6.0% |
| kit | PAD<-OUT:rise_transition | 3.17% | median 10% | yes | 49 kit points at the kit's external loads; mean signed error +0.5% |
| kit | PAD<-OUT:fall_transition | 14.66% | median 10% | **no** | 49 kit points at the kit's external loads; mean signed error +9.9% |
| kit | PAD<-OUT:timing_sense | 0.00% | same as the kit | yes | ours positive_unate, kit positive_unate |

## Left out of the released library

- OUT:capacitance
- OUT:rise_capacitance
- OUT:fall_capacitance
- PAD:capacitance
- PAD:rise_capacitance
- PAD:fall_capacitance
- PAD<-OUT:cell_fall (passed, left out with PAD<-OUT:fall_transition)
- PAD<-OUT:fall_transition
- cell sky130_fd_io__top_gpiov2 (whole): 22 of 22 pins lack a released capacitance: ENABLE_VSWITCH_H (capacitance, rise_capacitance, fall_capacitance: not measured); ANALOG_EN (capacitance, rise_capacitance, fall_capacitance: not measured); ENABLE_VDDIO (capacitance, rise_capacitance, fall_capacitance: not measured); ANALOG_SEL (capacitance, rise_capacitance, fall_capacitance: not measured); OUT (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ENABLE_INP_H (capacitance, rise_capacitance, fall_capacitance: not measured); VTRIP_SEL (capacitance, rise_capacitance, fall_capacitance: not measured); ANALOG_POL (capacitance, rise_capacitance, fall_capacitance: not measured); IB_MODE_SEL (capacitance, rise_capacitance, fall_capacitance: not measured); HLD_H_N (capacitance, rise_capacitance, fall_capacitance: not measured); OE_N (capacitance, rise_capacitance, fall_capacitance: not measured); INP_DIS (capacitance, rise_capacitance, fall_capacitance: not measured); ENABLE_H (capacitance, rise_capacitance, fall_capacitance: not measured); ENABLE_VDDA_H (capacitance, rise_capacitance, fall_capacitance: not measured); HLD_OVR (capacitance, rise_capacitance, fall_capacitance: not measured); SLOW (capacitance, rise_capacitance, fall_capacitance: not measured); PAD (capacitance: left out by a failed check); AMUXBUS_A (capacitance, rise_capacitance, fall_capacitance: not measured); AMUXBUS_B (capacitance, rise_capacitance, fall_capacitance: not measured); DM[2] (capacitance, rise_capacitance, fall_capacitance: not measured); DM[1] (capacitance, rise_capacitance, fall_capacitance: not measured); DM[0] (capacitance, rise_capacitance, fall_capacitance: not measured)
