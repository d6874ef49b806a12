/* good Liberty header with a comment block, a continuation, a nested decoy nom_voltage and a garbled cell after it */
library ("whirl_case") {
  /* A comment block across lines that holds a decoy
     nom_voltage : 3.3 ;
     which must be skipped */
  delay_model : table_lookup;
  date : "$Date: noon $";
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  define(def_sim_opt, library, string);
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : "60" ;
  output_threshold_pct_rise : 45.0;
  output_threshold_pct_fall : 55.0 ;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise :  90.00000000;
  slew_upper_threshold_pct_fall :  70;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : \
      -40;
  operating_conditions (decoy) {
    nom_voltage : 9.9;
    voltage : 9.9;
    temperature : 125;
  }
  nom_voltage : 1.5; /* in voltage_unit */
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.01, \
              0.1");
  }
  cell (whirl_inv) {
    pin (A) { direction : input ;
    nom_voltage : oops ;;; } } } {
    slew_lower_threshold_pct_rise : abc
    "a string that never closes
    /* nor does this comment
