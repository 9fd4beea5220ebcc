/*
 * napin candidate library for sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `plain` (the kit's plain SPICE netlist): values from napin's own ngspice runs (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain`, commit 18f5d19); the kit Liberty's header supplied units, thresholds, derate, default_max_transition and supplies.
 * Pin capacitance: the charge a linear edge on the pin delivers between the header's slew thresholds (20-80 %), divided by the swing between them (the specification's invariant), rise and fall; `capacitance` is their mean. The edge is the one whose Liberty transition is the slew index's smallest input transition, 0.01 ns (16.67 ps 0-100 % with the header's thresholds and derate): the field's convention, as Synopsys Liberty NCX's public input-capacitance decks (the library's smallest slew index) and CharLib's charge integration (the fastest data slew) measure it. The value depends on the edge (part of PAD's capacitance sits behind its series resistors); the datasheet gives every pin at a 1 ns ramp too. Timing tables: index_2 is napin's own PAD capacitance plus the external load. max_capacitance and max_transition: the range of the measured tables; pins no table touches are covered by default_max_transition. output_voltage: DC levels of the driver at 4 mA load and at none.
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
  default_max_transition : 1.5 ;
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
  output_voltage (sky130_fd_io__top_gpiov2__PAD) {
    vol : 0.04172196 ;
    voh : 3.162572 ;
    vomin : 2.822009e-9 ;
    vomax : 3.299957 ;
  }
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
        capacitance : 0.003170791667 ;
        rise_capacitance : 0.003233046296 ;
        fall_capacitance : 0.003108537037 ;
      }
      pin ("DM[1]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.003170689815 ;
        rise_capacitance : 0.003232833333 ;
        fall_capacitance : 0.003108546296 ;
      }
      pin ("DM[0]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.003170796296 ;
        rise_capacitance : 0.003232925926 ;
        fall_capacitance : 0.003108666667 ;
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
      capacitance : 0.008848989899 ;
      rise_capacitance : 0.008855656566 ;
      fall_capacitance : 0.008842323232 ;
    }
    pin (ANALOG_EN) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.004321699074 ;
      rise_capacitance : 0.004504564815 ;
      fall_capacitance : 0.004138833333 ;
    }
    pin (ENABLE_VDDIO) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.007421708333 ;
      rise_capacitance : 0.007569490741 ;
      fall_capacitance : 0.007273925926 ;
    }
    pin (ANALOG_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.002033842593 ;
      rise_capacitance : 0.002083185185 ;
      fall_capacitance : 0.0019845 ;
    }
    pin (OUT) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.009821481481 ;
      rise_capacitance : 0.01012055556 ;
      fall_capacitance : 0.009522407407 ;
      max_transition : 1.5 ;
    }
    pin (ENABLE_INP_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.007808914141 ;
      rise_capacitance : 0.00812979798 ;
      fall_capacitance : 0.007488030303 ;
    }
    pin (VTRIP_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003170583333 ;
      rise_capacitance : 0.003233009259 ;
      fall_capacitance : 0.003108157407 ;
    }
    pin (ANALOG_POL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.002035837963 ;
      rise_capacitance : 0.00208687963 ;
      fall_capacitance : 0.001984796296 ;
    }
    pin (IB_MODE_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003170740741 ;
      rise_capacitance : 0.003232907407 ;
      fall_capacitance : 0.003108574074 ;
    }
    pin (HLD_H_N) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.003942641414 ;
      rise_capacitance : 0.003939782828 ;
      fall_capacitance : 0.0039455 ;
    }
    pin (OE_N) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.007786694444 ;
      rise_capacitance : 0.008035314815 ;
      fall_capacitance : 0.007538074074 ;
    }
    pin (INP_DIS) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003170726852 ;
      rise_capacitance : 0.003233009259 ;
      fall_capacitance : 0.003108444444 ;
    }
    pin (ENABLE_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.01206255051 ;
      rise_capacitance : 0.01263737374 ;
      fall_capacitance : 0.01148772727 ;
    }
    pin (ENABLE_VDDA_H) {
      direction : input ;
      related_power_pin : VDDA ;
      related_ground_pin : VSSA ;
      capacitance : 0.009959292929 ;
      rise_capacitance : 0.009986363636 ;
      fall_capacitance : 0.009932222222 ;
    }
    pin (HLD_OVR) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003170796296 ;
      rise_capacitance : 0.003232898148 ;
      fall_capacitance : 0.003108694444 ;
    }
    pin (SLOW) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.003170810185 ;
      rise_capacitance : 0.003232935185 ;
      fall_capacitance : 0.003108685185 ;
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
      three_state : "OE_N" ;
      output_voltage : sky130_fd_io__top_gpiov2__PAD ;
      capacitance : 0.289820202 ;
      rise_capacitance : 0.2871348485 ;
      fall_capacitance : 0.2925055556 ;
      max_capacitance : 560.2898202 ;
      max_transition : 45.406 ;
      timing () {
        related_pin : OUT ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0" ;
        /* left out of the released library: kit check OUT-to-PAD combinational:cell_rise 31.21% against median 25% */
        cell_rise (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.299820202, 0.389820202, 0.539820202, 0.789820202, 1.289820202, 2.789820202, 5.289820202, 10.2898202, 15.2898202, 20.2898202, 30.2898202, 50.2898202, 100.2898202, 200.2898202, 400.2898202, 560.2898202") ;
          values ("1.79218, 1.83224, 1.90082, 2.0102, 2.22732, 2.54465, 2.82805, 3.22791, 3.5746, 3.90525, 4.53916, 5.78921, 8.86197, 15.29267, 26.74227, 35.38957", \
            "1.93708, 1.9785, 2.03321, 2.14696, 2.36357, 2.70124, 2.96854, 3.37074, 3.72397, 4.02138, 4.63017, 5.85544, 8.90273, 15.28953, 26.60713, 35.21903", \
            "2.04003, 2.0807, 2.16038, 2.27496, 2.47728, 2.80959, 3.07275, 3.46738, 3.8268, 4.13029, 4.74402, 6.09379, 9.078, 15.2855, 26.6574, 35.2781") ;
        }
        /* left out of the released library: kit check OUT-to-PAD combinational:rise_transition 34.84% against median 25% */
        rise_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.299820202, 0.389820202, 0.539820202, 0.789820202, 1.289820202, 2.789820202, 5.289820202, 10.2898202, 15.2898202, 20.2898202, 30.2898202, 50.2898202, 100.2898202, 200.2898202, 400.2898202, 560.2898202") ;
          values ("0.58671, 0.62926, 0.66571, 0.71214, 0.77957, 0.86904, 0.92392, 1.24484, 1.65879, 2.09242, 2.99707, 4.81362, 9.25986, 18.17657, 33.6332, 45.406", \
            "0.58979, 0.6294, 0.66745, 0.71162, 0.78052, 0.86976, 0.92436, 1.24626, 1.65298, 2.10904, 3.00128, 4.80419, 9.23807, 18.06185, 33.4578, 45.2464", \
            "0.58471, 0.62761, 0.66658, 0.71088, 0.78003, 0.86736, 0.92429, 1.24675, 1.65795, 2.1066, 3.01545, 4.9001, 9.21522, 18.03458, 33.48, 45.2689") ;
        }
        /* left out of the released library: kit check OUT-to-PAD combinational:cell_fall 30.88% against median 25% */
        cell_fall (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.299820202, 0.389820202, 0.539820202, 0.789820202, 1.289820202, 2.789820202, 5.289820202, 10.2898202, 15.2898202, 20.2898202, 30.2898202, 50.2898202, 100.2898202, 200.2898202, 400.2898202, 560.2898202") ;
          values ("1.82951, 1.87591, 1.94831, 2.06641, 2.27731, 2.56611, 2.8857, 3.438, 3.9667, 4.4698, 5.2429, 6.2902, 8.1135, 11.3045, 17.426, 22.067", \
            "2.06248, 2.10788, 2.17858, 2.29418, 2.50318, 2.8177, 3.1138, 3.6728, 4.1775, 4.731, 5.5171, 6.5061, 8.2966, 11.4733, 17.58, 22.201", \
            "2.364, 2.4086, 2.4771, 2.5897, 2.7935, 3.0831, 3.4071, 3.961, 4.4877, 4.9947, 5.7658, 6.8723, 8.699, 12.0331, 18.191, 22.165") ;
        }
        /* left out of the released library with the entry it pairs with (a delay table goes with its transition table, an arc with its timing sense) */
        fall_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("0.299820202, 0.389820202, 0.539820202, 0.789820202, 1.289820202, 2.789820202, 5.289820202, 10.2898202, 15.2898202, 20.2898202, 30.2898202, 50.2898202, 100.2898202, 200.2898202, 400.2898202, 560.2898202") ;
          values ("0.5135, 0.5756, 0.6256, 0.6672, 0.7216, 0.8134, 1.0245, 1.6724, 2.2564, 2.6137, 3.043, 3.5577, 5.0923, 9.0227, 16.709, 22.363", \
            "0.5137, 0.5751, 0.6252, 0.6671, 0.7215, 0.8186, 1.0241, 1.6729, 2.257, 2.6133, 3.0489, 3.5594, 5.0387, 9.0122, 16.529, 22.198", \
            "0.514, 0.5753, 0.6245, 0.6654, 0.7183, 0.818, 1.0273, 1.6721, 2.256, 2.6132, 3.0418, 3.5549, 5.0889, 9.0639, 16.782, 21.822") ;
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
      capacitance : 0.02889646465 ;
      rise_capacitance : 0.02767681818 ;
      fall_capacitance : 0.03011611111 ;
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
      capacitance : 0.02889888889 ;
      rise_capacitance : 0.02767777778 ;
      fall_capacitance : 0.03012 ;
    }
  }
}
