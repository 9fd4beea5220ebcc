# napin report: sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `plain`

Made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at commit `58621c6`: 53 ngspice runs (0 reused from the deck-hash cache of the same work folder).

## Settings as run (read from the kit)

- kit Liberty: `/opt/pdk/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` (header read; its tables only compared against)
- model section `tt` of combined/sky130.lib.spice, 25 C
- supplies (voltage_map): VCCD 1.8 V, VCCHIB 1.8 V, VDDA 3.3 V, VDDIO 3.3 V, VDDIO_Q 3.3 V, VSS 0 V, VSSA 0 V, VSSD 0 V, VSSIO 0 V, VSSIO_Q 0 V, VSWITCH 3.3 V
- thresholds: input 50/50 %, output 50/50 %, slew 20-80 % (rise) 20-80 % (fall), slew_derate_from_library 1
- units: time 1e-9 s, capacitance 1e-12 F
- capacitance ramp (0-100 %): 1000.0 ps (a stated input: the result depends on it; see the ramp sweep below)
- simulated netlist: `$NAPIN_WORK/netlists/sky130_fd_io__top_gpiov2.plain.flat.spice`; the independent check includes `/opt/pdk/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice` as written
- netlist class `plain`: the kit's SPICE netlist, flattened; it carries no junction areas, no wiring and no capacitor
- operating point: ngspice's DC operating point
- devices simulated: 71 sky130_fd_pr__nfet_01v8, 34 sky130_fd_pr__nfet_01v8_lvt, 34 sky130_fd_pr__nfet_05v0_nvt, 446 sky130_fd_pr__nfet_g5v0d10v5, 15 sky130_fd_pr__pfet_01v8, 60 sky130_fd_pr__pfet_01v8_hvt, 349 sky130_fd_pr__pfet_g5v0d10v5, 131 sky130_fd_pr__res_generic_m1, 78 sky130_fd_pr__res_generic_m2, 2 sky130_fd_pr__res_generic_m3, 1 sky130_fd_pr__res_generic_m4, 37 sky130_fd_pr__res_generic_po

## Kit findings

- substitution, printed on every run: Xipath_q0.XI120.Xggnfet6_q0.XI1: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (sky130_fd_io uses this ESD nfet at W=5.4 L=0.6 (subckts sky130_fd_io__signal_5_sym_hv_local_5term and sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd), but the only bin of its model in combined/sky130.lib.spice (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0) starts at W=17.495 um, and ngspice stops with "could not find a valid modelname". The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.4 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).)
- substitution, printed on every run: Xipath_q0.XI120.Xggnfet1_q0.XI1: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (sky130_fd_io uses this ESD nfet at W=5.4 L=0.6 (subckts sky130_fd_io__signal_5_sym_hv_local_5term and sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd), but the only bin of its model in combined/sky130.lib.spice (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0) starts at W=17.495 um, and ngspice stops with "could not find a valid modelname". The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.4 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).)

## First-stage devices (napin's netlist reader)

