/*
 * napin candidate library for sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30: values from napin's own ngspice runs on the kit netlist (commit e3b4f10); the kit Liberty's header supplied units, thresholds, derate and supplies.
 */
library (napin_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30_candidate) {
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
  lu_table_template (napin_del_3x10) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10") ;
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
      capacitance : 0.01150671296 ;
      rise_capacitance : 0.01226472222 ;
      fall_capacitance : 0.0107487037 ;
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
      capacitance : 0.5896515152 ;
      rise_capacitance : 0.5905707071 ;
      fall_capacitance : 0.5887323232 ;
      timing () {
        related_pin : OUT ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0" ;
        cell_rise (napin_del_3x10) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5996515152, 1.589651515, 3.089651515, 5.589651515, 10.58965152, 20.58965152, 50.58965152, 100.5896515, 200.5896515, 560.5896515") ;
          values ("1.77642, 2.21879, 2.53496, 2.81404, 3.2108, 3.88491, 5.8208, 8.97158, 14.99347, 35.06697", \
            "1.9204, 2.36247, 2.6792, 2.95853, 3.35679, 4.03087, 5.96112, 9.10293, 15.14083, 35.39503", \
            "2.03034, 2.47258, 2.78952, 3.06896, 3.46723, 4.13981, 6.07407, 9.2245, 15.0999, 35.607") ;
        }
        rise_transition (napin_del_3x10) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5996515152, 1.589651515, 3.089651515, 5.589651515, 10.58965152, 20.58965152, 50.58965152, 100.5896515, 200.5896515, 560.5896515") ;
          values ("0.59232, 0.77624, 0.86525, 0.91694, 1.24294, 2.10481, 4.91666, 9.45983, 17.84999, 45.2159", \
            "0.59236, 0.7762, 0.86523, 0.91716, 1.24299, 2.10485, 4.91586, 9.45478, 17.86114, 45.3754", \
            "0.59275, 0.77625, 0.86522, 0.91717, 1.24291, 2.10485, 4.91861, 9.45259, 17.71545, 45.4611") ;
        }
        cell_fall (napin_del_3x10) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5996515152, 1.589651515, 3.089651515, 5.589651515, 10.58965152, 20.58965152, 50.58965152, 100.5896515, 200.5896515, 560.5896515") ;
          values ("1.83035, 2.28505, 2.56585, 2.8788, 3.4342, 4.4723, 6.2848, 8.0999, 11.298, 21.974", \
            "2.04462, 2.49842, 2.7791, 3.0991, 3.6542, 4.685, 6.5091, 8.3273, 11.5935, 22.136", \
            "2.3394, 2.7904, 3.0744, 3.3919, 3.9419, 4.9776, 6.8088, 8.623, 11.8692, 22.653") ;
        }
        fall_transition (napin_del_3x10) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.5996515152, 1.589651515, 3.089651515, 5.589651515, 10.58965152, 20.58965152, 50.58965152, 100.5896515, 200.5896515, 560.5896515") ;
          values ("0.5127, 0.7169, 0.814, 1.0205, 1.6723, 2.6207, 3.5576, 5.0512, 8.9966, 22.24", \
            "0.5126, 0.7169, 0.8141, 1.0205, 1.6722, 2.6201, 3.5582, 5.0514, 9.0616, 22.156", \
            "0.5127, 0.7169, 0.8138, 1.0205, 1.6723, 2.6206, 3.5601, 5.085, 9.0359, 22.377") ;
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
