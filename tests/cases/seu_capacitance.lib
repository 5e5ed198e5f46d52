/* dr_and2 pin capacitances around the limits of benches/seu.py, in pF */
library (seu_capacitance) {
  capacitive_load_unit (1, pf);
  cell (dr_and2) {
    pin (A_T) { direction : input; capacitance : 0.0021; }
    pin (A_F) { direction : input; capacitance : 0; }
    pin (B_T) { direction : input; capacitance : 1e-06; }
    pin (B_F) { direction : input; capacitance : 0.999; }
    pin (PC) { direction : input; capacitance : 1; }
    pin (X_T) { direction : output; capacitance : -0.002; }
    pin (X_F) { direction : output; capacitance : lots; }
  }
}
