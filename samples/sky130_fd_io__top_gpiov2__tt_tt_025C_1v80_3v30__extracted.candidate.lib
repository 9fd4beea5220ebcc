/*
 * napin candidate library for sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `extracted` (a flat Magic extraction of the kit's layout: devices, junction areas, wiring capacitance and drawn resistors, no wire resistance): values from napin's own ngspice runs (commit c10468a); the kit Liberty's header supplied units, thresholds, derate and supplies.
 */
library (napin_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30__extracted_candidate) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  bus_naming_style : "%s[%d]" ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  voltage_map (VCCD, 1.8) ;
  voltage_map (VCCHIB, 1.8) ;
  voltage_map (VDDA, 3.3) ;
  voltage_map (VDDIO, 3.3) ;
  voltage_map (VDDIO_Q, 3.3) ;
  voltage_map (VSS, 0) ;
  voltage_map (VSSA, 0) ;
  voltage_map (VSSD, 0) ;
  voltage_map (VSSIO, 0) ;
  voltage_map (VSSIO_Q, 0) ;
  voltage_map (VSWITCH, 3.3) ;
  define (signal_voltage_type, pin, string) ;
  operating_conditions (tt_tt_025C_1v80_3v30) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.8 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : tt_tt_025C_1v80_3v30 ;
  lu_table_template (napin_del_3x16) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16") ;
  }
  type (sky130_fd_io__top_gpiov2_dm_bus) {
    base_type : array ;
    data_type : bit ;
    bit_width : 3 ;
    bit_from : 2 ;
    bit_to : 0 ;
    downto : true ;
  }
  cell (sky130_fd_io__top_gpiov2) {
    area : 16000 ;
    pad_cell : true ;
    dont_use : true ;
    dont_touch : true ;
    pg_pin (VDDA) {
      voltage_name : VDDA ;
      pg_type : primary_power ;
    }
    pg_pin (VDDIO_Q) {
      voltage_name : VDDIO_Q ;
      pg_type : primary_power ;
    }
    pg_pin (VSWITCH) {
      voltage_name : VSWITCH ;
      pg_type : primary_power ;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO ;
      pg_type : primary_power ;
    }
    pg_pin (VCCD) {
      voltage_name : VCCD ;
      pg_type : primary_power ;
    }
    pg_pin (VCCHIB) {
      voltage_name : VCCHIB ;
      pg_type : primary_power ;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD ;
      pg_type : primary_ground ;
    }
    pg_pin (VSSIO_Q) {
      voltage_name : VSSIO_Q ;
      pg_type : primary_ground ;
    }
    pg_pin (VSSA) {
      voltage_name : VSSA ;
      pg_type : primary_ground ;
    }
    pg_pin (VSSIO) {
      voltage_name : VSSIO ;
      pg_type : primary_ground ;
    }
    bus (DM) {
      bus_type : sky130_fd_io__top_gpiov2_dm_bus ;
      direction : input ;
      pin ("DM[2]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.007678481481 ;
        rise_capacitance : 0.008253777778 ;
        fall_capacitance : 0.007103185185 ;
      }
      pin ("DM[1]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.006913648148 ;
        rise_capacitance : 0.007702935185 ;
        fall_capacitance : 0.006124361111 ;
      }
      pin ("DM[0]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.0103962963 ;
        rise_capacitance : 0.01096333333 ;
        fall_capacitance : 0.009829259259 ;
      }
    }
    pin (PAD_A_NOESD_H) {
      direction : inout ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      signal_voltage_type : analog ;
    }
    pin (PAD_A_ESD_1_H) {
      direction : inout ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      signal_voltage_type : analog ;
    }
    pin (PAD_A_ESD_0_H) {
      direction : inout ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      signal_voltage_type : analog ;
    }
    pin (ENABLE_VSWITCH_H) {
      direction : input ;
      related_power_pin : VSWITCH ;
      related_ground_pin : VSSA ;
      capacitance : 0.03554906566 ;
      rise_capacitance : 0.03577914141 ;
      fall_capacitance : 0.0353189899 ;
    }
    pin (ANALOG_EN) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.03893944444 ;
      rise_capacitance : 0.03974277778 ;
      fall_capacitance : 0.03813611111 ;
    }
    pin (ENABLE_VDDIO) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.06281222222 ;
      rise_capacitance : 0.06294416667 ;
      fall_capacitance : 0.06268027778 ;
    }
    pin (ANALOG_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.02588782407 ;
      rise_capacitance : 0.02608231481 ;
      fall_capacitance : 0.02569333333 ;
    }
    pin (OUT) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.04337398148 ;
      rise_capacitance : 0.04495888889 ;
      fall_capacitance : 0.04178907407 ;
    }
    pin (ENABLE_INP_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.0123465404 ;
      rise_capacitance : 0.0123640404 ;
      fall_capacitance : 0.0123290404 ;
    }
    pin (VTRIP_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.008015916667 ;
      rise_capacitance : 0.008592962963 ;
      fall_capacitance : 0.00743887037 ;
    }
    pin (ANALOG_POL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.02321226852 ;
      rise_capacitance : 0.0232625 ;
      fall_capacitance : 0.02316203704 ;
    }
    pin (IB_MODE_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.005864013889 ;
      rise_capacitance : 0.006211009259 ;
      fall_capacitance : 0.005517018519 ;
    }
    pin (HLD_H_N) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.007373914141 ;
      rise_capacitance : 0.007266616162 ;
      fall_capacitance : 0.007481212121 ;
    }
    pin (OE_N) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.02793407407 ;
      rise_capacitance : 0.02918805556 ;
      fall_capacitance : 0.02668009259 ;
    }
    pin (INP_DIS) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.007616208333 ;
      rise_capacitance : 0.008198296296 ;
      fall_capacitance : 0.00703412037 ;
    }
    pin (ENABLE_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.02067856061 ;
      rise_capacitance : 0.02157166667 ;
      fall_capacitance : 0.01978545455 ;
    }
    pin (ENABLE_VDDA_H) {
      direction : input ;
      related_power_pin : VDDA ;
      related_ground_pin : VSSA ;
      capacitance : 0.04150580808 ;
      rise_capacitance : 0.04161393939 ;
      fall_capacitance : 0.04139767677 ;
    }
    pin (HLD_OVR) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.008185759259 ;
      rise_capacitance : 0.008703814815 ;
      fall_capacitance : 0.007667703704 ;
    }
    pin (SLOW) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.01792643519 ;
      rise_capacitance : 0.01844361111 ;
      fall_capacitance : 0.01740925926 ;
    }
    pin (IN) {
      direction : output ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      function : "(PAD&!INP_DIS)" ;
    }
    pin (IN_H) {
      direction : output ;
      related_power_pin : VDDIO_Q ;
      related_ground_pin : VSSD ;
      function : "(PAD&!INP_DIS)" ;
    }
    pin (PAD) {
      direction : inout ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      is_pad : true ;
      function : "(OUT)" ;
      three_state : OE_N ;
      capacitance : 1.909032828 ;
      rise_capacitance : 1.906035354 ;
      fall_capacitance : 1.912030303 ;
      timing () {
        related_pin : OUT ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0" ;
        cell_rise (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.919032828, 2.009032828, 2.159032828, 2.409032828, 2.909032828, 4.409032828, 6.909032828, 11.90903283, 16.90903283, 21.90903283, 31.90903283, 51.90903283, 101.9090328, 201.9090328, 401.9090328, 561.9090328") ;
          values ("3.19264, 3.23188, 3.29669, 3.40509, 3.59711, 3.94477, 4.29394, 4.76281, 5.14603, 5.5033, 6.19234, 7.53647, 10.83387, 17.29907, 29.61847, 39.06597", \
            "3.34576, 3.38658, 3.45301, 3.56508, 3.74839, 4.07927, 4.44424, 4.9208, 5.28221, 5.66594, 6.34013, 7.65306, 10.86503, 17.49043, 29.86583, 39.34093", \
            "3.4522, 3.49502, 3.56545, 3.67768, 3.86065, 4.21981, 4.54169, 5.02281, 5.42457, 5.80129, 6.48721, 7.7809, 11.0764, 17.3619, 29.6749, 39.1193") ;
        }
        rise_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.919032828, 2.009032828, 2.159032828, 2.409032828, 2.909032828, 4.409032828, 6.909032828, 11.90903283, 16.90903283, 21.90903283, 31.90903283, 51.90903283, 101.9090328, 201.9090328, 401.9090328, 561.9090328") ;
          values ("1.22922, 1.24372, 1.26678, 1.30131, 1.35491, 1.44701, 1.48805, 1.67323, 2.02847, 2.44846, 3.37206, 5.32145, 10.13318, 19.36991, 36.4581, 49.4409", \
            "1.22979, 1.24403, 1.26706, 1.30082, 1.35551, 1.44596, 1.48791, 1.67379, 2.02824, 2.44676, 3.37193, 5.31993, 10.13614, 19.475, 36.5864, 49.5666", \
            "1.23012, 1.24423, 1.267, 1.30098, 1.35502, 1.44651, 1.48798, 1.67339, 2.02834, 2.44751, 3.37186, 5.31905, 10.13516, 19.3603, 36.4455, 49.4269") ;
        }
        cell_fall (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.919032828, 2.009032828, 2.159032828, 2.409032828, 2.909032828, 4.409032828, 6.909032828, 11.90903283, 16.90903283, 21.90903283, 31.90903283, 51.90903283, 101.9090328, 201.9090328, 401.9090328, 561.9090328") ;
          values ("3.58211, 3.61321, 3.66171, 3.73201, 3.85111, 4.1312, 4.4857, 5.08, 5.6101, 6.1454, 7.0781, 8.4244, 10.6803, 13.8532, 18.883, 22.566", \
            "3.81068, 3.84188, 3.88998, 3.9593, 4.0777, 4.3579, 4.7035, 5.299, 5.8486, 6.372, 7.2846, 8.6488, 10.8751, 14.0063, 19.037, 22.75", \
            "4.223, 4.2518, 4.2968, 4.374, 4.5097, 4.7853, 5.1231, 5.7292, 6.2673, 6.8256, 7.6988, 9.139, 11.3587, 14.4914, 19.512, 23.2") ;
        }
        fall_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.919032828, 2.009032828, 2.159032828, 2.409032828, 2.909032828, 4.409032828, 6.909032828, 11.90903283, 16.90903283, 21.90903283, 31.90903283, 51.90903283, 101.9090328, 201.9090328, 401.9090328, 561.9090328") ;
          values ("0.9701, 0.9808, 0.9972, 1.0243, 1.0694, 1.1822, 1.4218, 2.0095, 2.6371, 3.1576, 3.8359, 4.6236, 5.9584, 8.4285, 13.572, 17.993", \
            "0.9708, 0.9818, 0.9983, 1.0258, 1.0693, 1.1844, 1.4215, 2.009, 2.6369, 3.1564, 3.833, 4.6305, 5.9603, 8.428, 13.576, 17.991", \
            "0.9708, 0.9825, 0.9987, 1.0233, 1.0676, 1.1852, 1.4207, 2.0087, 2.6368, 3.157, 3.8261, 4.6238, 5.9604, 8.424, 13.575, 17.99") ;
        }
      }
    }
    pin (TIE_LO_ESD) {
      direction : output ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      function : 0 ;
      signal_voltage_type : analog ;
    }
    pin (AMUXBUS_A) {
      direction : inout ;
      related_power_pin : VDDA ;
      related_ground_pin : VSSA ;
      signal_voltage_type : analog ;
      capacitance : 0.1649032828 ;
      rise_capacitance : 0.1652353535 ;
      fall_capacitance : 0.1645712121 ;
    }
    pin (TIE_HI_ESD) {
      direction : output ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      function : 1 ;
      signal_voltage_type : analog ;
    }
    pin (AMUXBUS_B) {
      direction : inout ;
      related_power_pin : VDDA ;
      related_ground_pin : VSSA ;
      signal_voltage_type : analog ;
      capacitance : 0.1569108586 ;
      rise_capacitance : 0.1572479798 ;
      fall_capacitance : 0.1565737374 ;
    }
  }
}
