library (probe) {
  cell (lsup_x1) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      max_capacitance : 0.2;
    }
  }
}