- PAD (32 nets reached through resistors):
  - gate: Xipath_q0.XI106.XI88.XI544 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.8 m=2
  - gate: Xipath_q0.XI106.XI88.XI545 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.8 m=2
  - gate: Xipath_q0.XI106.XI88.XI543 sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.8 m=2
  - gate: Xipath_q0.XI106.Xbuf_q0.XI591 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.8 m=6
  - gate: Xipath_q0.XI106.Xbuf_q0.XI587 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.8 m=5
  - gate: Xipath_q0.XI106.Xbuf_q0.XI629 sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.8 m=1
  - gate: Xipath_q0.XI106.Xbuf_q0.XI631 sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.8 m=1
  - diffusion: 28 x sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.6 in sky130_fd_io__com_pddrvr_unit_2_5
  - diffusion: 1 x sky130_fd_pr__pfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__com_pudrvr_strong_slow
  - diffusion: 1 x sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 in sky130_fd_io__com_pudrvr_weak
  - diffusion: 1 x sky130_fd_pr__pfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__com_pudrvr_weak
  - diffusion: 1 x sky130_fd_pr__nfet_g5v0d10v5 W=3 L=1 in sky130_fd_io__gpio_ovtv2_buf_localesd
  - diffusion: 1 x sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.6 in sky130_fd_io__gpio_pddrvr_strong_slow
  - diffusion: 1 x sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.6 in sky130_fd_io__gpio_pddrvr_weak
  - diffusion: 28 x sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.6 in sky130_fd_io__gpio_pudrvr_unit_2_5
  - diffusion: 2 x sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 in sky130_fd_io__gpiov2_amux
  - diffusion: 2 x sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 in sky130_fd_io__gpiov2_amux
  - diffusion: 8 x sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__gpiov2_amux_switch
  - diffusion: 4 x sky130_fd_pr__pfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__gpiov2_amux_switch
  - diffusion: 2 x sky130_fd_pr__nfet_g5v0d10v5 W=5.4 L=0.6 in sky130_fd_io__signal_5_sym_hv_local_5term
  - resistor: 1 x sky130_fd_pr__res_generic_po W=2 L=2 in sky130_fd_io__com_res_strong_slow
  - resistor: 1 x sky130_fd_pr__res_generic_po W=2 L=3 in sky130_fd_io__com_res_strong_slow
  - resistor: 1 x sky130_fd_pr__res_generic_po W=2 L=5 in sky130_fd_io__com_res_strong_slow
  - resistor: 4 x sky130_fd_pr__res_generic_po W=0.8 L=1.5 in sky130_fd_io__com_res_weak
  - resistor: 1 x sky130_fd_pr__res_generic_po W=0.8 L=12 in sky130_fd_io__com_res_weak
  - resistor: 1 x sky130_fd_pr__res_generic_po W=0.8 L=50 in sky130_fd_io__com_res_weak
  - resistor: 2 x sky130_fd_pr__res_generic_po W=0.8 L=6 in sky130_fd_io__com_res_weak
  - resistor: 2 x sky130_fd_pr__res_generic_po W=2 L=10.07 in sky130_fd_io__res250only_small
  - resistor: 14 x sky130_fd_pr__res_generic_po W=2 L=3.15 in sky130_fd_io__res75only_small
  - resistor: 2 x sky130_fd_pr__res_generic_m1 W=0.66 L=0.01 in sky130_fd_io__tk_em1o
  - resistor: 12 x sky130_fd_pr__res_generic_m1 W=0.66 L=0.01 in sky130_fd_io__tk_em1s
  - resistor: 1 x sky130_fd_pr__res_generic_m3 W=1.07 L=0.035 in sky130_fd_io__top_gpiov2
  - resistor: 1 x sky130_fd_pr__res_generic_m3 W=12.37 L=0.035 in sky130_fd_io__top_gpiov2
  - resistor: 1 x sky130_fd_pr__res_generic_m4 W=12.35 L=0.035 in sky130_fd_io__top_gpiov2
- OUT (1 nets reached through resistors):
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI43.XMIN1 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI43.XMIP1 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - gate: Xopath_q0.Xopath_q0.Xdatoe_q0.Xdat_ls_q0.XI34 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=2
  - gate: Xopath_q0.Xopath_q0.Xdatoe_q0.Xdat_ls_q0.XI32 sky130_fd_pr__pfet_01v8_hvt W=3 L=0.25 m=1

## Pin capacitance (napin, plain netlist) and reference (plain netlist as written)

| pin | rise | fall | reference rise | reference fall | condition |
|---|---|---|---|---|---|
| PAD | 590.57 fF | 588.75 fF | 590.51 fF | 588.70 fF | output driver disabled (OE_N=1, OUT=0); other pins per the arc's when and the static pins |
| OUT | 12.26 fF | 10.75 fF | 12.26 fF | 10.75 fF | drive mode (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) with 1.000000000e-12 F on PAD |

index_2 of the tables is the external load plus napin's PAD capacitance, 589.66 fF.

### PAD capacitance against the ramp (0-100 %) of the charging source

| ramp | rise | fall | mean |
|---|---|---|---|
| 10.0 ps | 253.01 fF | 255.76 fF | 254.38 fF |
| 100.0 ps | 410.72 fF | 436.23 fF | 423.47 fF |
| 1000.0 ps | 590.57 fF | 588.75 fF | 589.66 fF |
| 5000.0 ps | 648.19 fF | 629.79 fF | 638.99 fF |

