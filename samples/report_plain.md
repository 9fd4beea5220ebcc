# napin report: sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `plain`

Made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at commit `18f5d19`: 67 ngspice runs (59 reused from the deck-hash cache of the same work folder).

## Settings as run (read from the kit)

- kit Liberty: `/opt/pdk/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` (header read; its tables only compared against)
- model section `tt` of combined/sky130.lib.spice, 25 C
- supplies (voltage_map): VCCD 1.8 V, VCCHIB 1.8 V, VDDA 3.3 V, VDDIO 3.3 V, VDDIO_Q 3.3 V, VSS 0 V, VSSA 0 V, VSSD 0 V, VSSIO 0 V, VSSIO_Q 0 V, VSWITCH 3.3 V
- thresholds: input 50/50 %, output 50/50 %, slew 20-80 % (rise) 20-80 % (fall), slew_derate_from_library 1
- units: time 1e-9 s, capacitance 1e-12 F
- capacitance ramp (0-100 %): 16.7 ps (a stated input: the result depends on it; see the ramp sweep below)
- simulated netlist: `$NAPIN_WORK/netlists/sky130_fd_io__top_gpiov2.plain.flat.spice`; the independent check includes `/opt/pdk/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice` as written
- netlist class `plain`: the kit's SPICE netlist, flattened; it carries no junction areas, no wiring and no capacitor
- operating point: ngspice's DC operating point
- devices simulated: 71 sky130_fd_pr__nfet_01v8, 34 sky130_fd_pr__nfet_01v8_lvt, 34 sky130_fd_pr__nfet_05v0_nvt, 446 sky130_fd_pr__nfet_g5v0d10v5, 15 sky130_fd_pr__pfet_01v8, 60 sky130_fd_pr__pfet_01v8_hvt, 349 sky130_fd_pr__pfet_g5v0d10v5, 131 sky130_fd_pr__res_generic_m1, 78 sky130_fd_pr__res_generic_m2, 2 sky130_fd_pr__res_generic_m3, 1 sky130_fd_pr__res_generic_m4, 37 sky130_fd_pr__res_generic_po

## Kit findings

- substitution, printed on every run: Xipath_q0.XI120.Xggnfet6_q0.XI1: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (sky130_fd_io uses this ESD nfet at W=5.4 L=0.6 (subckts sky130_fd_io__signal_5_sym_hv_local_5term and sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd), but the only bin of its model in combined/sky130.lib.spice (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0) starts at W=17.495 um, and ngspice stops with "could not find a valid modelname". The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.4 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).)
- substitution, printed on every run: Xipath_q0.XI120.Xggnfet1_q0.XI1: sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.4 L=0.6 simulated as sky130_fd_pr__nfet_g5v0d10v5 (sky130_fd_io uses this ESD nfet at W=5.4 L=0.6 (subckts sky130_fd_io__signal_5_sym_hv_local_5term and sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd), but the only bin of its model in combined/sky130.lib.spice (sky130_fd_pr__esd_nfet_g5v0d10v5_model.0) starts at W=17.495 um, and ngspice stops with "could not find a valid modelname". The replacement is the same-size 5 V nfet, whose continuous bins cover W=5.4 L=0.6 (nhv_model.27: L 0.6-0.8 um, W 5-7 um).)

## First-stage devices (napin's netlist reader)

- AMUXBUS_A (1 nets reached through resistors):
  - diffusion: 2 x sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__gpiov2_amux_switch
  - diffusion: 1 x sky130_fd_pr__pfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__gpiov2_amux_switch
  - output nets of the first stage: none (no gate-connected device; nothing is held)
- AMUXBUS_B (1 nets reached through resistors):
  - diffusion: 2 x sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__gpiov2_amux_switch
  - diffusion: 1 x sky130_fd_pr__pfet_g5v0d10v5 W=7 L=0.5 in sky130_fd_io__gpiov2_amux_switch
  - output nets of the first stage: none (no gate-connected device; nothing is held)
- ANALOG_EN (1 nets reached through resistors):
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI58.XMIN1 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI58.XMIP1 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_ls_q0.XI15.XI27 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_ls_q0.XI15.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xamux_q0.XBBM_logic.Xamux_ls_q0.ana_en_i_n, Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.ana_en_i_n
- ANALOG_POL (1 nets reached through resistors):
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI35.XMIN1 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI35.XMIP1 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - output nets of the first stage (held in the held deck): Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.ana_pol_i_n
- ANALOG_SEL (1 nets reached through resistors):
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI39.XMIN1 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI39.XMIP1 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - output nets of the first stage (held in the held deck): Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.ana_sel_i_n
- DM[0] (1 nets reached through resistors):
  - gate: Xctrl_q0.Xls_bank_q0.Xdm_ls<0>_q0.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: Xctrl_q0.Xls_bank_q0.Xdm_ls<0>_q0.XI27 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.Xls_bank_q0.Xdm_ls<0>_q0.in_i_n
- DM[1] (1 nets reached through resistors):
  - gate: Xctrl_q0.Xls_bank_q0.Xdm_ls<1>_q0.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: Xctrl_q0.Xls_bank_q0.Xdm_ls<1>_q0.XI27 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.Xls_bank_q0.Xdm_ls<1>_q0.in_i_n
- DM[2] (1 nets reached through resistors):
  - gate: Xctrl_q0.Xls_bank_q0.Xdm_ls<2>_q0.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: Xctrl_q0.Xls_bank_q0.Xdm_ls<2>_q0.XI27 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.Xls_bank_q0.Xdm_ls<2>_q0.in_i_n
- ENABLE_H (1 nets reached through resistors):
  - gate: Xctrl_q0.XI75.XI12 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xctrl_q0.XI75.XI6 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: Xctrl_q0.Xhld_dis_blk_q0.Xhld_nand_q0.XI3 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xctrl_q0.Xhld_dis_blk_q0.Xhld_nand_q0.XI6 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: Xctrl_q0.Xhld_dis_blk_q0.Xod_h_inv_q0.XI1 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xctrl_q0.Xhld_dis_blk_q0.Xod_h_inv_q0.XI2 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.startup_rst_h, Xctrl_q0.Xhld_dis_blk_q0.net64, Xctrl_q0.Xhld_dis_blk_q0.od_h, Xctrl_q0.Xhld_dis_blk_q0.Xhld_nand_q0.net25, Xctrl_q0.XI75.net16
- ENABLE_INP_H (1 nets reached through resistors):
  - gate: Xctrl_q0.XI75.XI3 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xctrl_q0.XI75.XI1 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: Xctrl_q0.XI56.XI5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xctrl_q0.XI56.XI1 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.net92, Xctrl_q0.startup_rst_h, Xctrl_q0.XI56.net25, Xctrl_q0.XI75.net16
- ENABLE_VDDA_H (1 nets reached through resistors):
  - gate: Xamux_q0.XBBM_logic.Xamux_ls_q0.XI32.XI2 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_ls_q0.XI32.XI1 sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 m=2
  - gate: Xamux_q0.XBBM_logic.Xamux_ls_q0.Xpd_vdda_ls_q0.XI64 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 m=1
  - output nets of the first stage (held in the held deck): Xamux_q0.net0127, Xamux_q0.XBBM_logic.Xamux_ls_q0.Xpd_vdda_ls_q0.net64
- ENABLE_VDDIO (1 nets reached through resistors):
  - gate: Xipath_q0.XI106.XI148.XI3 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xipath_q0.XI106.XI148.XI6 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - gate: Xipath_q0.XI106.XI149.XI3 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xipath_q0.XI106.XI149.XI6 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): Xipath_q0.XI106.mode_normal_lv_n, Xipath_q0.XI106.mode_vcchib_lv_n, Xipath_q0.XI106.XI148.net25, Xipath_q0.XI106.XI149.net25
- ENABLE_VSWITCH_H (1 nets reached through resistors):
  - gate: Xamux_q0.XBBM_logic.Xamux_ls_q0.Xpd_vswitch_ls_q0.XI64 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_ls_q0.XI18.XI1 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xamux_q0.XBBM_logic.Xamux_ls_q0.XI18.XI2 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): Xamux_q0.XBBM_logic.Xamux_ls_q0.net74, Xamux_q0.XBBM_logic.Xamux_ls_q0.Xpd_vswitch_ls_q0.net64
- HLD_H_N (1 nets reached through resistors):
  - gate: Xctrl_q0.Xhld_dis_blk_q0.Xhld_nand_q0.XI5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.6 m=2
  - gate: Xctrl_q0.Xhld_dis_blk_q0.Xhld_nand_q0.XI1 sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.6 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.Xhld_dis_blk_q0.net64, Xctrl_q0.Xhld_dis_blk_q0.Xhld_nand_q0.net25
- HLD_OVR (1 nets reached through resistors):
  - gate: Xctrl_q0.Xhld_dis_blk_q0.Xhld_ovr_ls_q0.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: Xctrl_q0.Xhld_dis_blk_q0.Xhld_ovr_ls_q0.XI27 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.Xhld_dis_blk_q0.Xhld_ovr_ls_q0.in_i_n
