library (views_garbled) {
  time_unit : "1ns";
  cell (probe_x1) {
    area : 12.5 um2;
  }
}
