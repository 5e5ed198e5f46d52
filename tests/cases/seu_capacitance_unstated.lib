/* dr_and2 with no capacitive load unit */
library (seu_capacitance_unstated) {
  cell (dr_and2) {
    pin (A_T) { direction : input; capacitance : 0.0021; }
  }
}
