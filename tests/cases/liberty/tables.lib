/* Test input for the liberty_kit tests: one cell whose timing groups on
   Y <- A are told apart by `when` and hold one case each:
   U  names a template that does not exist
   S  a scalar table
   R  a row with one value too few (row 1)
   G  a garbled index_2
   T  a template with capacitance as variable_1 (read back transposed)
   N  the same table as T in the usual order
   D  given twice (an ambiguous match) */
library (napin_tables_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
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
  voltage_map (VPWR, 1.8) ;
  voltage_map (VGND, 0) ;
  lu_table_template (tc_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  lu_table_template (tc_cap_first) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("1, 2") ;
    index_2 ("1, 2, 3") ;
  }
  lu_table_template (tc_3x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2") ;
  }
  cell (tcell) {
    pg_pin (VPWR) { voltage_name : VPWR ; pg_type : primary_power ; }
    pg_pin (VGND) { voltage_name : VGND ; pg_type : primary_ground ; }
    pin (A) { direction : input ; related_power_pin : VPWR ; related_ground_pin : VGND ; }
    pin (Y) {
      direction : output ; related_power_pin : VPWR ; related_ground_pin : VGND ;
      function : "!A" ;
      timing () {
        related_pin : A ; when : "U" ;
        cell_rise (no_such_template) { index_1 ("0.1, 0.2") ; index_2 ("1, 2") ; values ("1, 2", "3, 4") ; }
      }
      timing () {
        related_pin : A ; when : "S" ;
        cell_rise (scalar) { values ("1.0") ; }
      }
      timing () {
        related_pin : A ; when : "R" ;
        cell_rise (tc_2x2) { index_1 ("0.1, 0.2") ; index_2 ("1, 2") ; values ("1, 2", "3") ; }
      }
      timing () {
        related_pin : A ; when : "G" ;
        cell_rise (tc_2x2) { index_1 ("0.1, 0.2") ; index_2 ("1, abc") ; values ("1, 2", "3, 4") ; }
      }
      timing () {
        related_pin : A ; when : "T" ;
        cell_rise (tc_cap_first) { index_1 ("1, 2") ; index_2 ("0.1, 0.2, 0.3") ; values ("1, 2, 3", "4, 5, 6") ; }
      }
      timing () {
        related_pin : A ; when : "N" ;
        cell_rise (tc_3x2) { index_1 ("0.1, 0.2, 0.3") ; index_2 ("1, 2") ; values ("1, 4", "2, 5", "3, 6") ; }
      }
      timing () {
        related_pin : A ; when : "D" ;
        cell_rise (tc_2x2) { index_1 ("0.1, 0.2") ; index_2 ("1, 2") ; values ("1, 2", "3, 4") ; }
      }
      timing () {
        related_pin : A ; when : "D" ;
        cell_rise (tc_2x2) { index_1 ("0.1, 0.2") ; index_2 ("1, 2") ; values ("1, 2", "3, 4") ; }
      }
    }
  }
}
