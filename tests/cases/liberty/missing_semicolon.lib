/* Garbled on purpose: no ';' after the last value before the end of the group. */
library (garbled_semicolon) {
  time_unit : "1ps";
  cell (INVx1) {
    area : 0.04374 }
}
