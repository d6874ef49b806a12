/* A small library of our own for the delay-table reader: one buffer, one arc; its table lacks a row. */
library (delay_table) {
  time_unit : "1ns";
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
            "0.020, 0.023" \
          );
        }
      }
    }
  }
}
