# napin: the committed list of expected kit misses (check e). Each row
# names an entry whose median error against the kit's shipped table is
# past the specification's limit for its netlist class (25 % plain, 10 %
# extracted): the entry is left out of the released library and stands on
# the unmet list with its measured error. `napin run` fails when a run's
# kit misses differ from this list: a new miss fails, and so does a listed
# miss that now passes, until the list is shortened. Rows are read by
# crates/napin/src/verify/expected.rs.

# Filled from `napin run --pad sky130_fd_io__top_gpiov2` on 2026-12-17
# (both classes, every pin of [capacitance.pins]; commit 80c9f19 plus the
# uncommitted work of issue 7, which became commit 40bd838); each row's
# comment gives the median error that run measured and napin's and the
# kit's values. The run with the extracted class's 100 ns operating point
# (the next commit) missed exactly these entries again.

# plain: median 61.3 % against 25%; ours 1.091621e-14 F, kit 2.824100e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VSWITCH_H:capacitance"

# plain: median 61.2 % against 25%; ours 1.095874e-14 F, kit 2.824500e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VSWITCH_H:rise_capacitance"

# plain: median 61.5 % against 25%; ours 1.087369e-14 F, kit 2.823600e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VSWITCH_H:fall_capacitance"

# plain: median 84.5 % against 25%; ours 5.087782e-15 F, kit 3.278400e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_EN:capacitance"

# plain: median 83.4 % against 25%; ours 5.508000e-15 F, kit 3.315000e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_EN:rise_capacitance"

# plain: median 85.6 % against 25%; ours 4.667565e-15 F, kit 3.241800e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_EN:fall_capacitance"

# plain: median 84.9 % against 25%; ours 7.829199e-15 F, kit 5.196900e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VDDIO:capacitance"

# plain: median 84.7 % against 25%; ours 8.022019e-15 F, kit 5.252500e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VDDIO:rise_capacitance"

# plain: median 85.1 % against 25%; ours 7.636380e-15 F, kit 5.141300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VDDIO:fall_capacitance"

# plain: median 84.6 % against 25%; ours 2.588824e-15 F, kit 1.676100e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_SEL:capacitance"

# plain: median 84.5 % against 25%; ours 2.614222e-15 F, kit 1.684000e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_SEL:rise_capacitance"

# plain: median 84.6 % against 25%; ours 2.563426e-15 F, kit 1.668100e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_SEL:fall_capacitance"

# plain: median 68.7 % against 25%; ours 1.149852e-14 F, kit 3.679300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT:capacitance"

# plain: median 67.2 % against 25%; ours 1.225787e-14 F, kit 3.741800e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT:rise_capacitance"

# plain: median 70.3 % against 25%; ours 1.073917e-14 F, kit 3.616700e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT:fall_capacitance"

# plain: median 29.0 % against 25%; ours 8.734091e-15 F, kit 1.230400e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_INP_H:capacitance"

# plain: median 30.6 % against 25%; ours 8.741313e-15 F, kit 1.260300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_INP_H:rise_capacitance"

# plain: median 27.3 % against 25%; ours 8.726869e-15 F, kit 1.200600e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_INP_H:fall_capacitance"

# plain: median 45.1 % against 25%; ours 3.694616e-15 F, kit 6.725000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "VTRIP_SEL:capacitance"

# plain: median 42.1 % against 25%; ours 4.001444e-15 F, kit 6.908000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "VTRIP_SEL:rise_capacitance"

# plain: median 48.2 % against 25%; ours 3.387787e-15 F, kit 6.543000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "VTRIP_SEL:fall_capacitance"

# plain: median 85.6 % against 25%; ours 2.551773e-15 F, kit 1.767700e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_POL:capacitance"

# plain: median 85.3 % against 25%; ours 2.612102e-15 F, kit 1.776300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_POL:rise_capacitance"

# plain: median 85.8 % against 25%; ours 2.491444e-15 F, kit 1.759200e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ANALOG_POL:fall_capacitance"

# plain: median 30.8 % against 25%; ours 3.694472e-15 F, kit 5.341000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "IB_MODE_SEL:capacitance"

# plain: median 27.3 % against 25%; ours 4.001194e-15 F, kit 5.502000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "IB_MODE_SEL:rise_capacitance"