Only the value at the main ramp is written to Liberty and checked against an independent run; the others are evidence for the kit finding that the charge-based value depends on the ramp (part of PAD's capacitance sits behind its series resistors) and have no independent check (on the unmet list).

## Reference points (class netlist as written, .meas) against the written tables

| point | input transition | load | cell_rise ref | cell_fall ref | rise_transition ref | fall_transition ref | sense |
|---|---|---|---|---|---|---|---|
| unseen | 400.0 ps | 0.05 pF | 1926.5 ps | 2031.2 ps | 611.7 ps | 546.0 ps | positive_unate |
| unseen | 1300.0 ps | 0.70 pF | 2332.8 ps | 2620.7 ps | 739.5 ps | 689.4 ps | positive_unate |
| unseen | 300.0 ps | 7.00 pF | 3086.3 ps | 3243.4 ps | 1027.7 ps | 1268.8 ps | positive_unate |
| unseen | 800.0 ps | 150.00 pF | 12027.4 ps | 10015.6 ps | 13471.6 ps | 6996.6 ps | positive_unate |
| unseen | 100.0 ps | 470.00 pF | 30241.6 ps | 19533.5 ps | 38579.6 ps | 19222.5 ps | positive_unate |
| unseen | 1300.0 ps | 300.00 pF | 20621.2 ps | 14868.8 ps | 25431.8 ps | 12951.6 ps | positive_unate |
| used to choose the grid | 100.0 ps | 0.30 pF | 1953.0 ps | 2025.2 ps | 678.8 ps | 636.1 ps | positive_unate |
| used to choose the grid | 250.0 ps | 2.00 pF | 2540.8 ps | 2598.9 ps | 848.6 ps | 787.3 ps | positive_unate |
| used to choose the grid | 1000.0 ps | 13.00 pF | 3639.5 ps | 4126.9 ps | 1486.9 ps | 2056.7 ps | positive_unate |
| used to choose the grid | 700.0 ps | 40.00 pF | 5379.1 ps | 6102.8 ps | 3981.4 ps | 3320.9 ps | positive_unate |
| used to choose the grid | 1200.0 ps | 370.00 pF | 24509.9 ps | 17045.2 ps | 30754.1 ps | 15613.8 ps | positive_unate |

Points marked as used were seen when the load grid was chosen; the unseen ones were fixed by a written rule (the pad's configuration) before any result at them. Each arc verdict below gives its worst error over all points and over the unseen points alone.

## Verdicts

| check | entry | figure | limit | pass | detail |
|---|---|---|---|---|---|
| independent | PAD:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 5.896616e-13 F, reference 5.896080e-13 F, error 5.361620e-17 F |
| independent | PAD:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 5.905707e-13 F, reference 5.905140e-13 F, error 5.670710e-17 F |
| independent | PAD:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 5.887525e-13 F, reference 5.887020e-13 F, error 5.052530e-17 F |
| independent | OUT:capacitance | 0.02% | 5% or 2e-16 F | yes | ours 1.150731e-14 F, reference 1.150505e-14 F, error 2.264810e-18 F |
| independent | OUT:rise_capacitance | 0.03% | 5% or 2e-16 F | yes | ours 1.226472e-14 F, reference 1.226110e-14 F, error 3.622220e-18 F |
| independent | OUT:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.074991e-14 F, reference 1.074900e-14 F, error 9.074100e-19 F |
| independent | PAD<-OUT:cell_rise | 1.92% | 5% or 2e-12 s | yes | worst of 11 points at (7.0000e-10 s, 4.0000e-11 F) [used to choose the grid]: ours 5.275918e-9 s, reference 5.379136e-9 s, error -1.032180e-10 s (0.38 of the allowed); over the 6 unseen points alone: 1.68% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 2.096683e-8 s, reference 2.062120e-8 s, error 3.456260e-10 s (0.34 of the allowed)) |
| independent | PAD<-OUT:cell_fall | 0.94% | 5% or 2e-12 s | yes | worst of 11 points at (1.3000e-9 s, 3.0000e-10 F): ours 1.500893e-8 s, reference 1.486877e-8 s, error 1.401600e-10 s (0.19 of the allowed); over the 6 unseen points alone: 0.94% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 1.500893e-8 s, reference 1.486877e-8 s, error 1.401600e-10 s (0.19 of the allowed)) |
| independent | PAD<-OUT:rise_transition | 2.51% | 5% or 2e-12 s | yes | worst of 11 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.053523e-9 s, reference 1.027738e-9 s, error 2.578453e-11 s (0.50 of the allowed); over the 6 unseen points alone: 2.51% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.053523e-9 s, reference 1.027738e-9 s, error 2.578453e-11 s (0.50 of the allowed)) |
| independent | PAD<-OUT:fall_transition | 1.65% | 5% or 2e-12 s | yes | worst of 11 points at (1.0000e-9 s, 1.3000e-11 F) [used to choose the grid]: ours 2.022790e-9 s, reference 2.056683e-9 s, error -3.389300e-11 s (0.33 of the allowed); over the 6 unseen points alone: 1.13% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.283085e-9 s, reference 1.268768e-9 s, error 1.431731e-11 s (0.23 of the allowed)) |
| independent | PAD<-OUT:timing_sense | 0.00% | 0 reference points with another sense | yes | written positive_unate matches every reference waveform |
| kit | OUT:capacitance | 68.72% | median 25% | **no** | ours 1.150731e-14 F, kit 3.679300e-14 F |
| kit | OUT:rise_capacitance | 67.22% | median 25% | **no** | ours 1.226472e-14 F, kit 3.741800e-14 F |
| kit | OUT:fall_capacitance | 70.28% | median 25% | **no** | ours 1.074991e-14 F, kit 3.616700e-14 F |
| kit | PAD:capacitance | 47.22% | median 25% | **no** | ours 5.896616e-13 F, kit 1.117215e-12 F |
| kit | PAD:rise_capacitance | 47.14% | median 25% | **no** | ours 5.905707e-13 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F |
| kit | PAD:fall_capacitance | 47.30% | median 25% | **no** | ours 5.887525e-13 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F |
| kit | PAD<-OUT:cell_rise | 31.17% | median 25% | **no** | 49 kit points at the kit's external loads; mean signed error -30.5% |
| kit | PAD<-OUT:cell_fall | 30.95% | median 25% | **no** | 49 kit points at the kit's external loads; mean signed error -28.4% |
| kit | PAD<-OUT:rise_transition | 34.88% | median 25% | **no** | 49 kit points at the kit's external loads; mean signed error -32.8% |
| kit | PAD<-OUT:fall_transition | 22.73% | median 25% | yes | 49 kit points at the kit's external loads; mean signed error -17.4% |
| kit | PAD<-OUT:timing_sense | 0.00% | same as the kit | yes | ours positive_unate, kit positive_unate |

