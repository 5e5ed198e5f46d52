/* a library whose function string is never closed */
library (open) {
  cell (dr_and2) {
    pin (X_T) {
      function : "(PC&A_T&B_T);
    }
  }
}
