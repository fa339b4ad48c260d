/* Garbled on purpose: the cell group is never closed. */
library (garbled_brace) {
  time_unit : "1ps";
  cell (INVx1) {
    area : 0.04374;
    pin (A) {
      direction : input;
    }
}
