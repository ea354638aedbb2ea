library (probe) {
  default_max_transition : 2;
  cell (lsup_x1) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      max_capacitance : 0.06;
    }
  }
}
