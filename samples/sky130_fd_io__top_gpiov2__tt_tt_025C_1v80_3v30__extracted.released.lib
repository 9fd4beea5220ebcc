/*
 * napin released library for sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30, netlist class `extracted` (a flat Magic extraction of the kit's layout: devices, junction areas, wiring capacitance and drawn resistors, no wire resistance): values from napin's own ngspice runs (`napin run --pad sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30 --class extracted`, commit 18f5d19); the kit Liberty's header supplied units, thresholds, derate, default_max_transition and supplies.
 * Pin capacitance: the charge a linear edge on the pin delivers between the header's slew thresholds (20-80 %), divided by the swing between them (the specification's invariant), rise and fall; `capacitance` is their mean. The edge is the one whose Liberty transition is the slew index's smallest input transition, 0.01 ns (16.67 ps 0-100 % with the header's thresholds and derate): the field's convention, as Synopsys Liberty NCX's public input-capacitance decks (the library's smallest slew index) and CharLib's charge integration (the fastest data slew) measure it. The value depends on the edge (part of PAD's capacitance sits behind its series resistors); the datasheet gives every pin at a 1 ns ramp too. Timing tables: index_2 is napin's own PAD capacitance plus the external load. max_capacitance and max_transition: the range of the measured tables; pins no table touches are covered by default_max_transition. output_voltage: DC levels of the driver at 4 mA load and at none.
 */
