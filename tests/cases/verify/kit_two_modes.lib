/* napin test input: kit_small.lib with a second OUT-to-PAD arc of the same
   tables under another `when` (two drive modes of one class of arcs),
   made-up numbers */
library (kit_two_modes) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit(1.0, "pf");
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  voltage_map("VCCD", 1.8);
  voltage_map("VSSD", 0.0);
  lu_table_template ("t3x3") {
    variable_1 : "input_net_transition";
    index_1("1, 2, 3");
    variable_2 : "total_output_net_capacitance";
    index_2("1, 2, 3");
  }
  cell ("pad") {
    pin (OUT) {
      direction : "input";
      capacitance : 0.0100000;
      rise_capacitance : 0.0110000;
      fall_capacitance : 0.0090000;
    }
    pin (PAD) {
      direction : "inout";
      capacitance : 1.0000000;
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "( !OE_N )";
        cell_rise ("t3x3") {
          index_1("0.01, 0.5, 1.5");
          index_2("1.0, 5.0, 20.0");
          values("1.0835000, 1.4055000, 2.6130000",\
"1.2550000, 1.6750000, 3.2500000",\
"1.6050000, 2.2250000, 4.5500000");
        }
        rise_transition ("t3x3") {
          index_1("0.01, 0.5, 1.5");
          index_2("1.0, 5.0, 20.0");
          values("0.5417500, 0.7027500, 1.3065000",\
"0.6275000, 0.8375000, 1.6250000",\
"0.8025000, 1.1125000, 2.2750000");
        }
        cell_fall ("t3x3") {
          index_1("0.01, 0.5, 1.5");
          index_2("1.0, 5.0, 20.0");
          values("1.3002000, 1.6866000, 3.1356000",\
"1.5060000, 2.0100000, 3.9000000",\
"1.9260000, 2.6700000, 5.4600000");
        }
        fall_transition ("t3x3") {
          index_1("0.01, 0.5, 1.5");
          index_2("1.0, 5.0, 20.0");
          values("0.4334000, 0.5622000, 1.0452000",\
"0.5020000, 0.6700000, 1.3000000",\
"0.6420000, 0.8900000, 1.8200000");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        timing_sense : "positive_unate";
        when : "( !OE_N & SLOW )";
        cell_rise ("t3x3") {
          index_1("0.01, 0.5, 1.5");
          index_2("1.0, 5.0, 20.0");
          values("1.0835000, 1.4055000, 2.6130000",\
"1.2550000, 1.6750000, 3.2500000",\
"1.6050000, 2.2250000, 4.5500000");
        }
        rise_transition ("t3x3") {
          index_1("0.01, 0.5, 1.5");
          index_2("1.0, 5.0, 20.0");
          values("0.5417500, 0.7027500, 1.3065000",\
"0.6275000, 0.8375000, 1.6250000",\
"0.8025000, 1.1125000, 2.2750000");
        }
        cell_fall ("t3x3") {
          index_1("0.01, 0.5, 1.5");
          index_2("1.0, 5.0, 20.0");
          values("1.3002000, 1.6866000, 3.1356000",\
"1.5060000, 2.0100000, 3.9000000",\
"1.9260000, 2.6700000, 5.4600000");
        }
        fall_transition ("t3x3") {
          index_1("0.01, 0.5, 1.5");
          index_2("1.0, 5.0, 20.0");
          values("0.4334000, 0.5622000, 1.0452000",\
"0.5020000, 0.6700000, 1.3000000",\
"0.6420000, 0.8900000, 1.8200000");
        }
      }
    }
  }
}
