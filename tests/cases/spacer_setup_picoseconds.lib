/* dr_and2 with its setups in picoseconds, for tests/test_spacer_setup.py */
library (esdualrail_typ_1p20V_25C) {
  time_unit : "1ps";
  cell (dr_and2) {
    pin (A_T) { timing () { related_pin : "PC"; timing_type : setup_rising;
      fall_constraint (setup_3) { index_1 ("18.6, 640.8, 2507.4"); values ("-40, -127, -40"); } } }
    pin (A_F) { timing () { related_pin : "PC"; timing_type : setup_rising;
      fall_constraint (setup_3) { index_1 ("18.6, 640.8, 2507.4"); values ("-27, -102, 23"); } } }
    pin (B_T) { timing () { related_pin : "PC"; timing_type : setup_rising;
      fall_constraint (setup_3) { index_1 ("18.6, 640.8, 2507.4"); values ("-40, -140, -90"); } } }
    pin (B_F) { timing () { related_pin : "PC"; timing_type : setup_rising;
      fall_constraint (setup_3) { index_1 ("18.6, 640.8, 2507.4"); values ("-27, -102, 10"); } } }
  }
}
