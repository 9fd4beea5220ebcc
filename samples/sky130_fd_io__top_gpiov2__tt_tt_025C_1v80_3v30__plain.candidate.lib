/*
 * napin candidate library for sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `plain` (the kit's plain SPICE netlist): values from napin's own ngspice runs (commit 58621c6); the kit Liberty's header supplied units, thresholds, derate and supplies.
 */
library (napin_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30__plain_candidate) {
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
      }
      pin ("DM[1]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
      }
      pin ("DM[0]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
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
    }
    pin (ANALOG_EN) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
    }
    pin (ENABLE_VDDIO) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
    }
    pin (ANALOG_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
    }
    pin (OUT) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.01150731481 ;
      rise_capacitance : 0.01226472222 ;
      fall_capacitance : 0.01074990741 ;
    }
    pin (ENABLE_INP_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
    }
    pin (VTRIP_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
    }
    pin (ANALOG_POL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
    }
    pin (IB_MODE_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
    }
    pin (HLD_H_N) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
    }
    pin (OE_N) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
    }
    pin (INP_DIS) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
    }
    pin (ENABLE_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
    }
    pin (ENABLE_VDDA_H) {
      direction : input ;
      related_power_pin : VDDA ;
      related_ground_pin : VSSA ;
    }
    pin (HLD_OVR) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
    }
    pin (SLOW) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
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
      capacitance : 0.5896616162 ;
      rise_capacitance : 0.5905707071 ;
      fall_capacitance : 0.5887525253 ;
      timing () {
        related_pin : OUT ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0" ;
        cell_rise (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5996616162, 0.6896616162, 0.8396616162, 1.089661616, 1.589661616, 3.089661616, 5.589661616, 10.58966162, 15.58966162, 20.58966162, 30.58966162, 50.58966162, 100.5896616, 200.5896616, 400.5896616, 560.5896616") ;
          values ("1.79318, 1.83159, 1.89816, 2.00981, 2.22766, 2.5454, 2.82799, 3.2296, 3.57567, 3.90482, 4.53787, 5.78987, 8.86382, 15.29267, 26.74227, 35.38957", \
            "1.93371, 1.97289, 2.03542, 2.14634, 2.36674, 2.70302, 2.96434, 3.37017, 3.72111, 4.02378, 4.62964, 5.85974, 8.92013, 15.28953, 26.60713, 35.21903", \
            "2.04747, 2.09283, 2.16618, 2.26994, 2.4706, 2.80682, 3.06979, 3.46385, 3.82387, 4.12382, 4.74232, 6.05934, 9.0275, 15.2855, 26.6574, 35.2781") ;
        }
        rise_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5996616162, 0.6896616162, 0.8396616162, 1.089661616, 1.589661616, 3.089661616, 5.589661616, 10.58966162, 15.58966162, 20.58966162, 30.58966162, 50.58966162, 100.5896616, 200.5896616, 400.5896616, 560.5896616") ;
          values ("0.58475, 0.62646, 0.66677, 0.71203, 0.77993, 0.86899, 0.92418, 1.24698, 1.65927, 2.08971, 2.99233, 4.81615, 9.26334, 18.17657, 33.6332, 45.406", \
            "0.58587, 0.62846, 0.66596, 0.71134, 0.78046, 0.86878, 0.92486, 1.2469, 1.65542, 2.09992, 2.99549, 4.81275, 9.24116, 18.06185, 33.4578, 45.2464", \
            "0.58784, 0.62911, 0.66634, 0.71308, 0.77846, 0.86844, 0.92453, 1.24629, 1.65132, 2.0871, 2.99375, 4.8137, 9.12925, 18.03458, 33.48, 45.2689") ;
        }
        cell_fall (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5996616162, 0.6896616162, 0.8396616162, 1.089661616, 1.589661616, 3.089661616, 5.589661616, 10.58966162, 15.58966162, 20.58966162, 30.58966162, 50.58966162, 100.5896616, 200.5896616, 400.5896616, 560.5896616") ;
          values ("1.82905, 1.87495, 1.94695, 2.06635, 2.27645, 2.56665, 2.886, 3.4379, 3.9668, 4.4699, 5.2428, 6.2904, 8.1138, 11.3049, 17.427, 22.067", \
            "2.05862, 2.10362, 2.17442, 2.29262, 2.50492, 2.8098, 3.1195, 3.6821, 4.1789, 4.7245, 5.5123, 6.4956, 8.2952, 11.5509, 17.64, 22.201", \
            "2.3571, 2.401, 2.4703, 2.5857, 2.8152, 3.1022, 3.4039, 3.9865, 4.5104, 4.9888, 5.7878, 6.8765, 8.6928, 12.0336, 18.191, 22.787") ;
        }
        fall_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5996616162, 0.6896616162, 0.8396616162, 1.089661616, 1.589661616, 3.089661616, 5.589661616, 10.58966162, 15.58966162, 20.58966162, 30.58966162, 50.58966162, 100.5896616, 200.5896616, 400.5896616, 560.5896616") ;
          values ("0.5134, 0.5772, 0.6257, 0.6678, 0.7212, 0.8139, 1.0233, 1.673, 2.2564, 2.6137, 3.0428, 3.5578, 5.0936, 9.0227, 16.708, 22.363", \
            "0.5132, 0.577, 0.6256, 0.6679, 0.7211, 0.8193, 1.0231, 1.6729, 2.2568, 2.6115, 3.0457, 3.5541, 5.0446, 8.952, 16.635, 22.198", \
            "0.5137, 0.5756, 0.6245, 0.6651, 0.7183, 0.8153, 1.0251, 1.6726, 2.2555, 2.6131, 3.0391, 3.5542, 5.0756, 9.0639, 16.783, 22.387") ;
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
    }
  }
}
