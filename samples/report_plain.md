# napin report: sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `plain`

Made by `napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain` at commit `c10468a`: 59 ngspice runs (0 reused from the deck-hash cache of the same work folder).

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

Switching: the Liberty values. Held: every output net of the pin's first stage held at its level before the edge (napin: an ideal source through a 1 ohm switch; reference: a 100 pF capacitor whose far plate a source moves between the levels). Miller = switching - held.

| pin | state | rise | fall | reference rise | reference fall | held rise | held fall | reference held rise | reference held fall | Miller share rise | Miller share fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | drive | 40.91 fF | 40.73 fF | 40.91 fF | 40.73 fF | 40.91 fF | 40.73 fF | 40.91 fF | 40.73 fF | 0.0 % | 0.0 % |
| AMUXBUS_B | drive | 40.91 fF | 40.73 fF | 40.91 fF | 40.73 fF | 40.91 fF | 40.73 fF | 40.91 fF | 40.73 fF | 0.0 % | 0.0 % |
| ANALOG_EN | drive | 5.51 fF | 4.67 fF | 5.51 fF | 4.67 fF | 4.42 fF | 4.21 fF | 4.42 fF | 4.21 fF | 19.7 % | 9.8 % |
| ANALOG_POL | drive | 2.61 fF | 2.49 fF | 2.62 fF | 2.49 fF | 2.07 fF | 2.01 fF | 2.07 fF | 2.01 fF | 20.6 % | 19.2 % |
| ANALOG_SEL | drive | 2.61 fF | 2.56 fF | 2.61 fF | 2.56 fF | 2.07 fF | 2.01 fF | 2.07 fF | 2.01 fF | 20.7 % | 21.5 % |
| DM[0] | drive | 4.00 fF | 3.39 fF | 4.00 fF | 3.39 fF | 3.20 fF | 3.20 fF | 3.20 fF | 3.20 fF | 19.9 % | 5.6 % |
| DM[1] | drive | 4.00 fF | 3.39 fF | 4.00 fF | 3.39 fF | 3.20 fF | 3.20 fF | 3.20 fF | 3.20 fF | 20.0 % | 5.6 % |
| DM[2] | drive | 4.00 fF | 3.39 fF | 4.00 fF | 3.39 fF | 3.20 fF | 3.20 fF | 3.20 fF | 3.20 fF | 20.0 % | 5.6 % |
| ENABLE_H | drive | 16.30 fF | 14.81 fF | 16.30 fF | 14.81 fF | 13.84 fF | 12.84 fF | 13.85 fF | 12.84 fF | 15.1 % | 13.3 % |
| ENABLE_INP_H | drive | 8.74 fF | 8.73 fF | 8.78 fF | 8.73 fF | 9.45 fF | 8.99 fF | 9.42 fF | 8.99 fF | -8.1 % | -3.0 % |
| ENABLE_VDDA_H | drive | 12.70 fF | 12.60 fF | 12.70 fF | 12.60 fF | 10.85 fF | 10.49 fF | 10.86 fF | 10.49 fF | 14.6 % | 16.8 % |
| ENABLE_VDDIO | drive | 8.02 fF | 7.64 fF | 8.02 fF | 7.64 fF | 7.89 fF | 7.73 fF | 7.89 fF | 7.72 fF | 1.6 % | -1.2 % |
| ENABLE_VSWITCH_H | drive | 10.96 fF | 10.87 fF | 10.96 fF | 10.87 fF | 9.64 fF | 9.31 fF | 9.64 fF | 9.31 fF | 12.0 % | 14.4 % |
| HLD_H_N | drive | 5.37 fF | 5.74 fF | 5.37 fF | 5.75 fF | 4.61 fF | 4.28 fF | 4.62 fF | 4.28 fF | 14.1 % | 25.5 % |
| HLD_OVR | drive | 4.00 fF | 3.39 fF | 4.00 fF | 3.39 fF | 3.20 fF | 3.20 fF | 3.20 fF | 3.20 fF | 20.0 % | 5.6 % |
| IB_MODE_SEL | drive | 4.00 fF | 3.39 fF | 4.00 fF | 3.39 fF | 3.20 fF | 3.20 fF | 3.20 fF | 3.20 fF | 20.0 % | 5.6 % |
| INP_DIS | drive | 4.00 fF | 3.39 fF | 4.00 fF | 3.39 fF | 3.20 fF | 3.20 fF | 3.20 fF | 3.20 fF | 20.0 % | 5.6 % |
| OE_N | drive | 9.67 fF | 8.24 fF | 9.67 fF | 8.24 fF | 7.94 fF | 7.75 fF | 7.94 fF | 7.76 fF | 17.9 % | 6.0 % |
| SLOW | drive | 4.00 fF | 3.39 fF | 4.00 fF | 3.39 fF | 3.20 fF | 3.20 fF | 3.20 fF | 3.20 fF | 20.0 % | 5.6 % |
| VTRIP_SEL | drive | 4.00 fF | 3.39 fF | 4.00 fF | 3.39 fF | 3.20 fF | 3.20 fF | 3.20 fF | 3.20 fF | 20.0 % | 5.6 % |
| OUT | drive | 12.26 fF | 10.74 fF | 12.26 fF | 10.74 fF | 10.01 fF | 9.76 fF | 10.01 fF | 9.78 fF | 18.3 % | 9.1 % |
| PAD | driver_off | 591.13 fF | 588.72 fF | 591.12 fF | 588.72 fF | 540.24 fF | 595.10 fF | 540.25 fF | 595.20 fF | 8.6 % | -1.1 % |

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

