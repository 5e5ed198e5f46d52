/* dr_and2 with a garbled PC pulse width, for tests/test_pulse_width.py */
library (esdualrail_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (dr_and2) {
    pin (PC) {
      direction : input;
      clock : true;
      min_pulse_width_low : six;
    }
  }
}
