/* a delay table with a word among its values */
library (garbled) {
  cell (dr_and2) {
    pin (X_T) {
      timing () {
        related_pin : "PC";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.11, 0.19", "0.17, none");
        }
      }
    }
  }
}
