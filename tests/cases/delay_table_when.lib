/* A small library of our own for the delay-table reader: a flip-flop whose clear arcs of Q_N differ by the level of CLK. */
library (delay_table_when) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (flop_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("1, 4");
  }
  cell (flop) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (flop_delay) {
          values ("0.10, 0.12", "0.11, 0.13");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (flop_delay) {
          values ("0.20, 0.22", "0.21, 0.23");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        when : "CLK";
        cell_rise (flop_delay) {
          values ("0.30, 0.32", "0.31, 0.33");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        when : "!CLK";
        cell_rise (flop_delay) {
          values ("0.40, 0.42", "0.41, 0.43");
        }
      }
    }
  }
}
