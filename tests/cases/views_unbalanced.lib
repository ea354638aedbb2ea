library (views_unbalanced) {
  time_unit : "1ns";
  cell (probe_x1) {
    area : 12.5;
    pin (A) {
      direction : input;
  }
}
