/* Written for the tests: the cell_rise table of INVx1 has an index_1 of 8 slews against the 7 of
   its template, which ABC's Liberty reader does not accept. Every other table fits its template. */
library (index_longer_than_template) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.7;
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (INVx1) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6, 7, 9, 12, 18, 30, 54", \
            "7, 8, 10, 13, 19, 31, 55", \
            "9, 10, 12, 15, 21, 33, 57", \
            "12, 13, 15, 18, 24, 36, 60", \
            "18, 19, 21, 24, 30, 42, 66", \
            "24, 25, 27, 30, 36, 48, 72", \
            "30, 31, 33, 36, 42, 54, 78", \
            "54, 55, 57, 60, 66, 78, 102" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5, 7, 10, 16, 28, 52, 100", \
            "6, 8, 11, 17, 29, 53, 101", \
            "8, 10, 13, 19, 31, 55, 103", \
            "12, 14, 17, 23, 35, 59, 107", \
            "20, 22, 25, 31, 43, 67, 115", \
            "36, 38, 41, 47, 59, 83, 131", \
            "68, 70, 73, 79, 91, 115, 163" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5, 6, 8, 11, 17, 29, 53", \
            "6, 7, 9, 12, 18, 30, 54", \
            "8, 9, 11, 14, 20, 32, 56", \
            "11, 12, 14, 17, 23, 35, 59", \
            "17, 18, 20, 23, 29, 41, 65", \
            "29, 30, 32, 35, 41, 53, 77", \
            "53, 54, 56, 59, 65, 77, 101" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4, 6, 9, 15, 27, 51, 99", \
            "5, 7, 10, 16, 28, 52, 100", \
            "7, 9, 12, 18, 30, 54, 102", \
            "11, 13, 16, 22, 34, 58, 106", \
            "19, 21, 24, 30, 42, 66, 114", \
            "35, 37, 40, 46, 58, 82, 130", \
            "67, 69, 72, 78, 90, 114, 162" \
          );
        }
      }
    }
  }
}