## Left out of the released library

- OUT:capacitance
- OUT:rise_capacitance
- OUT:fall_capacitance
- PAD:capacitance
- PAD:rise_capacitance
- PAD:fall_capacitance
- PAD<-OUT:cell_rise
- PAD<-OUT:rise_transition
- PAD<-OUT:cell_fall
- PAD<-OUT:fall_transition (passed, left out with PAD<-OUT:cell_fall)
- PAD<-OUT (whole arc: no table left)
- cell sky130_fd_io__top_gpiov2 (whole): 22 of 22 pins lack a released capacitance: ENABLE_VSWITCH_H (capacitance, rise_capacitance, fall_capacitance: not measured); ANALOG_EN (capacitance, rise_capacitance, fall_capacitance: not measured); ENABLE_VDDIO (capacitance, rise_capacitance, fall_capacitance: not measured); ANALOG_SEL (capacitance, rise_capacitance, fall_capacitance: not measured); OUT (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ENABLE_INP_H (capacitance, rise_capacitance, fall_capacitance: not measured); VTRIP_SEL (capacitance, rise_capacitance, fall_capacitance: not measured); ANALOG_POL (capacitance, rise_capacitance, fall_capacitance: not measured); IB_MODE_SEL (capacitance, rise_capacitance, fall_capacitance: not measured); HLD_H_N (capacitance, rise_capacitance, fall_capacitance: not measured); OE_N (capacitance, rise_capacitance, fall_capacitance: not measured); INP_DIS (capacitance, rise_capacitance, fall_capacitance: not measured); ENABLE_H (capacitance, rise_capacitance, fall_capacitance: not measured); ENABLE_VDDA_H (capacitance, rise_capacitance, fall_capacitance: not measured); HLD_OVR (capacitance, rise_capacitance, fall_capacitance: not measured); SLOW (capacitance, rise_capacitance, fall_capacitance: not measured); PAD (capacitance: left out by a failed check); AMUXBUS_A (capacitance, rise_capacitance, fall_capacitance: not measured); AMUXBUS_B (capacitance, rise_capacitance, fall_capacitance: not measured); DM[2] (capacitance, rise_capacitance, fall_capacitance: not measured); DM[1] (capacitance, rise_capacitance, fall_capacitance: not measured); DM[0] (capacitance, rise_capacitance, fall_capacitance: not measured)