index_2 of the tables is the external load plus napin's PAD capacitance, 589.92 fF.

### PAD capacitance against the ramp (0-100 %) of the charging source

| ramp | rise | fall | mean |
|---|---|---|---|
| 10.0 ps | 261.56 fF | 266.32 fF | 263.94 fF |
| 100.0 ps | 410.22 fF | 435.58 fF | 422.90 fF |
| 1000.0 ps | 591.13 fF | 588.72 fF | 589.92 fF |
| 5000.0 ps | 648.68 fF | 629.75 fF | 639.21 fF |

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
| used to choose the grid | 100.0 ps | 0.30 pF | 1953.1 ps | 2025.2 ps | 678.8 ps | 636.1 ps | positive_unate |
| used to choose the grid | 250.0 ps | 2.00 pF | 2540.8 ps | 2598.9 ps | 848.6 ps | 787.3 ps | positive_unate |
| used to choose the grid | 1000.0 ps | 13.00 pF | 3639.5 ps | 4126.9 ps | 1486.9 ps | 2056.7 ps | positive_unate |
| used to choose the grid | 700.0 ps | 40.00 pF | 5379.1 ps | 6102.8 ps | 3981.4 ps | 3320.9 ps | positive_unate |
| used to choose the grid | 1200.0 ps | 370.00 pF | 24509.9 ps | 17045.2 ps | 30754.1 ps | 15613.8 ps | positive_unate |