# plain: median 34.6 % against 25%; ours 3.387750e-15 F, kit 5.179000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "IB_MODE_SEL:fall_capacitance"

# plain: median 64.0 % against 25%; ours 8.953718e-15 F, kit 2.489800e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OE_N:capacitance"

# plain: median 61.6 % against 25%; ours 9.669167e-15 F, kit 2.520500e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OE_N:rise_capacitance"

# plain: median 65.7 % against 25%; ours 8.238269e-15 F, kit 2.401900e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OE_N:fall_capacitance"

# plain: median 44.4 % against 25%; ours 3.694588e-15 F, kit 6.639000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "INP_DIS:capacitance"

# plain: median 41.3 % against 25%; ours 4.001454e-15 F, kit 6.821000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "INP_DIS:rise_capacitance"

# plain: median 47.5 % against 25%; ours 3.387722e-15 F, kit 6.458000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "INP_DIS:fall_capacitance"

# plain: median 61.7 % against 25%; ours 1.264917e-14 F, kit 3.301000e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VDDA_H:capacitance"

# plain: median 61.6 % against 25%; ours 1.269692e-14 F, kit 3.309300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VDDA_H:rise_capacitance"

# plain: median 61.7 % against 25%; ours 1.260141e-14 F, kit 3.292700e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "ENABLE_VDDA_H:fall_capacitance"

# plain: median 46.3 % against 25%; ours 3.694602e-15 F, kit 6.880000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "HLD_OVR:capacitance"

# plain: median 43.3 % against 25%; ours 4.001556e-15 F, kit 7.059000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "HLD_OVR:rise_capacitance"

# plain: median 49.4 % against 25%; ours 3.387648e-15 F, kit 6.701000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "HLD_OVR:fall_capacitance"

# plain: median 73.8 % against 25%; ours 3.694611e-15 F, kit 1.411600e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "SLOW:capacitance"

# plain: median 71.9 % against 25%; ours 4.001417e-15 F, kit 1.424100e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "SLOW:rise_capacitance"

# plain: median 75.8 % against 25%; ours 3.387806e-15 F, kit 1.399000e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "SLOW:fall_capacitance"

# plain: median 47.2 % against 25%; ours 5.899217e-13 F, kit 1.117215e-12 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD:capacitance"

# plain: median 47.1 % against 25%; ours 5.911263e-13 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD:rise_capacitance"

# plain: median 47.3 % against 25%; ours 5.887172e-13 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD:fall_capacitance"

# plain: median 72.5 % against 25%; ours 4.081795e-14 F, kit 1.485390e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "AMUXBUS_A:capacitance"

# plain: median 72.6 % against 25%; ours 4.090783e-14 F, kit 1.492510e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "AMUXBUS_A:rise_capacitance"

# plain: median 72.4 % against 25%; ours 4.072808e-14 F, kit 1.478270e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "AMUXBUS_A:fall_capacitance"

# plain: median 71.2 % against 25%; ours 4.081795e-14 F, kit 1.416640e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "AMUXBUS_B:capacitance"

# plain: median 71.3 % against 25%; ours 4.090783e-14 F, kit 1.423390e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "AMUXBUS_B:rise_capacitance"

# plain: median 71.1 % against 25%; ours 4.072808e-14 F, kit 1.409890e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "AMUXBUS_B:fall_capacitance"

# plain: median 42.6 % against 25%; ours 3.694292e-15 F, kit 6.439000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "DM[2]:capacitance"

# plain: median 39.6 % against 25%; ours 4.001250e-15 F, kit 6.624000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "DM[2]:rise_capacitance"

# plain: median 45.8 % against 25%; ours 3.387333e-15 F, kit 6.255000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "DM[2]:fall_capacitance"

# plain: median 41.7 % against 25%; ours 3.692597e-15 F, kit 6.331000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "DM[0]:capacitance"

# plain: median 38.6 % against 25%; ours 3.997380e-15 F, kit 6.515000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "DM[0]:rise_capacitance"

# plain: median 44.9 % against 25%; ours 3.387815e-15 F, kit 6.147000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "DM[0]:fall_capacitance"

# plain: median 31.2 % against 25%; 49 kit points at the kit's external loads; mean signed error -30.5%
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:cell_rise"

