/* a library followed by a second group */
library (first) {
  time_unit : "1ns";
  cell (dr_and2) {
    area : 43.5456;
  }
}
library (second) {
  time_unit : "1ns";
}
