/* a library whose cell group is not closed */
library (unclosed) {
  time_unit : "1ns";
  cell (dr_and2) {
    area : 43.5456;
    pin (X_T) {
      direction : output;
    }
}