Points marked as used were seen when the load grid was chosen; the unseen ones were fixed by a written rule (the pad's configuration) before any result at them. Each arc verdict below gives its worst error over all points and over the unseen points alone.

## Verdicts

| check | entry | figure | limit | pass | detail |
|---|---|---|---|---|---|
| independent | VTRIP_SEL:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.694523e-15 F, reference 3.694585e-15 F, error -6.185200e-20 F |
| independent | VTRIP_SEL:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.001259e-15 F, reference 4.001450e-15 F, error -1.907410e-19 F |
| independent | VTRIP_SEL:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.387787e-15 F, reference 3.387720e-15 F, error 6.703700e-20 F |
| independent | SLOW:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.694514e-15 F, reference 3.694630e-15 F, error -1.161110e-19 F |
| independent | SLOW:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 4.001222e-15 F, reference 4.001450e-15 F, error -2.277780e-19 F |
| independent | SLOW:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.387806e-15 F, reference 3.387810e-15 F, error -4.444000e-21 F |
| independent | OE_N:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.953491e-15 F, reference 8.953735e-15 F, error -2.442590e-19 F |
| independent | OE_N:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 9.668704e-15 F, reference 9.669210e-15 F, error -5.062960e-19 F |
| independent | OE_N:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.238278e-15 F, reference 8.238260e-15 F, error 1.777800e-20 F |
| independent | INP_DIS:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.694468e-15 F, reference 3.694600e-15 F, error -1.324070e-19 F |
| independent | INP_DIS:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.001213e-15 F, reference 4.001410e-15 F, error -1.970370e-19 F |
| independent | INP_DIS:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.387722e-15 F, reference 3.387790e-15 F, error -6.777800e-20 F |
| independent | IB_MODE_SEL:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.694417e-15 F, reference 3.694615e-15 F, error -1.983330e-19 F |
| independent | IB_MODE_SEL:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 4.001102e-15 F, reference 4.001450e-15 F, error -3.481480e-19 F |
| independent | IB_MODE_SEL:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.387731e-15 F, reference 3.387780e-15 F, error -4.851900e-20 F |
| independent | HLD_OVR:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.694556e-15 F, reference 3.694720e-15 F, error -1.644440e-19 F |
| independent | HLD_OVR:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 4.001537e-15 F, reference 4.001800e-15 F, error -2.629630e-19 F |
| independent | HLD_OVR:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.387574e-15 F, reference 3.387640e-15 F, error -6.592600e-20 F |
| independent | HLD_H_N:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 5.554949e-15 F, reference 5.555765e-15 F, error -8.155050e-19 F |
| independent | HLD_H_N:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.366465e-15 F, reference 5.366530e-15 F, error -6.535400e-20 F |
| independent | HLD_H_N:fall_capacitance | 0.03% | 5% or 2e-16 F | yes | ours 5.743434e-15 F, reference 5.745000e-15 F, error -1.565657e-18 F |
| independent | ENABLE_VSWITCH_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.091621e-14 F, reference 1.091620e-14 F, error 1.212000e-20 F |
| independent | ENABLE_VSWITCH_H:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.095874e-14 F, reference 1.095870e-14 F, error 3.737000e-20 F |
| independent | ENABLE_VSWITCH_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.087369e-14 F, reference 1.087370e-14 F, error -1.313000e-20 F |
| independent | ENABLE_VDDIO:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.829231e-15 F, reference 7.829210e-15 F, error 2.148100e-20 F |
| independent | ENABLE_VDDIO:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.022093e-15 F, reference 8.022010e-15 F, error 8.259300e-20 F |
| independent | ENABLE_VDDIO:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 7.636370e-15 F, reference 7.636410e-15 F, error -3.963000e-20 F |
| independent | ENABLE_VDDA_H:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.264934e-14 F, reference 1.265005e-14 F, error -7.065700e-19 F |
| independent | ENABLE_VDDA_H:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 1.269727e-14 F, reference 1.269840e-14 F, error -1.127270e-18 F |
| independent | ENABLE_VDDA_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.260141e-14 F, reference 1.260170e-14 F, error -2.858600e-19 F |
| independent | ENABLE_INP_H:capacitance | 0.24% | 5% or 2e-16 F | yes | ours 8.734066e-15 F, reference 8.755450e-15 F, error -2.138434e-17 F |
| independent | ENABLE_INP_H:rise_capacitance | 0.49% | 5% or 2e-16 F | yes | ours 8.741263e-15 F, reference 8.784000e-15 F, error -4.273737e-17 F |
| independent | ENABLE_INP_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 8.726869e-15 F, reference 8.726900e-15 F, error -3.131300e-20 F |
| independent | ENABLE_H:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.555556e-14 F, reference 1.555555e-14 F, error 5.560000e-21 F |
| independent | ENABLE_H:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.629944e-14 F, reference 1.629940e-14 F, error 4.444000e-20 F |
| independent | ENABLE_H:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.481167e-14 F, reference 1.481170e-14 F, error -3.333000e-20 F |
| independent | DM[2]:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.694292e-15 F, reference 3.694515e-15 F, error -2.233330e-19 F |
| independent | DM[2]:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.001250e-15 F, reference 4.001210e-15 F, error 4.000000e-20 F |
| independent | DM[2]:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.387333e-15 F, reference 3.387820e-15 F, error -4.866670e-19 F |
| independent | DM[1]:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.694287e-15 F, reference 3.694495e-15 F, error -2.079630e-19 F |
| independent | DM[1]:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.001241e-15 F, reference 4.001240e-15 F, error 7.410000e-22 F |
| independent | DM[1]:fall_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 3.387333e-15 F, reference 3.387750e-15 F, error -4.166670e-19 F |
| independent | DM[0]:capacitance | 0.05% | 5% or 2e-16 F | yes | ours 3.692597e-15 F, reference 3.694515e-15 F, error -1.917778e-18 F |
| independent | DM[0]:rise_capacitance | 0.10% | 5% or 2e-16 F | yes | ours 3.997380e-15 F, reference 4.001220e-15 F, error -3.840370e-18 F |
| independent | DM[0]:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 3.387815e-15 F, reference 3.387810e-15 F, error 4.815000e-21 F |
| independent | ANALOG_SEL:capacitance | 0.02% | 5% or 2e-16 F | yes | ours 2.588829e-15 F, reference 2.589225e-15 F, error -3.962960e-19 F |
| independent | ANALOG_SEL:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 2.614231e-15 F, reference 2.614570e-15 F, error -3.385190e-19 F |
| independent | ANALOG_SEL:fall_capacitance | 0.02% | 5% or 2e-16 F | yes | ours 2.563426e-15 F, reference 2.563880e-15 F, error -4.540740e-19 F |
| independent | ANALOG_POL:capacitance | 0.08% | 5% or 2e-16 F | yes | ours 2.551769e-15 F, reference 2.553920e-15 F, error -2.151481e-18 F |
| independent | ANALOG_POL:rise_capacitance | 0.12% | 5% or 2e-16 F | yes | ours 2.612102e-15 F, reference 2.615280e-15 F, error -3.178148e-18 F |
| independent | ANALOG_POL:fall_capacitance | 0.05% | 5% or 2e-16 F | yes | ours 2.491435e-15 F, reference 2.492560e-15 F, error -1.124815e-18 F |
| independent | ANALOG_EN:capacitance | 0.01% | 5% or 2e-16 F | yes | ours 5.087806e-15 F, reference 5.087530e-15 F, error 2.755560e-19 F |
| independent | ANALOG_EN:rise_capacitance | 0.01% | 5% or 2e-16 F | yes | ours 5.508000e-15 F, reference 5.507450e-15 F, error 5.500000e-19 F |
| independent | ANALOG_EN:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.667611e-15 F, reference 4.667610e-15 F, error 1.111000e-21 F |
| independent | AMUXBUS_B:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.081795e-14 F, reference 4.081795e-14 F, error 4.550000e-21 F |
| independent | AMUXBUS_B:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.090783e-14 F, reference 4.090780e-14 F, error 2.828000e-20 F |
| independent | AMUXBUS_B:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.072808e-14 F, reference 4.072810e-14 F, error -1.919000e-20 F |
| independent | AMUXBUS_A:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.081795e-14 F, reference 4.081750e-14 F, error 4.545500e-19 F |
| independent | AMUXBUS_A:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.090783e-14 F, reference 4.090690e-14 F, error 9.282800e-19 F |
| independent | AMUXBUS_A:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 4.072808e-14 F, reference 4.072810e-14 F, error -1.919000e-20 F |
| independent | PAD:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.899217e-13 F, reference 5.899215e-13 F, error 2.172000e-19 F |
| independent | PAD:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.911263e-13 F, reference 5.911240e-13 F, error 2.262600e-18 F |
| independent | PAD:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 5.887172e-13 F, reference 5.887190e-13 F, error -1.828300e-18 F |
| independent | OUT:capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.149852e-14 F, reference 1.149850e-14 F, error 1.852000e-20 F |
| independent | OUT:rise_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.225787e-14 F, reference 1.225790e-14 F, error -2.963000e-20 F |
| independent | OUT:fall_capacitance | 0.00% | 5% or 2e-16 F | yes | ours 1.073917e-14 F, reference 1.073910e-14 F, error 6.667000e-20 F |
| independent | PAD<-OUT:cell_rise | 1.92% | 5% or 2e-12 s | yes | worst of 11 points at (7.0000e-10 s, 4.0000e-11 F) [used to choose the grid]: ours 5.275918e-9 s, reference 5.379138e-9 s, error -1.032200e-10 s (0.38 of the allowed); over the 6 unseen points alone: 1.68% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 2.096683e-8 s, reference 2.062120e-8 s, error 3.456260e-10 s (0.34 of the allowed)) |
| independent | PAD<-OUT:cell_fall | 0.94% | 5% or 2e-12 s | yes | worst of 11 points at (1.3000e-9 s, 3.0000e-10 F): ours 1.500890e-8 s, reference 1.486877e-8 s, error 1.401300e-10 s (0.19 of the allowed); over the 6 unseen points alone: 0.94% (worst of 6 points at (1.3000e-9 s, 3.0000e-10 F): ours 1.500890e-8 s, reference 1.486877e-8 s, error 1.401300e-10 s (0.19 of the allowed)) |
| independent | PAD<-OUT:rise_transition | 2.51% | 5% or 2e-12 s | yes | worst of 11 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.053523e-9 s, reference 1.027738e-9 s, error 2.578453e-11 s (0.50 of the allowed); over the 6 unseen points alone: 2.51% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.053523e-9 s, reference 1.027738e-9 s, error 2.578453e-11 s (0.50 of the allowed)) |
| independent | PAD<-OUT:fall_transition | 1.65% | 5% or 2e-12 s | yes | worst of 11 points at (1.0000e-9 s, 1.3000e-11 F) [used to choose the grid]: ours 2.022740e-9 s, reference 2.056683e-9 s, error -3.394300e-11 s (0.33 of the allowed); over the 6 unseen points alone: 1.13% (worst of 6 points at (3.0000e-10 s, 7.0000e-12 F): ours 1.283104e-9 s, reference 1.268768e-9 s, error 1.433649e-11 s (0.23 of the allowed)) |
| independent | PAD<-OUT:timing_sense | 0.00% | 0 reference points with another sense | yes | written positive_unate matches every reference waveform |
| independent | VTRIP_SEL:miller_rise | 0.02% | 5% or 2e-16 F | yes | ours 8.002593e-16 F, reference 8.004000e-16 F, error -1.407407e-19 F; switching/held: ours 4.0013e-15/3.2010e-15 F, reference 4.0015e-15/3.2010e-15 F |
| independent | VTRIP_SEL:miller_fall | 2.40% | 5% or 2e-16 F | yes | ours 1.887685e-16 F, reference 1.843500e-16 F, error 4.418519e-18 F; switching/held: ours 3.3878e-15/3.1990e-15 F, reference 3.3877e-15/3.2034e-15 F |
| independent | SLOW:miller_rise | 0.02% | 5% or 2e-16 F | yes | ours 8.002130e-16 F, reference 8.004000e-16 F, error -1.870370e-19 F; switching/held: ours 4.0012e-15/3.2010e-15 F, reference 4.0015e-15/3.2010e-15 F |
| independent | SLOW:miller_fall | 2.36% | 5% or 2e-16 F | yes | ours 1.887963e-16 F, reference 1.844500e-16 F, error 4.346296e-18 F; switching/held: ours 3.3878e-15/3.1990e-15 F, reference 3.3878e-15/3.2034e-15 F |
| independent | OE_N:miller_rise | 0.02% | 5% or 2e-16 F | yes | ours 1.730296e-15 F, reference 1.730610e-15 F, error -3.137037e-19 F; switching/held: ours 9.6687e-15/7.9384e-15 F, reference 9.6692e-15/7.9386e-15 F |
| independent | OE_N:miller_fall | 3.52% | 5% or 2e-16 F | yes | ours 4.930648e-16 F, reference 4.762800e-16 F, error 1.678481e-17 F; switching/held: ours 8.2383e-15/7.7452e-15 F, reference 8.2383e-15/7.7620e-15 F |
| independent | INP_DIS:miller_rise | 0.02% | 5% or 2e-16 F | yes | ours 8.002037e-16 F, reference 8.003600e-16 F, error -1.562963e-19 F; switching/held: ours 4.0012e-15/3.2010e-15 F, reference 4.0014e-15/3.2010e-15 F |
| independent | INP_DIS:miller_fall | 2.32% | 5% or 2e-16 F | yes | ours 1.887037e-16 F, reference 1.844200e-16 F, error 4.283704e-18 F; switching/held: ours 3.3877e-15/3.1990e-15 F, reference 3.3878e-15/3.2034e-15 F |
| independent | IB_MODE_SEL:miller_rise | 0.04% | 5% or 2e-16 F | yes | ours 8.000926e-16 F, reference 8.004000e-16 F, error -3.074074e-19 F; switching/held: ours 4.0011e-15/3.2010e-15 F, reference 4.0015e-15/3.2010e-15 F |
| independent | IB_MODE_SEL:miller_fall | 2.33% | 5% or 2e-16 F | yes | ours 1.887037e-16 F, reference 1.844000e-16 F, error 4.303704e-18 F; switching/held: ours 3.3877e-15/3.1990e-15 F, reference 3.3878e-15/3.2034e-15 F |
| independent | HLD_OVR:miller_rise | 0.03% | 5% or 2e-16 F | yes | ours 8.005278e-16 F, reference 8.007500e-16 F, error -2.222222e-19 F; switching/held: ours 4.0015e-15/3.2010e-15 F, reference 4.0018e-15/3.2010e-15 F |
| independent | HLD_OVR:miller_fall | 2.32% | 5% or 2e-16 F | yes | ours 1.885648e-16 F, reference 1.842900e-16 F, error 4.274815e-18 F; switching/held: ours 3.3876e-15/3.1990e-15 F, reference 3.3876e-15/3.2033e-15 F |
| independent | HLD_H_N:miller_rise | 0.52% | 5% or 2e-16 F | yes | ours 7.546869e-16 F, reference 7.507600e-16 F, error 3.926869e-18 F; switching/held: ours 5.3665e-15/4.6118e-15 F, reference 5.3665e-15/4.6158e-15 F |
| independent | HLD_H_N:miller_fall | 0.11% | 5% or 2e-16 F | yes | ours 1.464429e-15 F, reference 1.465980e-15 F, error -1.550707e-18 F; switching/held: ours 5.7434e-15/4.2790e-15 F, reference 5.7450e-15/4.2790e-15 F |
| independent | ENABLE_VSWITCH_H:miller_rise | 0.01% | 5% or 2e-16 F | yes | ours 1.318434e-15 F, reference 1.318320e-15 F, error 1.143434e-19 F; switching/held: ours 1.0959e-14/9.6403e-15 F, reference 1.0959e-14/9.6404e-15 F |
| independent | ENABLE_VSWITCH_H:miller_fall | 0.01% | 5% or 2e-16 F | yes | ours 1.566061e-15 F, reference 1.565850e-15 F, error 2.106061e-19 F; switching/held: ours 1.0874e-14/9.3076e-15 F, reference 1.0874e-14/9.3079e-15 F |
| independent | ENABLE_VDDIO:miller_rise | 1.08% | 5% or 2e-16 F | yes | ours 1.293426e-16 F, reference 1.307500e-16 F, error -1.407407e-18 F; switching/held: ours 8.0221e-15/7.8927e-15 F, reference 8.0220e-15/7.8913e-15 F |
| independent | ENABLE_VDDIO:miller_fall | 13.95% | 5% or 2e-16 F | yes | ours -9.488889e-17 F, reference -8.327000e-17 F, error -1.161889e-17 F; switching/held: ours 7.6364e-15/7.7313e-15 F, reference 7.6364e-15/7.7197e-15 F |
| independent | ENABLE_VDDA_H:miller_rise | 0.43% | 5% or 2e-16 F | yes | ours 1.850859e-15 F, reference 1.842900e-15 F, error 7.958586e-18 F; switching/held: ours 1.2697e-14/1.0846e-14 F, reference 1.2698e-14/1.0855e-14 F |
| independent | ENABLE_VDDA_H:miller_fall | 0.01% | 5% or 2e-16 F | yes | ours 2.112374e-15 F, reference 2.112100e-15 F, error 2.737374e-19 F; switching/held: ours 1.2601e-14/1.0489e-14 F, reference 1.2602e-14/1.0490e-14 F |
| independent | ENABLE_INP_H:miller_rise | 10.90% | 5% or 2e-16 F | yes | ours -7.051515e-16 F, reference -6.358600e-16 F, error -6.929152e-17 F; switching/held: ours 8.7413e-15/9.4464e-15 F, reference 8.7840e-15/9.4199e-15 F |
| independent | ENABLE_INP_H:miller_fall | 0.56% | 5% or 2e-16 F | yes | ours -2.612121e-16 F, reference -2.597500e-16 F, error -1.462121e-18 F; switching/held: ours 8.7269e-15/8.9881e-15 F, reference 8.7269e-15/8.9867e-15 F |
| independent | ENABLE_H:miller_rise | 0.38% | 5% or 2e-16 F | yes | ours 2.455101e-15 F, reference 2.445700e-15 F, error 9.401010e-18 F; switching/held: ours 1.6299e-14/1.3844e-14 F, reference 1.6299e-14/1.3854e-14 F |
| independent | ENABLE_H:miller_fall | 0.08% | 5% or 2e-16 F | yes | ours 1.974949e-15 F, reference 1.976500e-15 F, error -1.550505e-18 F; switching/held: ours 1.4812e-14/1.2837e-14 F, reference 1.4812e-14/1.2835e-14 F |
| independent | DM[2]:miller_rise | 0.19% | 5% or 2e-16 F | yes | ours 8.002315e-16 F, reference 7.987300e-16 F, error 1.501481e-18 F; switching/held: ours 4.0012e-15/3.2010e-15 F, reference 4.0012e-15/3.2025e-15 F |
| independent | DM[2]:miller_fall | 0.26% | 5% or 2e-16 F | yes | ours 1.883148e-16 F, reference 1.888000e-16 F, error -4.851852e-19 F; switching/held: ours 3.3873e-15/3.1990e-15 F, reference 3.3878e-15/3.1990e-15 F |
| independent | DM[1]:miller_rise | 0.19% | 5% or 2e-16 F | yes | ours 8.002407e-16 F, reference 7.987600e-16 F, error 1.480741e-18 F; switching/held: ours 4.0012e-15/3.2010e-15 F, reference 4.0012e-15/3.2025e-15 F |
| independent | DM[1]:miller_fall | 0.22% | 5% or 2e-16 F | yes | ours 1.883148e-16 F, reference 1.887300e-16 F, error -4.151852e-19 F; switching/held: ours 3.3873e-15/3.1990e-15 F, reference 3.3877e-15/3.1990e-15 F |
| independent | DM[0]:miller_rise | 0.48% | 5% or 2e-16 F | yes | ours 7.963333e-16 F, reference 8.001700e-16 F, error -3.836667e-18 F; switching/held: ours 3.9974e-15/3.2010e-15 F, reference 4.0012e-15/3.2010e-15 F |
| independent | DM[0]:miller_fall | 2.37% | 5% or 2e-16 F | yes | ours 1.888056e-16 F, reference 1.844400e-16 F, error 4.365556e-18 F; switching/held: ours 3.3878e-15/3.1990e-15 F, reference 3.3878e-15/3.2034e-15 F |
| independent | ANALOG_SEL:miller_rise | 0.05% | 5% or 2e-16 F | yes | ours 5.406019e-16 F, reference 5.408900e-16 F, error -2.881481e-19 F; switching/held: ours 2.6142e-15/2.0736e-15 F, reference 2.6146e-15/2.0737e-15 F |
| independent | ANALOG_SEL:miller_fall | 0.23% | 5% or 2e-16 F | yes | ours 5.515463e-16 F, reference 5.502700e-16 F, error 1.276296e-18 F; switching/held: ours 2.5634e-15/2.0119e-15 F, reference 2.5639e-15/2.0136e-15 F |
| independent | ANALOG_POL:miller_rise | 0.58% | 5% or 2e-16 F | yes | ours 5.384722e-16 F, reference 5.416100e-16 F, error -3.137778e-18 F; switching/held: ours 2.6121e-15/2.0736e-15 F, reference 2.6153e-15/2.0737e-15 F |
| independent | ANALOG_POL:miller_fall | 0.13% | 5% or 2e-16 F | yes | ours 4.795556e-16 F, reference 4.789500e-16 F, error 6.055556e-19 F; switching/held: ours 2.4914e-15/2.0119e-15 F, reference 2.4926e-15/2.0136e-15 F |
| independent | ANALOG_EN:miller_rise | 0.06% | 5% or 2e-16 F | yes | ours 1.084722e-15 F, reference 1.084060e-15 F, error 6.622222e-19 F; switching/held: ours 5.5080e-15/4.4233e-15 F, reference 5.5074e-15/4.4234e-15 F |
| independent | ANALOG_EN:miller_fall | 0.74% | 5% or 2e-16 F | yes | ours 4.591019e-16 F, reference 4.557200e-16 F, error 3.381852e-18 F; switching/held: ours 4.6676e-15/4.2085e-15 F, reference 4.6676e-15/4.2119e-15 F |
| independent | AMUXBUS_B:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 4.0908e-14/4.0908e-14 F, reference 4.0908e-14/4.0908e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_B:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 4.0728e-14/4.0728e-14 F, reference 4.0728e-14/4.0728e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_rise | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 4.0908e-14/4.0908e-14 F, reference 4.0907e-14/4.0907e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | AMUXBUS_A:miller_fall | 0.00% | 5% or 2e-16 F | yes | ours 0.000000e0 F, reference 0.000000e0 F, error 0.000000e0 F; switching/held: ours 4.0728e-14/4.0728e-14 F, reference 4.0728e-14/4.0728e-14 F (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit) |
| independent | PAD:miller_rise | 0.03% | 5% or 2e-16 F | yes | ours 5.088889e-14 F, reference 5.087200e-14 F, error 1.688889e-17 F; switching/held: ours 5.9113e-13/5.4024e-13 F, reference 5.9112e-13/5.4025e-13 F |
| independent | PAD:miller_fall | 1.62% | 5% or 2e-16 F | yes | ours -6.378788e-15 F, reference -6.484000e-15 F, error 1.052121e-16 F; switching/held: ours 5.8872e-13/5.9510e-13 F, reference 5.8872e-13/5.9520e-13 F |
| independent | OUT:miller_rise | 0.01% | 5% or 2e-16 F | yes | ours 2.245833e-15 F, reference 2.245600e-15 F, error 2.333333e-19 F; switching/held: ours 1.2258e-14/1.0012e-14 F, reference 1.2258e-14/1.0012e-14 F |
| independent | OUT:miller_fall | 1.94% | 5% or 2e-16 F | yes | ours 9.822222e-16 F, reference 9.635200e-16 F, error 1.870222e-17 F; switching/held: ours 1.0739e-14/9.7569e-15 F, reference 1.0739e-14/9.7756e-15 F |
| kit | ENABLE_VSWITCH_H:capacitance | 61.35% | median 25% | **no** | ours 1.091621e-14 F, kit 2.824100e-14 F |
| kit | ENABLE_VSWITCH_H:rise_capacitance | 61.20% | median 25% | **no** | ours 1.095874e-14 F, kit 2.824500e-14 F |
| kit | ENABLE_VSWITCH_H:fall_capacitance | 61.49% | median 25% | **no** | ours 1.087369e-14 F, kit 2.823600e-14 F |
| kit | ANALOG_EN:capacitance | 84.48% | median 25% | **no** | ours 5.087806e-15 F, kit 3.278400e-14 F |
| kit | ANALOG_EN:rise_capacitance | 83.38% | median 25% | **no** | ours 5.508000e-15 F, kit 3.315000e-14 F |
| kit | ANALOG_EN:fall_capacitance | 85.60% | median 25% | **no** | ours 4.667611e-15 F, kit 3.241800e-14 F |
| kit | ENABLE_VDDIO:capacitance | 84.93% | median 25% | **no** | ours 7.829231e-15 F, kit 5.196900e-14 F |
| kit | ENABLE_VDDIO:rise_capacitance | 84.73% | median 25% | **no** | ours 8.022093e-15 F, kit 5.252500e-14 F |
| kit | ENABLE_VDDIO:fall_capacitance | 85.15% | median 25% | **no** | ours 7.636370e-15 F, kit 5.141300e-14 F |
| kit | ANALOG_SEL:capacitance | 84.55% | median 25% | **no** | ours 2.588829e-15 F, kit 1.676100e-14 F |
| kit | ANALOG_SEL:rise_capacitance | 84.48% | median 25% | **no** | ours 2.614231e-15 F, kit 1.684000e-14 F |
| kit | ANALOG_SEL:fall_capacitance | 84.63% | median 25% | **no** | ours 2.563426e-15 F, kit 1.668100e-14 F |
| kit | OUT:capacitance | 68.75% | median 25% | **no** | ours 1.149852e-14 F, kit 3.679300e-14 F |
| kit | OUT:rise_capacitance | 67.24% | median 25% | **no** | ours 1.225787e-14 F, kit 3.741800e-14 F |
| kit | OUT:fall_capacitance | 70.31% | median 25% | **no** | ours 1.073917e-14 F, kit 3.616700e-14 F |
| kit | ENABLE_INP_H:capacitance | 29.01% | median 25% | **no** | ours 8.734066e-15 F, kit 1.230400e-14 F |
| kit | ENABLE_INP_H:rise_capacitance | 30.64% | median 25% | **no** | ours 8.741263e-15 F, kit 1.260300e-14 F |
| kit | ENABLE_INP_H:fall_capacitance | 27.31% | median 25% | **no** | ours 8.726869e-15 F, kit 1.200600e-14 F |
| kit | VTRIP_SEL:capacitance | 45.06% | median 25% | **no** | ours 3.694523e-15 F, kit 6.725000e-15 F |
| kit | VTRIP_SEL:rise_capacitance | 42.08% | median 25% | **no** | ours 4.001259e-15 F, kit 6.908000e-15 F |
| kit | VTRIP_SEL:fall_capacitance | 48.22% | median 25% | **no** | ours 3.387787e-15 F, kit 6.543000e-15 F |
| kit | ANALOG_POL:capacitance | 85.56% | median 25% | **no** | ours 2.551769e-15 F, kit 1.767700e-14 F |
| kit | ANALOG_POL:rise_capacitance | 85.29% | median 25% | **no** | ours 2.612102e-15 F, kit 1.776300e-14 F |
| kit | ANALOG_POL:fall_capacitance | 85.84% | median 25% | **no** | ours 2.491435e-15 F, kit 1.759200e-14 F |
| kit | IB_MODE_SEL:capacitance | 30.83% | median 25% | **no** | ours 3.694417e-15 F, kit 5.341000e-15 F |
| kit | IB_MODE_SEL:rise_capacitance | 27.28% | median 25% | **no** | ours 4.001102e-15 F, kit 5.502000e-15 F |
| kit | IB_MODE_SEL:fall_capacitance | 34.59% | median 25% | **no** | ours 3.387731e-15 F, kit 5.179000e-15 F |
| kit | HLD_H_N:capacitance | 3.79% | median 25% | yes | ours 5.554949e-15 F, kit 5.352000e-15 F |
| kit | HLD_H_N:rise_capacitance | 5.02% | median 25% | yes | ours 5.366465e-15 F, kit 5.650000e-15 F |
| kit | HLD_H_N:fall_capacitance | 13.66% | median 25% | yes | ours 5.743434e-15 F, kit 5.053000e-15 F |
| kit | OE_N:capacitance | 64.04% | median 25% | **no** | ours 8.953491e-15 F, kit 2.489800e-14 F |
| kit | OE_N:rise_capacitance | 61.64% | median 25% | **no** | ours 9.668704e-15 F, kit 2.520500e-14 F |
| kit | OE_N:fall_capacitance | 65.70% | median 25% | **no** | ours 8.238278e-15 F, kit 2.401900e-14 F |
| kit | INP_DIS:capacitance | 44.35% | median 25% | **no** | ours 3.694468e-15 F, kit 6.639000e-15 F |
| kit | INP_DIS:rise_capacitance | 41.34% | median 25% | **no** | ours 4.001213e-15 F, kit 6.821000e-15 F |
| kit | INP_DIS:fall_capacitance | 47.54% | median 25% | **no** | ours 3.387722e-15 F, kit 6.458000e-15 F |
| kit | ENABLE_H:capacitance | 14.48% | median 25% | yes | ours 1.555556e-14 F, kit 1.818900e-14 F |
| kit | ENABLE_H:rise_capacitance | 14.72% | median 25% | yes | ours 1.629944e-14 F, kit 1.911200e-14 F |
| kit | ENABLE_H:fall_capacitance | 14.21% | median 25% | yes | ours 1.481167e-14 F, kit 1.726500e-14 F |
| kit | ENABLE_VDDA_H:capacitance | 61.68% | median 25% | **no** | ours 1.264934e-14 F, kit 3.301000e-14 F |
| kit | ENABLE_VDDA_H:rise_capacitance | 61.63% | median 25% | **no** | ours 1.269727e-14 F, kit 3.309300e-14 F |
| kit | ENABLE_VDDA_H:fall_capacitance | 61.73% | median 25% | **no** | ours 1.260141e-14 F, kit 3.292700e-14 F |
| kit | HLD_OVR:capacitance | 46.30% | median 25% | **no** | ours 3.694556e-15 F, kit 6.880000e-15 F |
| kit | HLD_OVR:rise_capacitance | 43.31% | median 25% | **no** | ours 4.001537e-15 F, kit 7.059000e-15 F |
| kit | HLD_OVR:fall_capacitance | 49.45% | median 25% | **no** | ours 3.387574e-15 F, kit 6.701000e-15 F |
| kit | SLOW:capacitance | 73.83% | median 25% | **no** | ours 3.694514e-15 F, kit 1.411600e-14 F |
| kit | SLOW:rise_capacitance | 71.90% | median 25% | **no** | ours 4.001222e-15 F, kit 1.424100e-14 F |
| kit | SLOW:fall_capacitance | 75.78% | median 25% | **no** | ours 3.387806e-15 F, kit 1.399000e-14 F |
| kit | PAD:capacitance | 47.20% | median 25% | **no** | ours 5.899217e-13 F, kit 1.117215e-12 F |
| kit | PAD:rise_capacitance | 47.09% | median 25% | **no** | ours 5.911263e-13 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F |
| kit | PAD:fall_capacitance | 47.30% | median 25% | **no** | ours 5.887172e-13 F, kit capacitance (the kit gives no edge value) 1.117215e-12 F |
| kit | AMUXBUS_A:capacitance | 72.52% | median 25% | **no** | ours 4.081795e-14 F, kit 1.485390e-13 F |
| kit | AMUXBUS_A:rise_capacitance | 72.59% | median 25% | **no** | ours 4.090783e-14 F, kit 1.492510e-13 F |
| kit | AMUXBUS_A:fall_capacitance | 72.45% | median 25% | **no** | ours 4.072808e-14 F, kit 1.478270e-13 F |
| kit | AMUXBUS_B:capacitance | 71.19% | median 25% | **no** | ours 4.081795e-14 F, kit 1.416640e-13 F |
| kit | AMUXBUS_B:rise_capacitance | 71.26% | median 25% | **no** | ours 4.090783e-14 F, kit 1.423390e-13 F |
| kit | AMUXBUS_B:fall_capacitance | 71.11% | median 25% | **no** | ours 4.072808e-14 F, kit 1.409890e-13 F |
| kit | DM[2]:capacitance | 42.63% | median 25% | **no** | ours 3.694292e-15 F, kit 6.439000e-15 F |
| kit | DM[2]:rise_capacitance | 39.59% | median 25% | **no** | ours 4.001250e-15 F, kit 6.624000e-15 F |
| kit | DM[2]:fall_capacitance | 45.85% | median 25% | **no** | ours 3.387333e-15 F, kit 6.255000e-15 F |
| kit | DM[1]:capacitance | 20.96% | median 25% | yes | ours 3.694287e-15 F, kit 4.674000e-15 F |
| kit | DM[1]:rise_capacitance | 17.24% | median 25% | yes | ours 4.001241e-15 F, kit 4.835000e-15 F |
| kit | DM[1]:fall_capacitance | 24.96% | median 25% | yes | ours 3.387333e-15 F, kit 4.514000e-15 F |
| kit | DM[0]:capacitance | 41.67% | median 25% | **no** | ours 3.692597e-15 F, kit 6.331000e-15 F |
| kit | DM[0]:rise_capacitance | 38.64% | median 25% | **no** | ours 3.997380e-15 F, kit 6.515000e-15 F |
| kit | DM[0]:fall_capacitance | 44.89% | median 25% | **no** | ours 3.387815e-15 F, kit 6.147000e-15 F |
| kit | PAD<-OUT:cell_rise | 31.20% | median 25% | **no** | 49 kit points at the kit's external loads; mean signed error -30.5% |
| kit | PAD<-OUT:cell_fall | 30.95% | median 25% | **no** | 49 kit points at the kit's external loads; mean signed error -28.4% |
| kit | PAD<-OUT:rise_transition | 34.88% | median 25% | **no** | 49 kit points at the kit's external loads; mean signed error -32.8% |
| kit | PAD<-OUT:fall_transition | 22.73% | median 25% | yes | 49 kit points at the kit's external loads; mean signed error -17.4% |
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
- ENABLE_INP_H:capacitance
- ENABLE_INP_H:rise_capacitance
- ENABLE_INP_H:fall_capacitance
- VTRIP_SEL:capacitance
- VTRIP_SEL:rise_capacitance
- VTRIP_SEL:fall_capacitance
- ANALOG_POL:capacitance
- ANALOG_POL:rise_capacitance
- ANALOG_POL:fall_capacitance
- IB_MODE_SEL:capacitance
- IB_MODE_SEL:rise_capacitance
- IB_MODE_SEL:fall_capacitance
- OE_N:capacitance
- OE_N:rise_capacitance
- OE_N:fall_capacitance
- INP_DIS:capacitance
- INP_DIS:rise_capacitance
- INP_DIS:fall_capacitance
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
- DM[0]:capacitance
- DM[0]:rise_capacitance
- DM[0]:fall_capacitance
- PAD<-OUT:cell_rise
- PAD<-OUT:rise_transition
- PAD<-OUT:cell_fall
- PAD<-OUT:fall_transition (passed, left out with PAD<-OUT:cell_fall)
- PAD<-OUT (whole arc: no table left)
- cell sky130_fd_io__top_gpiov2 (whole): 19 of 22 pins lack a released capacitance: ENABLE_VSWITCH_H (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ANALOG_EN (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ENABLE_VDDIO (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ANALOG_SEL (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); OUT (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ENABLE_INP_H (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); VTRIP_SEL (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ANALOG_POL (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); IB_MODE_SEL (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); OE_N (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); INP_DIS (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); ENABLE_VDDA_H (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); HLD_OVR (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); SLOW (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); PAD (capacitance: left out by a failed check); AMUXBUS_A (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); AMUXBUS_B (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); DM[2] (capacitance, rise_capacitance, fall_capacitance: left out by a failed check); DM[0] (capacitance, rise_capacitance, fall_capacitance: left out by a failed check)