- IB_MODE_SEL (1 nets reached through resistors):
  - gate: Xctrl_q0.Xls_bank_q0.XI595.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: Xctrl_q0.Xls_bank_q0.XI595.XI27 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.Xls_bank_q0.XI595.in_i_n
- INP_DIS (1 nets reached through resistors):
  - gate: Xctrl_q0.Xls_bank_q0.Xinp_dis_ls_q0.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: Xctrl_q0.Xls_bank_q0.Xinp_dis_ls_q0.XI27 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.Xls_bank_q0.Xinp_dis_ls_q0.in_i_n
- OE_N (1 nets reached through resistors):
  - gate: Xopath_q0.Xopath_q0.Xdatoe_q0.Xoe_ls_q0.XI34 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=2
  - gate: Xopath_q0.Xopath_q0.Xdatoe_q0.Xoe_ls_q0.XI32 sky130_fd_pr__pfet_01v8_hvt W=3 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xopath_q0.Xopath_q0.Xdatoe_q0.Xoe_ls_q0.in_i_n
- SLOW (1 nets reached through resistors):
  - gate: Xopath_q0.Xopath_q0.Xctl_q0.Xls_slow_q0.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: Xopath_q0.Xopath_q0.Xctl_q0.Xls_slow_q0.XI27 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xopath_q0.Xopath_q0.Xctl_q0.Xls_slow_q0.in_i_n
- VTRIP_SEL (1 nets reached through resistors):
  - gate: Xctrl_q0.Xls_bank_q0.Xtrip_sel_ls_q0.XI29 sky130_fd_pr__pfet_01v8_hvt W=1 L=0.25 m=1
  - gate: Xctrl_q0.Xls_bank_q0.Xtrip_sel_ls_q0.XI27 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xctrl_q0.Xls_bank_q0.Xtrip_sel_ls_q0.in_i_n
- OUT (1 nets reached through resistors):
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI43.XMIN1 sky130_fd_pr__nfet_01v8 W=0.74 L=0.15 m=1
  - gate: Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI43.XMIP1 sky130_fd_pr__pfet_01v8_hvt W=1.12 L=0.15 m=1
  - gate: Xopath_q0.Xopath_q0.Xdatoe_q0.Xdat_ls_q0.XI34 sky130_fd_pr__nfet_01v8 W=1 L=0.25 m=2
  - gate: Xopath_q0.Xopath_q0.Xdatoe_q0.Xdat_ls_q0.XI32 sky130_fd_pr__pfet_01v8_hvt W=3 L=0.25 m=1
  - output nets of the first stage (held in the held deck): Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.out_i_n, Xopath_q0.Xopath_q0.Xdatoe_q0.Xdat_ls_q0.in_i_n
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
  - output nets of the first stage (held in the held deck): Xipath_q0.XI106.Xbuf_q0.fbk, Xipath_q0.XI106.Xbuf_q0.in_b, Xipath_q0.XI106.Xbuf_q0.net122, Xipath_q0.XI106.Xbuf_q0.net158, Xipath_q0.XI106.XI88.fbk, Xipath_q0.XI106.XI88.in_b, Xipath_q0.XI106.XI88.net108

## Pin capacitance (napin, plain netlist) and reference (plain netlist as written)

Switching: the Liberty values. Held: every output net of the pin's first stage held at its level before the edge (napin: an ideal source through a 1 ohm switch; reference: a 100 pF capacitor whose far plate a source moves between the levels). Miller = switching - held. The reference (its own decks, `templates/reference/`) holds the pad 1 ms in its state before every edge; its values at the ramps napin did not run are in references.json.

| pin | state | rise | fall | reference rise | reference fall | held rise | held fall | reference held rise | reference held fall | Miller share rise | Miller share fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | drive | 27.68 fF | 30.12 fF | 27.68 fF | 30.12 fF | 27.68 fF | 30.12 fF | 27.68 fF | 30.12 fF | 0.0 % | 0.0 % |
| AMUXBUS_B | drive | 27.68 fF | 30.12 fF | 27.68 fF | 30.12 fF | 27.68 fF | 30.12 fF | 27.68 fF | 30.12 fF | 0.0 % | 0.0 % |
| ANALOG_EN | drive | 4.50 fF | 4.14 fF | 4.50 fF | 4.14 fF | 4.49 fF | 4.18 fF | 4.49 fF | 4.18 fF | 0.3 % | -0.9 % |
| ANALOG_POL | drive | 2.09 fF | 1.98 fF | 2.09 fF | 1.98 fF | 2.09 fF | 2.01 fF | 2.09 fF | 2.00 fF | -0.2 % | -1.0 % |
| ANALOG_SEL | drive | 2.08 fF | 1.98 fF | 2.08 fF | 1.98 fF | 2.09 fF | 2.00 fF | 2.09 fF | 2.00 fF | -0.4 % | -1.0 % |
| DM[0] | drive | 3.23 fF | 3.11 fF | 3.23 fF | 3.11 fF | 3.24 fF | 3.19 fF | 3.24 fF | 3.19 fF | -0.3 % | -2.5 % |
| DM[1] | drive | 3.23 fF | 3.11 fF | 3.23 fF | 3.11 fF | 3.24 fF | 3.19 fF | 3.24 fF | 3.19 fF | -0.3 % | -2.5 % |
| DM[2] | drive | 3.23 fF | 3.11 fF | 3.23 fF | 3.11 fF | 3.24 fF | 3.19 fF | 3.24 fF | 3.19 fF | -0.3 % | -2.5 % |
| ENABLE_H | drive | 12.64 fF | 11.49 fF | 12.64 fF | 11.49 fF | 14.05 fF | 12.70 fF | 14.05 fF | 12.70 fF | -11.2 % | -10.6 % |
| ENABLE_INP_H | drive | 8.13 fF | 7.49 fF | 8.12 fF | 7.49 fF | 9.57 fF | 8.86 fF | 9.56 fF | 8.85 fF | -17.7 % | -18.3 % |
| ENABLE_VDDA_H | drive | 9.99 fF | 9.93 fF | 9.99 fF | 9.93 fF | 10.91 fF | 10.45 fF | 10.91 fF | 10.45 fF | -9.2 % | -5.3 % |
| ENABLE_VDDIO | drive | 7.57 fF | 7.27 fF | 7.57 fF | 7.27 fF | 8.04 fF | 7.63 fF | 8.04 fF | 7.63 fF | -6.3 % | -4.8 % |
| ENABLE_VSWITCH_H | drive | 8.86 fF | 8.84 fF | 8.86 fF | 8.84 fF | 9.70 fF | 9.27 fF | 9.70 fF | 9.27 fF | -9.6 % | -4.8 % |
| HLD_H_N | drive | 3.94 fF | 3.95 fF | 3.94 fF | 3.95 fF | 4.68 fF | 4.23 fF | 4.68 fF | 4.23 fF | -18.8 % | -7.3 % |
| HLD_OVR | drive | 3.23 fF | 3.11 fF | 3.23 fF | 3.11 fF | 3.24 fF | 3.19 fF | 3.24 fF | 3.19 fF | -0.3 % | -2.5 % |
| IB_MODE_SEL | drive | 3.23 fF | 3.11 fF | 3.23 fF | 3.11 fF | 3.24 fF | 3.19 fF | 3.24 fF | 3.19 fF | -0.3 % | -2.5 % |
| INP_DIS | drive | 3.23 fF | 3.11 fF | 3.23 fF | 3.11 fF | 3.24 fF | 3.19 fF | 3.24 fF | 3.19 fF | -0.3 % | -2.5 % |
| OE_N | drive | 8.04 fF | 7.54 fF | 8.03 fF | 7.54 fF | 8.05 fF | 7.70 fF | 8.05 fF | 7.70 fF | -0.2 % | -2.2 % |
| SLOW | drive | 3.23 fF | 3.11 fF | 3.23 fF | 3.11 fF | 3.24 fF | 3.19 fF | 3.24 fF | 3.19 fF | -0.3 % | -2.5 % |
| VTRIP_SEL | drive | 3.23 fF | 3.11 fF | 3.23 fF | 3.11 fF | 3.24 fF | 3.18 fF | 3.24 fF | 3.19 fF | -0.3 % | -2.5 % |
| OUT | drive | 10.12 fF | 9.52 fF | 10.12 fF | 9.52 fF | 10.14 fF | 9.71 fF | 10.14 fF | 9.71 fF | -0.2 % | -2.0 % |
| PAD | driver_off | 287.13 fF | 292.51 fF | 287.11 fF | 292.46 fF | 288.38 fF | 293.66 fF | 288.36 fF | 293.62 fF | -0.4 % | -0.4 % |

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

index_2 of the tables is the external load plus napin's PAD capacitance, 289.82 fF.

### PAD capacitance against the ramp (0-100 %) of the charging source

