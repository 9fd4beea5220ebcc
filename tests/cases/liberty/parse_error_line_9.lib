/* A library header with one syntax error: line 9 uses `=` where
   Liberty needs `:`. The liberty_header tests expect the parser to
   name this file, line 9 and the token `=`. */
library (napin_parse_error_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise = 50 ;
  input_threshold_pct_fall : 50 ;
}
