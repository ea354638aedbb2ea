library (probe) {
  default_max_transition : 2;
  cell (lsup_x1) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      max_capacitance : 0.05;
    }
  }
  cell (lsup_x4) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      max_capacitance : 20;
      max_transition : 20;
    }
  }
}
