/* A small library of our own for the delay-table reader: one buffer, one arc, in a time unit the reader does not know. */
library (delay_table) {
  time_unit : "1us";
  capacitive_load_unit (1, ff);
  lu_table_template (buf_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("1, 4");
  }
  cell (buf) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (buf_delay) {
          values ( \
            "0.020, 0.023", \
            "0.040, 0.046" \
          );
        }
      }
    }
  }
}
