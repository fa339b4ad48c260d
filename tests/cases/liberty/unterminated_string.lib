/* Garbled on purpose: the string after "when" has no closing quote. */
library (garbled_string) {
  time_unit : "1ps";
  cell (INVx1) {
    leakage_power () {
      value : 12.5;
      when : "(!A;
      related_pg_pin : VDD;
    }
  }
}
