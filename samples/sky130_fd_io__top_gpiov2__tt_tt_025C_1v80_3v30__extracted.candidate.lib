/*
 * napin candidate library for sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `extracted` (a flat Magic extraction of the kit's layout: devices, junction areas, wiring capacitance and drawn resistors, no wire resistance): values from napin's own ngspice runs (commit 58621c6); the kit Liberty's header supplied units, thresholds, derate and supplies.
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
      capacitance : 0.04335962963 ;
      rise_capacitance : 0.04493944444 ;
      fall_capacitance : 0.04177981481 ;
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
      capacitance : 1.909416667 ;
      rise_capacitance : 1.906792929 ;
      fall_capacitance : 1.912040404 ;
      timing () {
        related_pin : OUT ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0" ;
        cell_rise (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.919416667, 2.009416667, 2.159416667, 2.409416667, 2.909416667, 4.409416667, 6.909416667, 11.90941667, 16.90941667, 21.90941667, 31.90941667, 51.90941667, 101.9094167, 201.9094167, 401.9094167, 561.9094167") ;
          values ("3.19553, 3.23499, 3.30182, 3.41086, 3.60211, 3.94791, 4.28457, 4.76446, 5.14769, 5.50555, 6.19385, 7.53205, 10.83997, 17.33377, 29.65437, 39.10447", \
            "3.34703, 3.38793, 3.45425, 3.56647, 3.75112, 4.07855, 4.42951, 4.92308, 5.28076, 5.668, 6.34299, 7.64659, 10.96523, 17.51813, 29.91153, 39.39683", \
            "3.45354, 3.49625, 3.56628, 3.6788, 3.86263, 4.22056, 4.56927, 5.02519, 5.42647, 5.79906, 6.4836, 7.793, 11.0777, 17.3804, 29.7031, 39.1525") ;
        }
        rise_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.919416667, 2.009416667, 2.159416667, 2.409416667, 2.909416667, 4.409416667, 6.909416667, 11.90941667, 16.90941667, 21.90941667, 31.90941667, 51.90941667, 101.9094167, 201.9094167, 401.9094167, 561.9094167") ;
          values ("1.23075, 1.24551, 1.2673, 1.30102, 1.35642, 1.44812, 1.48885, 1.67393, 2.02859, 2.44829, 3.37035, 5.32043, 10.13041, 19.4049, 36.4841, 49.4643", \
            "1.2306, 1.24489, 1.26784, 1.30186, 1.35571, 1.44788, 1.48862, 1.67409, 2.02864, 2.44648, 3.36879, 5.32123, 10.3272, 19.5107, 36.6288, 49.6091", \
            "1.23099, 1.2451, 1.26777, 1.30173, 1.35581, 1.44787, 1.48882, 1.67334, 2.02847, 2.44561, 3.36756, 5.34687, 10.13448, 19.3775, 36.4668, 49.4495") ;
        }
        cell_fall (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.919416667, 2.009416667, 2.159416667, 2.409416667, 2.909416667, 4.409416667, 6.909416667, 11.90941667, 16.90941667, 21.90941667, 31.90941667, 51.90941667, 101.9094167, 201.9094167, 401.9094167, 561.9094167") ;
          values ("3.58201, 3.61301, 3.66171, 3.73191, 3.85101, 4.1151, 4.4851, 5.0805, 5.6151, 6.1454, 7.0731, 8.4329, 10.6806, 13.8527, 18.882, 22.566", \
            "3.81158, 3.84188, 3.89008, 3.9596, 4.0782, 4.3583, 4.7051, 5.2992, 5.8488, 6.3722, 7.2848, 8.6484, 10.8726, 14.006, 19.037, 22.719", \
            "4.2231, 4.2519, 4.2969, 4.3742, 4.5099, 4.7856, 5.1234, 5.7295, 6.2675, 6.8255, 7.6992, 9.1389, 11.3586, 14.4888, 19.512, 23.19") ;
        }
        fall_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.919416667, 2.009416667, 2.159416667, 2.409416667, 2.909416667, 4.409416667, 6.909416667, 11.90941667, 16.90941667, 21.90941667, 31.90941667, 51.90941667, 101.9094167, 201.9094167, 401.9094167, 561.9094167") ;
          values ("0.9704, 0.9812, 0.9975, 1.0247, 1.0697, 1.1845, 1.4216, 2.0097, 2.6372, 3.1575, 3.8302, 4.6299, 5.9583, 8.4287, 13.572, 17.992", \
            "0.9711, 0.982, 0.9987, 1.0264, 1.0699, 1.1847, 1.4223, 2.0091, 2.6369, 3.1564, 3.8333, 4.6306, 5.9626, 8.4281, 13.576, 17.993", \
            "0.971, 0.9828, 0.999, 1.0235, 1.068, 1.1855, 1.4209, 2.0088, 2.6369, 3.157, 3.8259, 4.6239, 5.9602, 8.4205, 13.572, 17.988") ;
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
