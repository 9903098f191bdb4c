library (atterm_tt) {
  capacitive_load_unit (1, ff);
  cell (CELLA) {
    pin (A) {
      direction : input;
      capacitance : 0.50;
      rise_capacitance : 0.50;
      rise_capacitance_range (0.30, 0.50);
      fall_capacitance : 0.49;
      fall_capacitance_range (0.29, 0.49);
    }
    pin (B) {
      direction : input;
      capacitance : 0.80;
      rise_capacitance : 0.80;
      rise_capacitance_range (0.60, 0.80);
      fall_capacitance : 0.78;
      fall_capacitance_range (0.58, 0.78);
    }
  }
}
