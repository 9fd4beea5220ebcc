/*
 * napin candidate library for sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `plain` (the kit's plain SPICE netlist): values from napin's own ngspice runs (commit c10468a); the kit Liberty's header supplied units, thresholds, derate and supplies.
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
        capacitance : 0.003694291667 ;
        rise_capacitance : 0.00400125 ;
        fall_capacitance : 0.003387333333 ;
      }
      pin ("DM[1]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.003694287037 ;
        rise_capacitance : 0.004001240741 ;
        fall_capacitance : 0.003387333333 ;
      }
      pin ("DM[0]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.003692597222 ;
        rise_capacitance : 0.00399737963 ;
        fall_capacitance : 0.003387814815 ;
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
      capacitance : 0.01091621212 ;
      rise_capacitance : 0.01095873737 ;
      fall_capacitance : 0.01087368687 ;
    }
    pin (ANALOG_EN) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.005087805556 ;
      rise_capacitance : 0.005508 ;
      fall_capacitance : 0.004667611111 ;
    }
    pin (ENABLE_VDDIO) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.007829231481 ;
      rise_capacitance : 0.008022092593 ;
      fall_capacitance : 0.00763637037 ;
    }
    pin (ANALOG_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.002588828704 ;
      rise_capacitance : 0.002614231481 ;
      fall_capacitance : 0.002563425926 ;
    }
    pin (OUT) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.01149851852 ;
      rise_capacitance : 0.01225787037 ;
      fall_capacitance : 0.01073916667 ;
    }
    pin (ENABLE_INP_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.008734065657 ;
      rise_capacitance : 0.008741262626 ;
      fall_capacitance : 0.008726868687 ;
    }
    pin (VTRIP_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003694523148 ;
      rise_capacitance : 0.004001259259 ;
      fall_capacitance : 0.003387787037 ;
    }
    pin (ANALOG_POL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.002551768519 ;
      rise_capacitance : 0.002612101852 ;
      fall_capacitance : 0.002491435185 ;
    }
    pin (IB_MODE_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003694416667 ;
      rise_capacitance : 0.004001101852 ;
      fall_capacitance : 0.003387731481 ;
    }
    pin (HLD_H_N) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.005554949495 ;
      rise_capacitance : 0.005366464646 ;
      fall_capacitance : 0.005743434343 ;
    }
    pin (OE_N) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.008953490741 ;
      rise_capacitance : 0.009668703704 ;
      fall_capacitance : 0.008238277778 ;
    }
    pin (INP_DIS) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003694467593 ;
      rise_capacitance : 0.004001212963 ;
      fall_capacitance : 0.003387722222 ;
    }
    pin (ENABLE_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.01555555556 ;
      rise_capacitance : 0.01629944444 ;
      fall_capacitance : 0.01481166667 ;
    }
    pin (ENABLE_VDDA_H) {
      direction : input ;
      related_power_pin : VDDA ;
      related_ground_pin : VSSA ;
      capacitance : 0.01264934343 ;
      rise_capacitance : 0.01269727273 ;
      fall_capacitance : 0.01260141414 ;
    }
    pin (HLD_OVR) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003694555556 ;
      rise_capacitance : 0.004001537037 ;
      fall_capacitance : 0.003387574074 ;
    }
    pin (SLOW) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003694513889 ;
      rise_capacitance : 0.004001222222 ;
      fall_capacitance : 0.003387805556 ;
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
      capacitance : 0.5899217172 ;
      rise_capacitance : 0.5911262626 ;
      fall_capacitance : 0.5887171717 ;
      timing () {
        related_pin : OUT ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0" ;
        cell_rise (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5999217172, 0.6899217172, 0.8399217172, 1.089921717, 1.589921717, 3.089921717, 5.589921717, 10.58992172, 15.58992172, 20.58992172, 30.58992172, 50.58992172, 100.5899217, 200.5899217, 400.5899217, 560.5899217") ;
          values ("1.79318, 1.83159, 1.89817, 2.00981, 2.22767, 2.5454, 2.82799, 3.2296, 3.57567, 3.90482, 4.53787, 5.78987, 8.86383, 15.29267, 26.74227, 35.38957", \
            "1.9337, 1.97288, 2.03542, 2.14634, 2.36674, 2.70302, 2.96434, 3.37017, 3.72111, 4.02378, 4.62962, 5.85975, 8.92013, 15.28953, 26.60713, 35.21903", \
            "2.04747, 2.09283, 2.16619, 2.26993, 2.47059, 2.79474, 3.06979, 3.46386, 3.82387, 4.12381, 4.74239, 6.05931, 9.0276, 15.2855, 26.6574, 35.2781") ;
        }
        rise_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5999217172, 0.6899217172, 0.8399217172, 1.089921717, 1.589921717, 3.089921717, 5.589921717, 10.58992172, 15.58992172, 20.58992172, 30.58992172, 50.58992172, 100.5899217, 200.5899217, 400.5899217, 560.5899217") ;
          values ("0.58475, 0.62646, 0.66677, 0.71203, 0.77994, 0.86899, 0.92418, 1.24698, 1.65927, 2.0897, 2.99232, 4.81615, 9.26334, 18.17657, 33.6332, 45.406", \
            "0.58587, 0.62847, 0.66595, 0.71134, 0.78045, 0.86878, 0.92486, 1.2469, 1.65545, 2.0999, 2.99543, 4.81274, 9.24116, 18.06185, 33.4578, 45.2464", \
            "0.58785, 0.62911, 0.66634, 0.71306, 0.77846, 0.86853, 0.92454, 1.24629, 1.65132, 2.0871, 2.99398, 4.8136, 9.12924, 18.03458, 33.48, 45.2689") ;
        }
        cell_fall (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5999217172, 0.6899217172, 0.8399217172, 1.089921717, 1.589921717, 3.089921717, 5.589921717, 10.58992172, 15.58992172, 20.58992172, 30.58992172, 50.58992172, 100.5899217, 200.5899217, 400.5899217, 560.5899217") ;
          values ("1.82909, 1.87489, 1.94699, 2.06629, 2.27649, 2.56669, 2.886, 3.4379, 3.9668, 4.4699, 5.2428, 6.2903, 8.1137, 11.3048, 17.427, 22.067", \
            "2.05865, 2.10355, 2.17435, 2.29255, 2.50495, 2.8099, 3.1196, 3.6822, 4.179, 4.7246, 5.5123, 6.4957, 8.2952, 11.551, 17.64, 22.201", \
            "2.3571, 2.4009, 2.4703, 2.5857, 2.8152, 3.1022, 3.4038, 3.9865, 4.5103, 4.9888, 5.7878, 6.8765, 8.6928, 12.0335, 18.191, 22.787") ;
        }
        fall_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5999217172, 0.6899217172, 0.8399217172, 1.089921717, 1.589921717, 3.089921717, 5.589921717, 10.58992172, 15.58992172, 20.58992172, 30.58992172, 50.58992172, 100.5899217, 200.5899217, 400.5899217, 560.5899217") ;
          values ("0.5133, 0.5772, 0.6257, 0.6678, 0.7211, 0.8139, 1.0233, 1.6729, 2.2564, 2.6138, 3.0429, 3.5577, 5.0936, 9.0227, 16.708, 22.363", \
            "0.5132, 0.577, 0.6257, 0.6678, 0.7212, 0.8194, 1.0232, 1.6729, 2.2567, 2.6115, 3.0458, 3.5541, 5.0447, 8.952, 16.635, 22.198", \
            "0.5136, 0.5756, 0.6246, 0.6652, 0.7182, 0.8152, 1.0251, 1.6725, 2.2555, 2.613, 3.0391, 3.5542, 5.0755, 9.0639, 16.783, 22.387") ;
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
      capacitance : 0.04081795455 ;
      rise_capacitance : 0.04090782828 ;
      fall_capacitance : 0.04072808081 ;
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
      capacitance : 0.04081795455 ;
      rise_capacitance : 0.04090782828 ;
      fall_capacitance : 0.04072808081 ;
    }
  }
}
