/* Garbled on purpose: the second row of cell_fall holds 1x4, continued from the line above. */
library (garbled_values) {
  time_unit : "1ps";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44, 2.88");
  }
  cell (INVx1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_2x3) {
          values ( \
            "10, 12, 16", \
            "14, 17, \
             1x4" \
          );
        }
      }
    }
  }
}
