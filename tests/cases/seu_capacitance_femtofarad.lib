/* dr_and2 with its capacitances in fF */
library (seu_capacitance_femtofarad) {
  capacitive_load_unit (1, ff);
  cell (dr_and2) {
    pin (A_T) { direction : input; capacitance : 2.1; }
  }
}
