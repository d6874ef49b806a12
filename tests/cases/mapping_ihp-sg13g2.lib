/* Hand-written test input for the mapping test: made-up tables, no characterization */
library (whirl_mapping_sg13g2) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0.0);
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.3");
    index_2 ("0.005, 0.5");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.03, 0.3");
    index_2 ("0.03, 0.3");
  }

  cell (sg13g2_buf_8) {
    area : 13.8;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.10, 0.40", "0.15, 0.45"); }
        cell_fall (delay_2x2) { values ("0.12, 0.38", "0.17, 0.43"); }
        rise_transition (delay_2x2) { values ("0.03, 1.50", "0.08, 1.55"); }
        fall_transition (delay_2x2) { values ("0.02, 1.00", "0.07, 1.05"); }
      }
    }
  }

  cell (sg13g2_inv_4) {
    area : 7.5;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0090;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.03, 0.80", "0.06, 0.85"); }
        cell_fall (delay_2x2) { values ("0.03, 0.55", "0.07, 0.60"); }
        rise_transition (delay_2x2) { values ("0.03, 1.50", "0.08, 1.55"); }
        fall_transition (delay_2x2) { values ("0.02, 1.00", "0.07, 1.05"); }
      }
    }
  }

  cell (sg13g2_dfrbp_1) {
    area : 48.1;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0018;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.08, 0.10", "0.05, 0.07"); }
        fall_constraint (constraint_2x2) { values ("0.12, 0.15", "0.09, 0.12"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("-0.04, -0.02", "-0.01, 0.01"); }
        fall_constraint (constraint_2x2) { values ("-0.06, -0.04", "-0.03, -0.01"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0020;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) { values ("0.10, 0.12", "0.08, 0.10"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) { values ("0.02, 0.04", "0.01, 0.03"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.30, 2.50", "0.33, 2.55"); }
        cell_fall (delay_2x2) { values ("0.32, 1.80", "0.35, 1.85"); }
        rise_transition (delay_2x2) { values ("0.03, 1.50", "0.08, 1.55"); }
        fall_transition (delay_2x2) { values ("0.02, 1.00", "0.07, 1.05"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_2x2) { values ("0.25, 1.70", "0.28, 1.75"); }
        fall_transition (delay_2x2) { values ("0.02, 1.00", "0.07, 1.05"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.35, 2.55", "0.38, 2.60"); }
        cell_fall (delay_2x2) { values ("0.37, 1.85", "0.40, 1.90"); }
        rise_transition (delay_2x2) { values ("0.03, 1.50", "0.08, 1.55"); }
        fall_transition (delay_2x2) { values ("0.02, 1.00", "0.07, 1.05"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.27, 2.45", "0.30, 2.50"); }
        rise_transition (delay_2x2) { values ("0.03, 1.50", "0.08, 1.55"); }
      }
    }
  }
}
