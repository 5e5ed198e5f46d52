/* dr_and2 with two setups on A_T, for tests/test_spacer_setup.py */
library (esdualrail_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (dr_and2) {
    pin (A_T) {
      timing () { related_pin : "PC"; timing_type : setup_rising;
        fall_constraint (setup_3) { index_1 ("0.0186, 0.6408, 2.5074"); values ("-0.04, -0.127, -0.04"); } }
      timing () { related_pin : "PC"; timing_type : setup_rising;
        fall_constraint (setup_3) { index_1 ("0.0186, 0.6408, 2.5074"); values ("-0.04, -0.127, -0.04"); } }
    }
  }
}