# plain: median 30.9 % against 25%; 49 kit points at the kit's external loads; mean signed error -28.4%
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:cell_fall"

# plain: median 34.9 % against 25%; 49 kit points at the kit's external loads; mean signed error -32.8%
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:rise_transition"

# extracted: median 25.9 % against 10%; ours 3.554881e-14 F, kit 2.824100e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VSWITCH_H:capacitance"

# extracted: median 26.7 % against 10%; ours 3.578278e-14 F, kit 2.824500e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VSWITCH_H:rise_capacitance"

# extracted: median 25.1 % against 10%; ours 3.531485e-14 F, kit 2.823600e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VSWITCH_H:fall_capacitance"

# extracted: median 18.8 % against 10%; ours 3.893940e-14 F, kit 3.278400e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_EN:capacitance"

# extracted: median 19.9 % against 10%; ours 3.974278e-14 F, kit 3.315000e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_EN:rise_capacitance"

# extracted: median 17.6 % against 10%; ours 3.813602e-14 F, kit 3.241800e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_EN:fall_capacitance"

# extracted: median 20.9 % against 10%; ours 6.285398e-14 F, kit 5.196900e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VDDIO:capacitance"

# extracted: median 19.7 % against 10%; ours 6.289120e-14 F, kit 5.252500e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VDDIO:rise_capacitance"

# extracted: median 22.2 % against 10%; ours 6.281676e-14 F, kit 5.141300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VDDIO:fall_capacitance"

# extracted: median 54.5 % against 10%; ours 2.588782e-14 F, kit 1.676100e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_SEL:capacitance"

# extracted: median 54.9 % against 10%; ours 2.608241e-14 F, kit 1.684000e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_SEL:rise_capacitance"

# extracted: median 54.0 % against 10%; ours 2.569324e-14 F, kit 1.668100e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_SEL:fall_capacitance"

# extracted: median 17.9 % against 10%; ours 4.337356e-14 F, kit 3.679300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OUT:capacitance"

# extracted: median 20.2 % against 10%; ours 4.495815e-14 F, kit 3.741800e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OUT:rise_capacitance"

# extracted: median 15.5 % against 10%; ours 4.178898e-14 F, kit 3.616700e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OUT:fall_capacitance"

# extracted: median 19.2 % against 10%; ours 8.015894e-15 F, kit 6.725000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "VTRIP_SEL:capacitance"

# extracted: median 24.4 % against 10%; ours 8.592917e-15 F, kit 6.908000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "VTRIP_SEL:rise_capacitance"

# extracted: median 13.7 % against 10%; ours 7.438870e-15 F, kit 6.543000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "VTRIP_SEL:fall_capacitance"

# extracted: median 31.3 % against 10%; ours 2.321199e-14 F, kit 1.767700e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_POL:capacitance"

# extracted: median 31.0 % against 10%; ours 2.326213e-14 F, kit 1.776300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_POL:rise_capacitance"

# extracted: median 31.7 % against 10%; ours 2.316185e-14 F, kit 1.759200e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ANALOG_POL:fall_capacitance"

# extracted: median 12.9 % against 10%; ours 6.211000e-15 F, kit 5.502000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "IB_MODE_SEL:rise_capacitance"

# extracted: median 37.8 % against 10%; ours 7.375404e-15 F, kit 5.352000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "HLD_H_N:capacitance"

# extracted: median 28.6 % against 10%; ours 7.266566e-15 F, kit 5.650000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "HLD_H_N:rise_capacitance"

# extracted: median 48.1 % against 10%; ours 7.484242e-15 F, kit 5.053000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "HLD_H_N:fall_capacitance"

# extracted: median 12.2 % against 10%; ours 2.793403e-14 F, kit 2.489800e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OE_N:capacitance"

# extracted: median 15.8 % against 10%; ours 2.918796e-14 F, kit 2.520500e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OE_N:rise_capacitance"

# extracted: median 11.1 % against 10%; ours 2.668009e-14 F, kit 2.401900e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OE_N:fall_capacitance"

# extracted: median 14.7 % against 10%; ours 7.617306e-15 F, kit 6.639000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "INP_DIS:capacitance"

