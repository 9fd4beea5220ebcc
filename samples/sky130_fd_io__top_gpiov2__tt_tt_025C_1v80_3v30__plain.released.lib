/*
 * napin released library for sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `plain` (the kit's plain SPICE netlist): values from napin's own ngspice runs (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class plain`, commit 18f5d19); the kit Liberty's header supplied units, thresholds, derate, default_max_transition and supplies.
 * Pin capacitance: the charge a linear edge on the pin delivers between the header's slew thresholds (20-80 %), divided by the swing between them (the specification's invariant), rise and fall; `capacitance` is their mean. The edge is the one whose Liberty transition is the slew index's smallest input transition, 0.01 ns (16.67 ps 0-100 % with the header's thresholds and derate): the field's convention, as Synopsys Liberty NCX's public input-capacitance decks (the library's smallest slew index) and CharLib's charge integration (the fastest data slew) measure it. The value depends on the edge (part of PAD's capacitance sits behind its series resistors); the datasheet gives every pin at a 1 ns ramp too. Timing tables: index_2 is napin's own PAD capacitance plus the external load. max_capacitance and max_transition: the range of the measured tables; pins no table touches are covered by default_max_transition. output_voltage: DC levels of the driver at 4 mA load and at none.
 */
library (napin_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30__plain) {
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
