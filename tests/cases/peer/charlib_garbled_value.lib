library (peer) {
  capacitive_load_unit : "1pF";
  cell (CELLA) {
    pin (A) {
      direction : input;
      capacitance : 0.000400;
    }
    pin (B) {
      direction : input;
      capacitance : 0.000.700;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
    }
  }
}