| ramp | rise | fall | mean |
|---|---|---|---|
| 10.0 ps | 261.56 fF | 266.32 fF | 263.94 fF |
| 16.7 ps | 287.13 fF | 292.51 fF | 289.82 fF |
| 100.0 ps | 410.22 fF | 435.55 fF | 422.89 fF |
| 5000.0 ps | 648.44 fF | 629.66 fF | 639.05 fF |

Only the value at the main ramp is written to Liberty and checked against an independent run; the others are evidence for the kit finding that the charge-based value depends on the ramp (part of PAD's capacitance sits behind its series resistors) and have no independent check (on the unmet list).

## Reference points (class netlist as written, .meas) against the written tables

| point | input transition | load | cell_rise ref | cell_fall ref | rise_transition ref | fall_transition ref | sense |
|---|---|---|---|---|---|---|---|
| unseen | 400.0 ps | 0.05 pF | 1926.8 ps | 2033.4 ps | 610.8 ps | 546.0 ps | positive_unate |
| unseen | 1300.0 ps | 0.70 pF | 2333.2 ps | 2627.6 ps | 739.8 ps | 688.1 ps | positive_unate |
| unseen | 300.0 ps | 7.00 pF | 3090.9 ps | 3245.6 ps | 1027.6 ps | 1268.9 ps | positive_unate |
| unseen | 800.0 ps | 150.00 pF | 12165.7 ps | 10102.6 ps | 13798.3 ps | 6951.3 ps | positive_unate |
| unseen | 100.0 ps | 470.00 pF | 29705.1 ps | 19562.7 ps | 38208.7 ps | 19184.0 ps | positive_unate |
| unseen | 1300.0 ps | 300.00 pF | 20670.0 ps | 14821.2 ps | 25432.2 ps | 12808.6 ps | positive_unate |
| used to choose the grid | 100.0 ps | 0.30 pF | 1952.0 ps | 2023.0 ps | 678.7 ps | 636.2 ps | positive_unate |
| used to choose the grid | 250.0 ps | 2.00 pF | 2547.0 ps | 2596.2 ps | 848.6 ps | 785.8 ps | positive_unate |
| used to choose the grid | 1000.0 ps | 13.00 pF | 3641.9 ps | 4135.7 ps | 1485.7 ps | 2056.8 ps | positive_unate |
| used to choose the grid | 700.0 ps | 40.00 pF | 5355.7 ps | 6109.5 ps | 3957.3 ps | 3320.3 ps | positive_unate |
| used to choose the grid | 1200.0 ps | 370.00 pF | 24577.7 ps | 16925.9 ps | 30889.8 ps | 15386.2 ps | positive_unate |

Points marked as used were seen when the load grid was chosen; the unseen ones were fixed by a written rule (the pad's configuration) before any result at them. Each arc verdict below gives its worst error over all points and over the unseen points alone.

## Verdicts

| check | entry | figure | limit | pass | detail |
|---|---|---|---|---|---|
| independent | VTRIP_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.170583e-15 F, reference 3.170580e-15 F, error 3.333000e-21 F |
| independent | VTRIP_SEL:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.233009e-15 F, reference 3.232660e-15 F, error 3.492590e-19 F |
| independent | VTRIP_SEL:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.108157e-15 F, reference 3.108500e-15 F, error -3.425930e-19 F |
| independent | SLOW:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.170810e-15 F, reference 3.170700e-15 F, error 1.101850e-19 F |
| independent | SLOW:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.232935e-15 F, reference 3.232650e-15 F, error 2.851850e-19 F |
| independent | SLOW:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.108685e-15 F, reference 3.108750e-15 F, error -6.481500e-20 F |
| independent | OE_N:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.786694e-15 F, reference 7.786380e-15 F, error 3.144440e-19 F |
| independent | OE_N:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 8.035315e-15 F, reference 8.034400e-15 F, error 9.148150e-19 F |
| independent | OE_N:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.538074e-15 F, reference 7.538360e-15 F, error -2.859260e-19 F |
| independent | INP_DIS:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.170727e-15 F, reference 3.170695e-15 F, error 3.185200e-20 F |
| independent | INP_DIS:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.233009e-15 F, reference 3.232680e-15 F, error 3.292590e-19 F |
| independent | INP_DIS:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.108444e-15 F, reference 3.108710e-15 F, error -2.655560e-19 F |
| independent | IB_MODE_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.170741e-15 F, reference 3.170695e-15 F, error 4.574100e-20 F |
| independent | IB_MODE_SEL:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.232907e-15 F, reference 3.232660e-15 F, error 2.474070e-19 F |
| independent | IB_MODE_SEL:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.108574e-15 F, reference 3.108730e-15 F, error -1.559260e-19 F |
| independent | HLD_OVR:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.170796e-15 F, reference 3.170725e-15 F, error 7.129600e-20 F |
| independent | HLD_OVR:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.232898e-15 F, reference 3.232700e-15 F, error 1.981480e-19 F |
| independent | HLD_OVR:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.108694e-15 F, reference 3.108750e-15 F, error -5.555600e-20 F |
| independent | HLD_H_N:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.942641e-15 F, reference 3.942525e-15 F, error 1.164140e-19 F |
| independent | HLD_H_N:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.939783e-15 F, reference 3.940000e-15 F, error -2.171720e-19 F |
| independent | HLD_H_N:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.945500e-15 F, reference 3.945050e-15 F, error 4.500000e-19 F |
| independent | ENABLE_VSWITCH_H:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 8.848990e-15 F, reference 8.849730e-15 F, error -7.401010e-19 F |
| independent | ENABLE_VSWITCH_H:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 8.855657e-15 F, reference 8.856800e-15 F, error -1.143434e-18 F |
| independent | ENABLE_VSWITCH_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.842323e-15 F, reference 8.842660e-15 F, error -3.367680e-19 F |
| independent | ENABLE_VDDIO:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.421708e-15 F, reference 7.421375e-15 F, error 3.333330e-19 F |
| independent | ENABLE_VDDIO:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 7.569491e-15 F, reference 7.568730e-15 F, error 7.607410e-19 F |
| independent | ENABLE_VDDIO:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.273926e-15 F, reference 7.274020e-15 F, error -9.407400e-20 F |
| independent | ENABLE_VDDA_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 9.959293e-15 F, reference 9.959425e-15 F, error -1.320710e-19 F |
| independent | ENABLE_VDDA_H:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 9.986364e-15 F, reference 9.986900e-15 F, error -5.363640e-19 F |
| independent | ENABLE_VDDA_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 9.932222e-15 F, reference 9.931950e-15 F, error 2.722220e-19 F |
| independent | ENABLE_INP_H:capacitance | 0.08% | 5% or 2e-16 F | yes | ours 7.808914e-15 F, reference 7.802705e-15 F, error 6.209141e-18 F |
| independent | ENABLE_INP_H:rise_capacitance | 0.17% | 5% or 2e-16 F | yes | ours 8.129798e-15 F, reference 8.116060e-15 F, error 1.373798e-17 F |
| independent | ENABLE_INP_H:fall_capacitance | 0.02% | 5% or 2e-16 F | yes | ours 7.488030e-15 F, reference 7.489350e-15 F, error -1.319697e-18 F |
| independent | ENABLE_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.206255e-14 F, reference 1.206210e-14 F, error 4.505100e-19 F |
| independent | ENABLE_H:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.263737e-14 F, reference 1.263700e-14 F, error 3.737400e-19 F |
| independent | ENABLE_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.148773e-14 F, reference 1.148720e-14 F, error 5.272700e-19 F |
| independent | DM[2]:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.170792e-15 F, reference 3.170670e-15 F, error 1.216670e-19 F |
| independent | DM[2]:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.233046e-15 F, reference 3.232610e-15 F, error 4.362960e-19 F |
| independent | DM[2]:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.108537e-15 F, reference 3.108730e-15 F, error -1.929630e-19 F |
| independent | DM[1]:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.170690e-15 F, reference 3.170660e-15 F, error 2.981500e-20 F |
| independent | DM[1]:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.232833e-15 F, reference 3.232650e-15 F, error 1.833330e-19 F |
| independent | DM[1]:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.108546e-15 F, reference 3.108670e-15 F, error -1.237040e-19 F |
| independent | DM[0]:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.170796e-15 F, reference 3.170695e-15 F, error 1.012960e-19 F |
| independent | DM[0]:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.232926e-15 F, reference 3.232660e-15 F, error 2.659260e-19 F |
| independent | DM[0]:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.108667e-15 F, reference 3.108730e-15 F, error -6.333300e-20 F |
| independent | ANALOG_SEL:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.033843e-15 F, reference 2.034145e-15 F, error -3.024070e-19 F |
| independent | ANALOG_SEL:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.083185e-15 F, reference 2.083490e-15 F, error -3.048150e-19 F |
| independent | ANALOG_SEL:fall_capacitance | 0.02% | 5% or 2e-16 F | yes | ours 1.984500e-15 F, reference 1.984800e-15 F, error -3.000000e-19 F |
| independent | ANALOG_POL:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.035838e-15 F, reference 2.035715e-15 F, error 1.229630e-19 F |
| independent | ANALOG_POL:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.086880e-15 F, reference 2.086680e-15 F, error 1.996300e-19 F |
| independent | ANALOG_POL:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.984796e-15 F, reference 1.984750e-15 F, error 4.629600e-20 F |
| independent | ANALOG_EN:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.321699e-15 F, reference 4.321690e-15 F, error 9.074000e-21 F |
| independent | ANALOG_EN:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 4.504565e-15 F, reference 4.504090e-15 F, error 4.748150e-19 F |
| independent | ANALOG_EN:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 4.138833e-15 F, reference 4.139290e-15 F, error -4.566670e-19 F |
| independent | AMUXBUS_B:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.889889e-14 F, reference 2.890115e-14 F, error -2.261110e-18 F |
| independent | AMUXBUS_B:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.767778e-14 F, reference 2.767810e-14 F, error -3.222200e-19 F |
| independent | AMUXBUS_B:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.012000e-14 F, reference 3.012420e-14 F, error -4.200000e-18 F |
| independent | AMUXBUS_A:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.889646e-14 F, reference 2.889855e-14 F, error -2.085350e-18 F |
| independent | AMUXBUS_A:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 2.767682e-14 F, reference 2.767680e-14 F, error 1.818000e-20 F |
| independent | AMUXBUS_A:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.011611e-14 F, reference 3.012030e-14 F, error -4.188890e-18 F |
| independent | PAD:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.898202e-13 F, reference 2.897885e-13 F, error 3.170200e-17 F |
| independent | PAD:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.871348e-13 F, reference 2.871140e-13 F, error 2.084850e-17 F |
| independent | PAD:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.925056e-13 F, reference 2.924630e-13 F, error 4.255560e-17 F |
| independent | OUT:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 9.821481e-15 F, reference 9.821115e-15 F, error 3.664810e-19 F |
| independent | OUT:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.012056e-14 F, reference 1.011950e-14 F, error 1.055560e-18 F |
| independent | OUT:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 9.522407e-15 F, reference 9.522730e-15 F, error -3.225930e-19 F |
| independent | PAD<-OUT:cell_rise | 2.67% | 5% or 2e-12 s | yes | worst of 11 points at (1.0000e-10 s, 4.7000e-10 F): ours 3.049780e-8 s, reference 2.970512e-8 s, error 7.926775e-10 s (0.53 of the allowed); over the 6 unseen points alone: 2.67% (worst of 6 points at (1.0000e-10 s, 4.7000e-10 F): ours 3.049780e-8 s, reference 2.970512e-8 s, error 7.926775e-10 s (0.53 of the allowed)) |
| independent | PAD<-OUT:cell_fall | 1.17% | 5% or 2e-12 s | yes | worst of 11 points at (1.3000e-9 s, 3.0000e-10 F): ours 1.499497e-8 s, reference 1.482121e-8 s, error 1.737600e-10 s (0.23 of the allowed); over the 6 unseen points alone: 1.17% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 1.499497e-8 s, reference 1.482121e-8 s, error 1.737600e-10 s (0.23 of the allowed)) |
| independent | PAD<-OUT:rise_transition | 2.45% | 5% or 2e-12 s | yes | worst of 11 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.052780e-9 s, reference 1.027601e-9 s, error 2.517941e-11 s (0.49 of the allowed); over the 6 unseen points alone: 2.45% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.052780e-9 s, reference 1.027601e-9 s, error 2.517941e-11 s (0.49 of the allowed)) |
| independent | PAD<-OUT:fall_transition | 1.65% | 5% or 2e-12 s | yes | worst of 11 points at (1.0000e-9 s, 1.3000e-11 F) [used to choose the grid]: ours 2.022900e-9 s, reference 2.056765e-9 s, error -3.386500e-11 s (0.33 of the allowed); over the 6 unseen points alone: 1.29% (worst of 6 points at (8.0000e-10 s, 1.5000e-10 F): ours 7.040735e-9 s, reference 6.951321e-9 s, error 8.941400e-11 s (0.26 of the allowed)) |
| independent | PAD<-OUT:timing_sense | 0.00% | 0 reference points with another sense | yes | written positive_unate matches every reference waveform |
| independent | AMUXBUS_A:capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.081795e-14 F, reference 4.081735e-14 F, error 6.045455e-19 F |
| independent | AMUXBUS_A:rise_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.090783e-14 F, reference 4.090710e-14 F, error 7.282828e-19 F |
| independent | AMUXBUS_A:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.072808e-14 F, reference 4.072760e-14 F, error 4.808081e-19 F |
| independent | AMUXBUS_B:capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.081795e-14 F, reference 4.081735e-14 F, error 6.045455e-19 F |
| independent | AMUXBUS_B:rise_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.090783e-14 F, reference 4.090710e-14 F, error 7.282828e-19 F |
| independent | AMUXBUS_B:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 4.072808e-14 F, reference 4.072760e-14 F, error 4.808081e-19 F |
| independent | ANALOG_EN:capacitance@1000ps | 0.02% | 5% or 2e-16 F | yes | ours 5.087574e-15 F, reference 5.086750e-15 F, error 8.240741e-19 F |
| independent | ANALOG_EN:rise_capacitance@1000ps | 0.07% | 5% or 2e-16 F | yes | ours 5.508000e-15 F, reference 5.504370e-15 F, error 3.630000e-18 F |
| independent | ANALOG_EN:fall_capacitance@1000ps | 0.04% | 5% or 2e-16 F | yes | ours 4.667148e-15 F, reference 4.669130e-15 F, error -1.981852e-18 F |
| independent | ANALOG_POL:capacitance@1000ps | 0.31% | 5% or 2e-16 F | yes | ours 2.551750e-15 F, reference 2.559795e-15 F, error -8.045000e-18 F |
| independent | ANALOG_POL:rise_capacitance@1000ps | 0.29% | 5% or 2e-16 F | yes | ours 2.612120e-15 F, reference 2.619600e-15 F, error -7.479630e-18 F |
| independent | ANALOG_POL:fall_capacitance@1000ps | 0.34% | 5% or 2e-16 F | yes | ours 2.491380e-15 F, reference 2.499990e-15 F, error -8.610370e-18 F |
| independent | ANALOG_SEL:capacitance@1000ps | 0.13% | 5% or 2e-16 F | yes | ours 2.588991e-15 F, reference 2.592405e-15 F, error -3.414259e-18 F |
| independent | ANALOG_SEL:rise_capacitance@1000ps | 0.23% | 5% or 2e-16 F | yes | ours 2.614194e-15 F, reference 2.620320e-15 F, error -6.125556e-18 F |
| independent | ANALOG_SEL:fall_capacitance@1000ps | 0.03% | 5% or 2e-16 F | yes | ours 2.563787e-15 F, reference 2.564490e-15 F, error -7.029630e-19 F |
| independent | DM[0]:capacitance@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 3.694454e-15 F, reference 3.690145e-15 F, error 4.308704e-18 F |
| independent | DM[0]:rise_capacitance@1000ps | 0.22% | 5% or 2e-16 F | yes | ours 4.001444e-15 F, reference 3.992670e-15 F, error 8.774444e-18 F |
| independent | DM[0]:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 3.387463e-15 F, reference 3.387620e-15 F, error -1.570370e-19 F |
| independent | DM[1]:capacitance@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 3.694319e-15 F, reference 3.689965e-15 F, error 4.354444e-18 F |
| independent | DM[1]:rise_capacitance@1000ps | 0.23% | 5% or 2e-16 F | yes | ours 4.001389e-15 F, reference 3.992350e-15 F, error 9.038889e-18 F |
| independent | DM[1]:fall_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 3.387250e-15 F, reference 3.387580e-15 F, error -3.300000e-19 F |
| independent | DM[2]:capacitance@1000ps | 0.11% | 5% or 2e-16 F | yes | ours 3.694338e-15 F, reference 3.690145e-15 F, error 4.192963e-18 F |
| independent | DM[2]:rise_capacitance@1000ps | 0.22% | 5% or 2e-16 F | yes | ours 4.001389e-15 F, reference 3.992660e-15 F, error 8.728889e-18 F |
| independent | DM[2]:fall_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 3.387287e-15 F, reference 3.387630e-15 F, error -3.429630e-19 F |
| independent | ENABLE_H:capacitance@1000ps | 0.06% | 5% or 2e-16 F | yes | ours 1.557025e-14 F, reference 1.557920e-14 F, error -8.947475e-18 F |
| independent | ENABLE_H:rise_capacitance@1000ps | 0.08% | 5% or 2e-16 F | yes | ours 1.632884e-14 F, reference 1.634270e-14 F, error -1.386162e-17 F |
| independent | ENABLE_H:fall_capacitance@1000ps | 0.03% | 5% or 2e-16 F | yes | ours 1.481167e-14 F, reference 1.481570e-14 F, error -4.033333e-18 F |
| independent | ENABLE_INP_H:capacitance@1000ps | 0.04% | 5% or 2e-16 F | yes | ours 8.785556e-15 F, reference 8.788870e-15 F, error -3.314444e-18 F |
| independent | ENABLE_INP_H:rise_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 8.781970e-15 F, reference 8.783180e-15 F, error -1.210303e-18 F |
| independent | ENABLE_INP_H:fall_capacitance@1000ps | 0.06% | 5% or 2e-16 F | yes | ours 8.789141e-15 F, reference 8.794560e-15 F, error -5.418586e-18 F |
| independent | ENABLE_VDDA_H:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 1.264684e-14 F, reference 1.264870e-14 F, error -1.856566e-18 F |
| independent | ENABLE_VDDA_H:rise_capacitance@1000ps | 0.07% | 5% or 2e-16 F | yes | ours 1.269227e-14 F, reference 1.268400e-14 F, error 8.272727e-18 F |
| independent | ENABLE_VDDA_H:fall_capacitance@1000ps | 0.10% | 5% or 2e-16 F | yes | ours 1.260141e-14 F, reference 1.261340e-14 F, error -1.198586e-17 F |
| independent | ENABLE_VDDIO:capacitance@1000ps | 0.05% | 5% or 2e-16 F | yes | ours 7.868014e-15 F, reference 7.871870e-15 F, error -3.856111e-18 F |
| independent | ENABLE_VDDIO:rise_capacitance@1000ps | 0.09% | 5% or 2e-16 F | yes | ours 8.099657e-15 F, reference 8.107230e-15 F, error -7.572593e-18 F |
| independent | ENABLE_VDDIO:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 7.636370e-15 F, reference 7.636510e-15 F, error -1.396296e-19 F |
| independent | ENABLE_VSWITCH_H:capacitance@1000ps | 0.06% | 5% or 2e-16 F | yes | ours 1.091621e-14 F, reference 1.092280e-14 F, error -6.587879e-18 F |
| independent | ENABLE_VSWITCH_H:rise_capacitance@1000ps | 0.04% | 5% or 2e-16 F | yes | ours 1.095874e-14 F, reference 1.096290e-14 F, error -4.162626e-18 F |
| independent | ENABLE_VSWITCH_H:fall_capacitance@1000ps | 0.08% | 5% or 2e-16 F | yes | ours 1.087369e-14 F, reference 1.088270e-14 F, error -9.013131e-18 F |
| independent | HLD_H_N:capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 5.555581e-15 F, reference 5.555105e-15 F, error 4.758081e-19 F |
| independent | HLD_H_N:rise_capacitance@1000ps | 0.08% | 5% or 2e-16 F | yes | ours 5.366465e-15 F, reference 5.370970e-15 F, error -4.505354e-18 F |
| independent | HLD_H_N:fall_capacitance@1000ps | 0.10% | 5% or 2e-16 F | yes | ours 5.744697e-15 F, reference 5.739240e-15 F, error 5.456970e-18 F |
| independent | HLD_OVR:capacitance@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 3.694560e-15 F, reference 3.690290e-15 F, error 4.270185e-18 F |
| independent | HLD_OVR:rise_capacitance@1000ps | 0.22% | 5% or 2e-16 F | yes | ours 4.001750e-15 F, reference 3.992960e-15 F, error 8.790000e-18 F |
| independent | HLD_OVR:fall_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 3.387370e-15 F, reference 3.387620e-15 F, error -2.496296e-19 F |
| independent | IB_MODE_SEL:capacitance@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 3.694449e-15 F, reference 3.689990e-15 F, error 4.459074e-18 F |
| independent | IB_MODE_SEL:rise_capacitance@1000ps | 0.23% | 5% or 2e-16 F | yes | ours 4.001398e-15 F, reference 3.992360e-15 F, error 9.038148e-18 F |
| independent | IB_MODE_SEL:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 3.387500e-15 F, reference 3.387620e-15 F, error -1.200000e-19 F |
| independent | INP_DIS:capacitance@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 3.694426e-15 F, reference 3.689980e-15 F, error 4.445926e-18 F |
| independent | INP_DIS:rise_capacitance@1000ps | 0.23% | 5% or 2e-16 F | yes | ours 4.001398e-15 F, reference 3.992330e-15 F, error 9.068148e-18 F |
| independent | INP_DIS:fall_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 3.387454e-15 F, reference 3.387630e-15 F, error -1.762963e-19 F |
| independent | OE_N:capacitance@1000ps | 0.15% | 5% or 2e-16 F | yes | ours 8.952218e-15 F, reference 8.939235e-15 F, error 1.298259e-17 F |
| independent | OE_N:rise_capacitance@1000ps | 0.29% | 5% or 2e-16 F | yes | ours 9.669167e-15 F, reference 9.640830e-15 F, error 2.833667e-17 F |
| independent | OE_N:fall_capacitance@1000ps | 0.03% | 5% or 2e-16 F | yes | ours 8.235269e-15 F, reference 8.237640e-15 F, error -2.371481e-18 F |
| independent | SLOW:capacitance@1000ps | 0.11% | 5% or 2e-16 F | yes | ours 3.694426e-15 F, reference 3.690250e-15 F, error 4.175926e-18 F |
| independent | SLOW:rise_capacitance@1000ps | 0.21% | 5% or 2e-16 F | yes | ours 4.001435e-15 F, reference 3.992870e-15 F, error 8.565185e-18 F |
| independent | SLOW:fall_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 3.387417e-15 F, reference 3.387630e-15 F, error -2.133333e-19 F |
| independent | VTRIP_SEL:capacitance@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 3.694431e-15 F, reference 3.690040e-15 F, error 4.390556e-18 F |
| independent | VTRIP_SEL:rise_capacitance@1000ps | 0.22% | 5% or 2e-16 F | yes | ours 4.001444e-15 F, reference 3.992490e-15 F, error 8.954444e-18 F |
| independent | VTRIP_SEL:fall_capacitance@1000ps | 0.01% | 5% or 2e-16 F | yes | ours 3.387417e-15 F, reference 3.387590e-15 F, error -1.733333e-19 F |
| independent | OUT:capacitance@1000ps | 0.05% | 5% or 2e-16 F | yes | ours 1.149565e-14 F, reference 1.150145e-14 F, error -5.801852e-18 F |
| independent | OUT:rise_capacitance@1000ps | 0.03% | 5% or 2e-16 F | yes | ours 1.225787e-14 F, reference 1.226150e-14 F, error -3.629630e-18 F |
| independent | OUT:fall_capacitance@1000ps | 0.07% | 5% or 2e-16 F | yes | ours 1.073343e-14 F, reference 1.074140e-14 F, error -7.974074e-18 F |
| independent | PAD:capacitance@1000ps | 0.05% | 5% or 2e-16 F | yes | ours 5.899091e-13 F, reference 5.896365e-13 F, error 2.725909e-16 F |
| independent | PAD:rise_capacitance@1000ps | 0.09% | 5% or 2e-16 F | yes | ours 5.911263e-13 F, reference 5.906000e-13 F, error 5.262626e-16 F |
| independent | PAD:fall_capacitance@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 5.886919e-13 F, reference 5.886730e-13 F, error 1.891919e-17 F |
| independent | VTRIP_SEL:miller_rise | 1.14% | 5% or 2e-16 F | yes | ours -1.022222e-17 F, reference -1.034000e-17 F, error 1.177778e-19 F; switching/held: ours 3.2330e-15/3.2432e-15 F, reference 3.2327e-15/3.2430e-15 F |
| independent | VTRIP_SEL:miller_fall | 0.29% | 5% or 2e-16 F | yes | ours -7.656481e-17 F, reference -7.679000e-17 F, error 2.251852e-19 F; switching/held: ours 3.1082e-15/3.1847e-15 F, reference 3.1085e-15/3.1853e-15 F |
| independent | SLOW:miller_rise | 1.41% | 5% or 2e-16 F | yes | ours -1.020370e-17 F, reference -1.035000e-17 F, error 1.462963e-19 F; switching/held: ours 3.2329e-15/3.2431e-15 F, reference 3.2327e-15/3.2430e-15 F |
| independent | SLOW:miller_fall | 0.12% | 5% or 2e-16 F | yes | ours -7.644444e-17 F, reference -7.654000e-17 F, error 9.555556e-20 F; switching/held: ours 3.1087e-15/3.1851e-15 F, reference 3.1087e-15/3.1853e-15 F |
| independent | OE_N:miller_rise | 3.48% | 5% or 2e-16 F | yes | ours -1.388889e-17 F, reference -1.439000e-17 F, error 5.011111e-19 F; switching/held: ours 8.0353e-15/8.0492e-15 F, reference 8.0344e-15/8.0488e-15 F |
| independent | OE_N:miller_fall | 0.13% | 5% or 2e-16 F | yes | ours -1.657037e-16 F, reference -1.659200e-16 F, error 2.162963e-19 F; switching/held: ours 7.5381e-15/7.7038e-15 F, reference 7.5384e-15/7.7043e-15 F |
| independent | INP_DIS:miller_rise | 1.22% | 5% or 2e-16 F | yes | ours -1.019444e-17 F, reference -1.032000e-17 F, error 1.255556e-19 F; switching/held: ours 3.2330e-15/3.2432e-15 F, reference 3.2327e-15/3.2430e-15 F |
| independent | INP_DIS:miller_fall | 0.02% | 5% or 2e-16 F | yes | ours -7.659259e-17 F, reference -7.658000e-17 F, error -1.259259e-20 F; switching/held: ours 3.1084e-15/3.1850e-15 F, reference 3.1087e-15/3.1853e-15 F |
| independent | IB_MODE_SEL:miller_rise | 1.14% | 5% or 2e-16 F | yes | ours -1.022222e-17 F, reference -1.034000e-17 F, error 1.177778e-19 F; switching/held: ours 3.2329e-15/3.2431e-15 F, reference 3.2327e-15/3.2430e-15 F |
| independent | IB_MODE_SEL:miller_fall | 0.47% | 5% or 2e-16 F | yes | ours -7.691667e-17 F, reference -7.656000e-17 F, error -3.566667e-19 F; switching/held: ours 3.1086e-15/3.1855e-15 F, reference 3.1087e-15/3.1853e-15 F |
| independent | HLD_OVR:miller_rise | 0.48% | 5% or 2e-16 F | yes | ours -1.024074e-17 F, reference -1.029000e-17 F, error 4.925926e-20 F; switching/held: ours 3.2329e-15/3.2431e-15 F, reference 3.2327e-15/3.2430e-15 F |
| independent | HLD_OVR:miller_fall | 0.21% | 5% or 2e-16 F | yes | ours -7.637963e-17 F, reference -7.654000e-17 F, error 1.603704e-19 F; switching/held: ours 3.1087e-15/3.1851e-15 F, reference 3.1087e-15/3.1853e-15 F |
| independent | HLD_H_N:miller_rise | 0.10% | 5% or 2e-16 F | yes | ours -7.410455e-16 F, reference -7.403300e-16 F, error -7.154545e-19 F; switching/held: ours 3.9398e-15/4.6808e-15 F, reference 3.9400e-15/4.6803e-15 F |
| independent | HLD_H_N:miller_fall | 0.19% | 5% or 2e-16 F | yes | ours -2.888232e-16 F, reference -2.893700e-16 F, error 5.467677e-19 F; switching/held: ours 3.9455e-15/4.2343e-15 F, reference 3.9450e-15/4.2344e-15 F |
| independent | ENABLE_VSWITCH_H:miller_rise | 0.15% | 5% or 2e-16 F | yes | ours -8.468687e-16 F, reference -8.456400e-16 F, error -1.228687e-18 F; switching/held: ours 8.8557e-15/9.7025e-15 F, reference 8.8568e-15/9.7024e-15 F |
| independent | ENABLE_VSWITCH_H:miller_fall | 0.03% | 5% or 2e-16 F | yes | ours -4.259596e-16 F, reference -4.258300e-16 F, error -1.295960e-19 F; switching/held: ours 8.8423e-15/9.2683e-15 F, reference 8.8427e-15/9.2685e-15 F |
| independent | ENABLE_VDDIO:miller_rise | 0.05% | 5% or 2e-16 F | yes | ours -4.731296e-16 F, reference -4.733700e-16 F, error 2.403704e-19 F; switching/held: ours 7.5695e-15/8.0426e-15 F, reference 7.5687e-15/8.0421e-15 F |
| independent | ENABLE_VDDIO:miller_fall | 0.16% | 5% or 2e-16 F | yes | ours -3.518333e-16 F, reference -3.524000e-16 F, error 5.666667e-19 F; switching/held: ours 7.2739e-15/7.6258e-15 F, reference 7.2740e-15/7.6264e-15 F |
| independent | ENABLE_VDDA_H:miller_rise | 0.08% | 5% or 2e-16 F | yes | ours -9.222727e-16 F, reference -9.215000e-16 F, error -7.727273e-19 F; switching/held: ours 9.9864e-15/1.0909e-14 F, reference 9.9869e-15/1.0908e-14 F |
| independent | ENABLE_VDDA_H:miller_fall | 0.10% | 5% or 2e-16 F | yes | ours -5.216162e-16 F, reference -5.221500e-16 F, error 5.338384e-19 F; switching/held: ours 9.9322e-15/1.0454e-14 F, reference 9.9320e-15/1.0454e-14 F |
| independent | ENABLE_INP_H:miller_rise | 0.21% | 5% or 2e-16 F | yes | ours -1.442475e-15 F, reference -1.439440e-15 F, error -3.034747e-18 F; switching/held: ours 8.1298e-15/9.5723e-15 F, reference 8.1161e-15/9.5555e-15 F |
| independent | ENABLE_INP_H:miller_fall | 0.38% | 5% or 2e-16 F | yes | ours -1.368737e-15 F, reference -1.363590e-15 F, error -5.147374e-18 F; switching/held: ours 7.4880e-15/8.8568e-15 F, reference 7.4894e-15/8.8529e-15 F |
| independent | ENABLE_H:miller_rise | 0.06% | 5% or 2e-16 F | yes | ours -1.411263e-15 F, reference -1.410400e-15 F, error -8.626263e-19 F; switching/held: ours 1.2637e-14/1.4049e-14 F, reference 1.2637e-14/1.4047e-14 F |
| independent | ENABLE_H:miller_fall | 0.07% | 5% or 2e-16 F | yes | ours -1.214495e-15 F, reference -1.215400e-15 F, error 9.050505e-19 F; switching/held: ours 1.1488e-14/1.2702e-14 F, reference 1.1487e-14/1.2703e-14 F |
| independent | DM[2]:miller_rise | 3.97% | 5% or 2e-16 F | yes | ours -1.083333e-17 F, reference -1.042000e-17 F, error -4.133333e-19 F; switching/held: ours 3.2330e-15/3.2439e-15 F, reference 3.2326e-15/3.2430e-15 F |
| independent | DM[2]:miller_fall | 0.30% | 5% or 2e-16 F | yes | ours -7.676852e-17 F, reference -7.654000e-17 F, error -2.285185e-19 F; switching/held: ours 3.1085e-15/3.1853e-15 F, reference 3.1087e-15/3.1853e-15 F |
| independent | DM[1]:miller_rise | 6.43% | 5% or 2e-16 F | yes | ours -9.712963e-18 F, reference -1.038000e-17 F, error 6.670370e-19 F; switching/held: ours 3.2328e-15/3.2425e-15 F, reference 3.2327e-15/3.2430e-15 F |
| independent | DM[1]:miller_fall | 0.23% | 5% or 2e-16 F | yes | ours -7.677778e-17 F, reference -7.660000e-17 F, error -1.777778e-19 F; switching/held: ours 3.1085e-15/3.1853e-15 F, reference 3.1087e-15/3.1853e-15 F |
| independent | DM[0]:miller_rise | 1.32% | 5% or 2e-16 F | yes | ours -1.020370e-17 F, reference -1.034000e-17 F, error 1.362963e-19 F; switching/held: ours 3.2329e-15/3.2431e-15 F, reference 3.2327e-15/3.2430e-15 F |
| independent | DM[0]:miller_fall | 0.15% | 5% or 2e-16 F | yes | ours -7.644444e-17 F, reference -7.656000e-17 F, error 1.155556e-19 F; switching/held: ours 3.1087e-15/3.1851e-15 F, reference 3.1087e-15/3.1853e-15 F |
| independent | ANALOG_SEL:miller_rise | 1.16% | 5% or 2e-16 F | yes | ours -7.768519e-18 F, reference -7.860000e-18 F, error 9.148148e-20 F; switching/held: ours 2.0832e-15/2.0910e-15 F, reference 2.0835e-15/2.0913e-15 F |
| independent | ANALOG_SEL:miller_fall | 1.42% | 5% or 2e-16 F | yes | ours -2.043519e-17 F, reference -2.015000e-17 F, error -2.851852e-19 F; switching/held: ours 1.9845e-15/2.0049e-15 F, reference 1.9848e-15/2.0049e-15 F |
| independent | ANALOG_POL:miller_rise | 0.47% | 5% or 2e-16 F | yes | ours -4.648148e-18 F, reference -4.670000e-18 F, error 2.185185e-20 F; switching/held: ours 2.0869e-15/2.0915e-15 F, reference 2.0867e-15/2.0913e-15 F |
| independent | ANALOG_POL:miller_fall | 1.21% | 5% or 2e-16 F | yes | ours -2.044444e-17 F, reference -2.020000e-17 F, error -2.444444e-19 F; switching/held: ours 1.9848e-15/2.0052e-15 F, reference 1.9848e-15/2.0049e-15 F |
| independent | ANALOG_EN:miller_rise | 0.79% | 5% or 2e-16 F | yes | ours 1.480556e-17 F, reference 1.469000e-17 F, error 1.155556e-19 F; switching/held: ours 4.5046e-15/4.4898e-15 F, reference 4.5041e-15/4.4894e-15 F |
| independent | ANALOG_EN:miller_fall | 0.53% | 5% or 2e-16 F | yes | ours -3.787963e-17 F, reference -3.808000e-17 F, error 2.003704e-19 F; switching/held: ours 4.1388e-15/4.1767e-15 F, reference 4.1393e-15/4.1774e-15 F |
| independent | AMUXBUS_B:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 2.7678e-14/2.7678e-14 F, reference 2.7678e-14/2.7678e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_B:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 3.0120e-14/3.0120e-14 F, reference 3.0124e-14/3.0124e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 2.7677e-14/2.7677e-14 F, reference 2.7677e-14/2.7677e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 3.0116e-14/3.0116e-14 F, reference 3.0120e-14/3.0120e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | PAD:miller_rise | 0.04% | 5% or 2e-16 F | yes | ours -1.246465e-15 F, reference -1.246000e-15 F, error -4.646465e-19 F; switching/held: ours 2.8713e-13/2.8838e-13 F, reference 2.8711e-13/2.8836e-13 F |
| independent | PAD:miller_fall | 0.01% | 5% or 2e-16 F | yes | ours -1.159091e-15 F, reference -1.159000e-15 F, error -9.090909e-20 F; switching/held: ours 2.9251e-13/2.9366e-13 F, reference 2.9246e-13/2.9362e-13 F |
| independent | OUT:miller_rise | 2.46% | 5% or 2e-16 F | yes | ours -2.009259e-17 F, reference -2.060000e-17 F, error 5.074074e-19 F; switching/held: ours 1.0121e-14/1.0141e-14 F, reference 1.0120e-14/1.0140e-14 F |
| independent | OUT:miller_fall | 0.13% | 5% or 2e-16 F | yes | ours -1.867593e-16 F, reference -1.865100e-16 F, error -2.492593e-19 F; switching/held: ours 9.5224e-15/9.7092e-15 F, reference 9.5227e-15/9.7092e-15 F |
| independent | VTRIP_SEL:miller_rise@1000ps | 1.14% | 5% or 2e-16 F | yes | ours 8.004352e-16 F, reference 7.914500e-16 F, error 8.985185e-18 F; switching/held: ours 4.0014e-15/3.2010e-15 F, reference 3.9925e-15/3.2010e-15 F |
| independent | VTRIP_SEL:miller_fall@1000ps | 0.11% | 5% or 2e-16 F | yes | ours 1.884167e-16 F, reference 1.886300e-16 F, error -2.133333e-19 F; switching/held: ours 3.3874e-15/3.1990e-15 F, reference 3.3876e-15/3.1990e-15 F |
| independent | SLOW:miller_rise@1000ps | 1.09% | 5% or 2e-16 F | yes | ours 8.004259e-16 F, reference 7.918200e-16 F, error 8.605926e-18 F; switching/held: ours 4.0014e-15/3.2010e-15 F, reference 3.9929e-15/3.2010e-15 F |
| independent | SLOW:miller_fall@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 1.884352e-16 F, reference 1.886700e-16 F, error -2.348148e-19 F; switching/held: ours 3.3874e-15/3.1990e-15 F, reference 3.3876e-15/3.1990e-15 F |
| independent | OE_N:miller_rise@1000ps | 1.68% | 5% or 2e-16 F | yes | ours 1.730759e-15 F, reference 1.702120e-15 F, error 2.863926e-17 F; switching/held: ours 9.6692e-15/7.9384e-15 F, reference 9.6408e-15/7.9387e-15 F |
| independent | OE_N:miller_fall@1000ps | 0.46% | 5% or 2e-16 F | yes | ours 4.896852e-16 F, reference 4.919600e-16 F, error -2.274815e-18 F; switching/held: ours 8.2353e-15/7.7456e-15 F, reference 8.2376e-15/7.7457e-15 F |
| independent | INP_DIS:miller_rise@1000ps | 1.15% | 5% or 2e-16 F | yes | ours 8.003981e-16 F, reference 7.912800e-16 F, error 9.118148e-18 F; switching/held: ours 4.0014e-15/3.2010e-15 F, reference 3.9923e-15/3.2010e-15 F |
| independent | INP_DIS:miller_fall@1000ps | 0.13% | 5% or 2e-16 F | yes | ours 1.884259e-16 F, reference 1.886700e-16 F, error -2.440741e-19 F; switching/held: ours 3.3875e-15/3.1990e-15 F, reference 3.3876e-15/3.1990e-15 F |
| independent | IB_MODE_SEL:miller_rise@1000ps | 1.15% | 5% or 2e-16 F | yes | ours 8.003981e-16 F, reference 7.913100e-16 F, error 9.088148e-18 F; switching/held: ours 4.0014e-15/3.2010e-15 F, reference 3.9924e-15/3.2010e-15 F |
| independent | IB_MODE_SEL:miller_fall@1000ps | 0.09% | 5% or 2e-16 F | yes | ours 1.884907e-16 F, reference 1.886600e-16 F, error -1.692593e-19 F; switching/held: ours 3.3875e-15/3.1990e-15 F, reference 3.3876e-15/3.1990e-15 F |
| independent | HLD_OVR:miller_rise@1000ps | 1.12% | 5% or 2e-16 F | yes | ours 8.007500e-16 F, reference 7.919100e-16 F, error 8.840000e-18 F; switching/held: ours 4.0017e-15/3.2010e-15 F, reference 3.9930e-15/3.2010e-15 F |
| independent | HLD_OVR:miller_fall@1000ps | 0.32% | 5% or 2e-16 F | yes | ours 1.880648e-16 F, reference 1.886600e-16 F, error -5.951852e-19 F; switching/held: ours 3.3874e-15/3.1993e-15 F, reference 3.3876e-15/3.1990e-15 F |
| independent | HLD_H_N:miller_rise@1000ps | 0.56% | 5% or 2e-16 F | yes | ours 7.547222e-16 F, reference 7.589600e-16 F, error -4.237778e-18 F; switching/held: ours 5.3665e-15/4.6117e-15 F, reference 5.3710e-15/4.6120e-15 F |
| independent | HLD_H_N:miller_fall@1000ps | 0.40% | 5% or 2e-16 F | yes | ours 1.465692e-15 F, reference 1.459850e-15 F, error 5.841919e-18 F; switching/held: ours 5.7447e-15/4.2790e-15 F, reference 5.7392e-15/4.2794e-15 F |
| independent | ENABLE_VSWITCH_H:miller_rise@1000ps | 0.31% | 5% or 2e-16 F | yes | ours 1.318384e-15 F, reference 1.322540e-15 F, error -4.156162e-18 F; switching/held: ours 1.0959e-14/9.6404e-15 F, reference 1.0963e-14/9.6404e-15 F |
| independent | ENABLE_VSWITCH_H:miller_fall@1000ps | 0.54% | 5% or 2e-16 F | yes | ours 1.566010e-15 F, reference 1.574580e-15 F, error -8.569899e-18 F; switching/held: ours 1.0874e-14/9.3077e-15 F, reference 1.0883e-14/9.3081e-15 F |
| independent | ENABLE_VDDIO:miller_rise@1000ps | 3.78% | 5% or 2e-16 F | yes | ours 1.974815e-16 F, reference 2.052500e-16 F, error -7.768519e-18 F; switching/held: ours 8.0997e-15/7.9022e-15 F, reference 8.1072e-15/7.9020e-15 F |
| independent | ENABLE_VDDIO:miller_fall@1000ps | 0.04% | 5% or 2e-16 F | yes | ours -9.488889e-17 F, reference -9.485000e-17 F, error -3.888889e-20 F; switching/held: ours 7.6364e-15/7.7313e-15 F, reference 7.6365e-15/7.7314e-15 F |
| independent | ENABLE_VDDA_H:miller_rise@1000ps | 0.47% | 5% or 2e-16 F | yes | ours 1.845909e-15 F, reference 1.837200e-15 F, error 8.709091e-18 F; switching/held: ours 1.2692e-14/1.0846e-14 F, reference 1.2684e-14/1.0847e-14 F |
| independent | ENABLE_VDDA_H:miller_fall@1000ps | 0.54% | 5% or 2e-16 F | yes | ours 2.112273e-15 F, reference 2.123700e-15 F, error -1.142727e-17 F; switching/held: ours 1.2601e-14/1.0489e-14 F, reference 1.2613e-14/1.0490e-14 F |
| independent | ENABLE_INP_H:miller_rise@1000ps | 2.48% | 5% or 2e-16 F | yes | ours -6.528283e-16 F, reference -6.370600e-16 F, error -1.576828e-17 F; switching/held: ours 8.7820e-15/9.4348e-15 F, reference 8.7832e-15/9.4202e-15 F |
| independent | ENABLE_INP_H:miller_fall@1000ps | 4.72% | 5% or 2e-16 F | yes | ours -2.005051e-16 F, reference -1.914600e-16 F, error -9.045051e-18 F; switching/held: ours 8.7891e-15/8.9896e-15 F, reference 8.7946e-15/8.9860e-15 F |
| independent | ENABLE_H:miller_rise@1000ps | 0.53% | 5% or 2e-16 F | yes | ours 2.486212e-15 F, reference 2.499500e-15 F, error -1.328788e-17 F; switching/held: ours 1.6329e-14/1.3843e-14 F, reference 1.6343e-14/1.3843e-14 F |
| independent | ENABLE_H:miller_fall@1000ps | 0.20% | 5% or 2e-16 F | yes | ours 1.974949e-15 F, reference 1.978900e-15 F, error -3.950505e-18 F; switching/held: ours 1.4812e-14/1.2837e-14 F, reference 1.4816e-14/1.2837e-14 F |
| independent | DM[2]:miller_rise@1000ps | 1.12% | 5% or 2e-16 F | yes | ours 8.003981e-16 F, reference 7.915300e-16 F, error 8.868148e-18 F; switching/held: ours 4.0014e-15/3.2010e-15 F, reference 3.9927e-15/3.2011e-15 F |
| independent | DM[2]:miller_fall@1000ps | 0.21% | 5% or 2e-16 F | yes | ours 1.882685e-16 F, reference 1.886700e-16 F, error -4.014815e-19 F; switching/held: ours 3.3873e-15/3.1990e-15 F, reference 3.3876e-15/3.1990e-15 F |
| independent | DM[1]:miller_rise@1000ps | 1.15% | 5% or 2e-16 F | yes | ours 8.003519e-16 F, reference 7.912400e-16 F, error 9.111852e-18 F; switching/held: ours 4.0014e-15/3.2010e-15 F, reference 3.9924e-15/3.2011e-15 F |
| independent | DM[1]:miller_fall@1000ps | 0.19% | 5% or 2e-16 F | yes | ours 1.882685e-16 F, reference 1.886200e-16 F, error -3.514815e-19 F; switching/held: ours 3.3872e-15/3.1990e-15 F, reference 3.3876e-15/3.1990e-15 F |
| independent | DM[0]:miller_rise@1000ps | 1.11% | 5% or 2e-16 F | yes | ours 8.004444e-16 F, reference 7.916200e-16 F, error 8.824444e-18 F; switching/held: ours 4.0014e-15/3.2010e-15 F, reference 3.9927e-15/3.2010e-15 F |
| independent | DM[0]:miller_fall@1000ps | 0.11% | 5% or 2e-16 F | yes | ours 1.884444e-16 F, reference 1.886600e-16 F, error -2.155556e-19 F; switching/held: ours 3.3875e-15/3.1990e-15 F, reference 3.3876e-15/3.1990e-15 F |
| independent | ANALOG_SEL:miller_rise@1000ps | 1.12% | 5% or 2e-16 F | yes | ours 5.405741e-16 F, reference 5.466800e-16 F, error -6.105926e-18 F; switching/held: ours 2.6142e-15/2.0736e-15 F, reference 2.6203e-15/2.0736e-15 F |
| independent | ANALOG_SEL:miller_fall@1000ps | 0.12% | 5% or 2e-16 F | yes | ours 5.518981e-16 F, reference 5.525800e-16 F, error -6.818519e-19 F; switching/held: ours 2.5638e-15/2.0119e-15 F, reference 2.5645e-15/2.0119e-15 F |
| independent | ANALOG_POL:miller_rise@1000ps | 1.37% | 5% or 2e-16 F | yes | ours 5.385000e-16 F, reference 5.459600e-16 F, error -7.460000e-18 F; switching/held: ours 2.6121e-15/2.0736e-15 F, reference 2.6196e-15/2.0736e-15 F |
| independent | ANALOG_POL:miller_fall@1000ps | 1.76% | 5% or 2e-16 F | yes | ours 4.795000e-16 F, reference 4.880800e-16 F, error -8.580000e-18 F; switching/held: ours 2.4914e-15/2.0119e-15 F, reference 2.5000e-15/2.0119e-15 F |
| independent | ANALOG_EN:miller_rise@1000ps | 0.34% | 5% or 2e-16 F | yes | ours 1.084722e-15 F, reference 1.081070e-15 F, error 3.652222e-18 F; switching/held: ours 5.5080e-15/4.4233e-15 F, reference 5.5044e-15/4.4233e-15 F |
| independent | ANALOG_EN:miller_fall@1000ps | 0.42% | 5% or 2e-16 F | yes | ours 4.585926e-16 F, reference 4.605100e-16 F, error -1.917407e-18 F; switching/held: ours 4.6671e-15/4.2086e-15 F, reference 4.6691e-15/4.2086e-15 F |
| independent | AMUXBUS_B:miller_rise@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 4.0908e-14/4.0908e-14 F, reference 4.0907e-14/4.0907e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_B:miller_fall@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 4.0728e-14/4.0728e-14 F, reference 4.0728e-14/4.0728e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_rise@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 4.0908e-14/4.0908e-14 F, reference 4.0907e-14/4.0907e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_fall@1000ps | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 4.0728e-14/4.0728e-14 F, reference 4.0728e-14/4.0728e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | PAD:miller_rise@1000ps | 1.13% | 5% or 2e-16 F | yes | ours 5.088889e-14 F, reference 5.031800e-14 F, error 5.708889e-16 F; switching/held: ours 5.9113e-13/5.4024e-13 F, reference 5.9060e-13/5.4028e-13 F |
| independent | PAD:miller_fall@1000ps | 3.20% | 5% or 2e-16 F | yes | ours -5.484848e-15 F, reference -5.315000e-15 F, error -1.698485e-16 F; switching/held: ours 5.8869e-13/5.9418e-13 F, reference 5.8867e-13/5.9399e-13 F |
| independent | OUT:miller_rise@1000ps | 0.15% | 5% or 2e-16 F | yes | ours 2.245833e-15 F, reference 2.249100e-15 F, error -3.266667e-18 F; switching/held: ours 1.2258e-14/1.0012e-14 F, reference 1.2261e-14/1.0012e-14 F |
| independent | OUT:miller_fall@1000ps | 0.74% | 5% or 2e-16 F | yes | ours 9.765741e-16 F, reference 9.838600e-16 F, error -7.285926e-18 F; switching/held: ours 1.0733e-14/9.7569e-15 F, reference 1.0741e-14/9.7575e-15 F |
| independent | PAD:max_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.602898e-10 F, reference 5.602898e-10 F, error 3.170000e-17 F; reference: own PAD capacitance 2.897885e-13 F + the grid's largest load 5.600000e-10 F |
| independent | PAD:max_transition | 1.07% | 5% or 2e-12 s | yes | ours 4.540600e-8 s, reference 4.492325e-8 s, error 4.827500e-10 s; reference: the larger of rise 4.492325e-8 s and fall 2.225835e-8 s at the corner (1.5e-9 s, 5.6e-10 F) |
| independent | OUT:max_transition | 0.00% | 5% or 2e-12 s | yes | ours 1.500000e-9 s, reference 1.500000e-9 s, error 2.067952e-25 s; reference: OUT's own transition measured at the corner (1.5e-9 s, 5.6e-10 F) |
| independent | PAD:output_voltage:vol | 0.02% | 5% or 1e-3 V | yes | ours 4.172196e-2 V, reference 4.171246e-2 V, error 9.500000e-6 V; reference load current 4e-3 A |
| independent | PAD:output_voltage:voh | 0.00% | 5% or 1e-3 V | yes | ours 3.162572e0 V, reference 3.162603e0 V, error -3.100000e-5 V; reference load current 4e-3 A |
| independent | PAD:output_voltage:vomin | 0.46% | 5% or 1e-3 V | yes | ours 2.822009e-9 V, reference 2.809173e-9 V, error 1.283600e-11 V; reference load current 4e-3 A |
| independent | PAD:output_voltage:vomax | 0.00% | 5% or 1e-3 V | yes | ours 3.299957e0 V, reference 3.299994e0 V, error -3.700000e-5 V; reference load current 4e-3 A |
| kit | PAD<-OUT:timing_sense | 0.00% | same as the kit | yes | ours positive_unate, kit positive_unate |
| kit | OUT-to-PAD combinational:cell_rise | 31.21% | median 25% | **no** | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error -30.5%; PAD<-OUT:cell_rise median 31.2% over 49 points |
| kit | OUT-to-PAD combinational:cell_fall | 30.88% | median 25% | **no** | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error -28.6%; PAD<-OUT:cell_fall median 30.9% over 49 points |
| kit | OUT-to-PAD combinational:rise_transition | 34.84% | median 25% | **no** | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error -32.8%; PAD<-OUT:rise_transition median 34.8% over 49 points |
| kit | OUT-to-PAD combinational:fall_transition | 21.69% | median 25% | yes | 49 kit points at the kit's external loads over 1 arc(s) of the class; mean signed error -17.5%; PAD<-OUT:fall_transition median 21.7% over 49 points |

## Left out of the released library

- PAD<-OUT:cell_rise (OUT-to-PAD combinational:cell_rise)
- PAD<-OUT:rise_transition (OUT-to-PAD combinational:rise_transition)
- PAD<-OUT:cell_fall (OUT-to-PAD combinational:cell_fall)
- PAD<-OUT:fall_transition (passed, left out with PAD<-OUT:cell_fall)
- PAD<-OUT (whole arc: no table left)