# extracted: median 20.2 % against 10%; ours 8.200602e-15 F, kit 6.821000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "INP_DIS:rise_capacitance"

# extracted: median 13.7 % against 10%; ours 2.067866e-14 F, kit 1.818900e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_H:capacitance"

# extracted: median 12.9 % against 10%; ours 2.157187e-14 F, kit 1.911200e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_H:rise_capacitance"

# extracted: median 14.6 % against 10%; ours 1.978545e-14 F, kit 1.726500e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_H:fall_capacitance"

# extracted: median 25.7 % against 10%; ours 4.150422e-14 F, kit 3.301000e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VDDA_H:capacitance"

# extracted: median 25.7 % against 10%; ours 4.160586e-14 F, kit 3.309300e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VDDA_H:rise_capacitance"

# extracted: median 25.7 % against 10%; ours 4.140258e-14 F, kit 3.292700e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "ENABLE_VDDA_H:fall_capacitance"

# extracted: median 19.0 % against 10%; ours 8.186019e-15 F, kit 6.880000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "HLD_OVR:capacitance"

# extracted: median 23.3 % against 10%; ours 8.704343e-15 F, kit 7.059000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "HLD_OVR:rise_capacitance"

# extracted: median 14.4 % against 10%; ours 7.667694e-15 F, kit 6.701000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "HLD_OVR:fall_capacitance"

# extracted: median 27.0 % against 10%; ours 1.792644e-14 F, kit 1.411600e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "SLOW:capacitance"

# extracted: median 29.5 % against 10%; ours 1.844361e-14 F, kit 1.424100e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "SLOW:rise_capacitance"

# extracted: median 24.4 % against 10%; ours 1.740926e-14 F, kit 1.399000e-14 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "SLOW:fall_capacitance"

# extracted: median 70.9 % against 10%; ours 1.909422e-12 F, kit 1.117215e-12 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD:capacitance"

# extracted: median 70.7 % against 10%; ours 1.906788e-12 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD:rise_capacitance"

# extracted: median 71.1 % against 10%; ours 1.912056e-12 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD:fall_capacitance"

# extracted: median 11.0 % against 10%; ours 1.649035e-13 F, kit 1.485390e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "AMUXBUS_A:capacitance"

# extracted: median 10.7 % against 10%; ours 1.652359e-13 F, kit 1.492510e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "AMUXBUS_A:rise_capacitance"

# extracted: median 11.3 % against 10%; ours 1.645712e-13 F, kit 1.478270e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "AMUXBUS_A:fall_capacitance"

# extracted: median 10.8 % against 10%; ours 1.569111e-13 F, kit 1.416640e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "AMUXBUS_B:capacitance"

# extracted: median 10.5 % against 10%; ours 1.572485e-13 F, kit 1.423390e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "AMUXBUS_B:rise_capacitance"

# extracted: median 11.1 % against 10%; ours 1.565737e-13 F, kit 1.409890e-13 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "AMUXBUS_B:fall_capacitance"

# extracted: median 19.2 % against 10%; ours 7.678481e-15 F, kit 6.439000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[2]:capacitance"

# extracted: median 24.6 % against 10%; ours 8.253778e-15 F, kit 6.624000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[2]:rise_capacitance"

# extracted: median 13.6 % against 10%; ours 7.103185e-15 F, kit 6.255000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[2]:fall_capacitance"

# extracted: median 47.9 % against 10%; ours 6.913653e-15 F, kit 4.674000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[1]:capacitance"

# extracted: median 59.3 % against 10%; ours 7.702935e-15 F, kit 4.835000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[1]:rise_capacitance"

# extracted: median 35.7 % against 10%; ours 6.124370e-15 F, kit 4.514000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[1]:fall_capacitance"

# extracted: median 64.2 % against 10%; ours 1.039630e-14 F, kit 6.331000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[0]:capacitance"

# extracted: median 68.3 % against 10%; ours 1.096333e-14 F, kit 6.515000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[0]:rise_capacitance"

# extracted: median 59.9 % against 10%; ours 9.829259e-15 F, kit 6.147000e-15 F
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "DM[0]:fall_capacitance"

# extracted: median 14.7 % against 10%; 49 kit points at the kit's external loads; mean signed error +9.9%
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD<-OUT:fall_transition"