library (napin_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30__extracted) {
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
    vol : 0.04128287 ;
    voh : 3.156626 ;
    vomin : 6.970146e-8 ;
    vomax : 3.299955 ;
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
        capacitance : 0.006874074074 ;
        rise_capacitance : 0.006918916667 ;
        fall_capacitance : 0.006829231481 ;
      }
      pin ("DM[1]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.005813944444 ;
        rise_capacitance : 0.005867064815 ;
        fall_capacitance : 0.005760824074 ;
      }
      pin ("DM[0]") {
        direction : input ;
        related_power_pin : VCCD ;
        related_ground_pin : VSSD ;
        capacitance : 0.009593518519 ;
        rise_capacitance : 0.009638518519 ;
        fall_capacitance : 0.009548518519 ;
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
      capacitance : 0.03034931818 ;
      rise_capacitance : 0.03020484848 ;
      fall_capacitance : 0.03049378788 ;
    }
    pin (ANALOG_EN) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.03751449074 ;
      rise_capacitance : 0.03766694444 ;
      fall_capacitance : 0.03736203704 ;
    }
    pin (ENABLE_VDDIO) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.05920712963 ;
      rise_capacitance : 0.05928657407 ;
      fall_capacitance : 0.05912768519 ;
    }
    pin (ANALOG_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.02528162037 ;
      rise_capacitance : 0.02532435185 ;
      fall_capacitance : 0.02523888889 ;
    }
    pin (OUT) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.04070680556 ;
      rise_capacitance : 0.04097805556 ;
      fall_capacitance : 0.04043555556 ;
      max_transition : 1.5 ;
    }
    pin (ENABLE_INP_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.0114609596 ;
      rise_capacitance : 0.01169050505 ;
      fall_capacitance : 0.01123141414 ;
    }
    pin (VTRIP_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.007207972222 ;
      rise_capacitance : 0.00725387037 ;
      fall_capacitance : 0.007162074074 ;
    }
    pin (ANALOG_POL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.02254851852 ;
      rise_capacitance : 0.02259851852 ;
      fall_capacitance : 0.02249851852 ;
    }
    pin (IB_MODE_SEL) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.005390472222 ;
      rise_capacitance : 0.005421027778 ;
      fall_capacitance : 0.005359916667 ;
    }
    pin (HLD_H_N) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.005796287879 ;
      rise_capacitance : 0.00584040404 ;
      fall_capacitance : 0.005752171717 ;
    }
    pin (OE_N) {
      direction : input ;
      related_power_pin : VCCHIB ;
      related_ground_pin : VSSD ;
      capacitance : 0.02593240741 ;
      rise_capacitance : 0.02614407407 ;
      fall_capacitance : 0.02572074074 ;
    }
    pin (INP_DIS) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.006800083333 ;
      rise_capacitance : 0.006845703704 ;
      fall_capacitance : 0.006754462963 ;
    }
    pin (ENABLE_H) {
      direction : input ;
      related_power_pin : VDDIO ;
      related_ground_pin : VSSIO ;
      capacitance : 0.01803580808 ;
      rise_capacitance : 0.01870909091 ;
      fall_capacitance : 0.01736252525 ;
    }
    pin (ENABLE_VDDA_H) {
      direction : input ;
      related_power_pin : VDDA ;
      related_ground_pin : VSSA ;
      capacitance : 0.03851212121 ;
      rise_capacitance : 0.03867106061 ;
      fall_capacitance : 0.03835318182 ;
    }
    pin (HLD_OVR) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.007442888889 ;
      rise_capacitance : 0.00748512963 ;
      fall_capacitance : 0.007400648148 ;
    }
    pin (SLOW) {
      direction : input ;
      related_power_pin : VCCD ;
      related_ground_pin : VSSD ;
      capacitance : 0.01708587963 ;
      rise_capacitance : 0.01712833333 ;
      fall_capacitance : 0.01704342593 ;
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
      capacitance : 1.309058081 ;
      rise_capacitance : 1.305530303 ;
      fall_capacitance : 1.312585859 ;
      max_capacitance : 561.3090581 ;
      max_transition : 49.5666 ;
      timing () {
        related_pin : OUT ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )" ;
        sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0" ;
        cell_rise (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.319058081, 1.409058081, 1.559058081, 1.809058081, 2.309058081, 3.809058081, 6.309058081, 11.30905808, 16.30905808, 21.30905808, 31.30905808, 51.30905808, 101.3090581, 201.3090581, 401.3090581, 561.3090581") ;
          values ("3.19193, 3.23206, 3.29846, 3.40851, 3.59952, 3.94812, 4.28747, 4.7612, 5.14339, 5.50504, 6.18383, 7.53573, 10.83387, 17.29907, 29.61847, 39.06597", \
            "3.3381, 3.37906, 3.44768, 3.56049, 3.75905, 4.07932, 4.45392, 4.91345, 5.2767, 5.66419, 6.3164, 7.64837, 10.87213, 17.49043, 29.86583, 39.34093", \
            "3.45187, 3.48973, 3.55456, 3.66584, 3.87004, 4.21394, 4.56493, 5.04961, 5.40583, 5.80401, 6.44009, 7.7746, 11.0424, 17.3619, 29.6749, 39.1193") ;
        }
        rise_transition (napin_del_3x16) {
          index_1 ("0.01, 0.5, 1.5") ;
          index_2 ("1.319058081, 1.409058081, 1.559058081, 1.809058081, 2.309058081, 3.809058081, 6.309058081, 11.30905808, 16.30905808, 21.30905808, 31.30905808, 51.30905808, 101.3090581, 201.3090581, 401.3090581, 561.3090581") ;
          values ("1.23081, 1.24537, 1.26749, 1.3004, 1.35596, 1.44793, 1.48783, 1.67416, 2.02793, 2.44707, 3.37027, 5.32008, 10.13313, 19.36991, 36.4581, 49.4409", \
            "1.22907, 1.24391, 1.26602, 1.30056, 1.35566, 1.44765, 1.48799, 1.67357, 2.02783, 2.44711, 3.36906, 5.32075, 10.13113, 19.475, 36.5865, 49.5666", \
            "1.22914, 1.24401, 1.26608, 1.30085, 1.35568, 1.44732, 1.4877, 1.67289, 2.02847, 2.44658, 3.3691, 5.31929, 10.13304, 19.3594, 36.4455, 49.4269") ;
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
      capacitance : 0.1445335859 ;
      rise_capacitance : 0.1448787879 ;
      fall_capacitance : 0.1441883838 ;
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
      capacitance : 0.135644697 ;
      rise_capacitance : 0.1360121212 ;
      fall_capacitance : 0.1352772727 ;
    }
  }
}
