/* a cell group with no library around it */
cell (dr_and2) {
  area : 43.5456;
}
