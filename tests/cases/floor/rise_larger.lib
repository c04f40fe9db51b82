library (edpal__tt_025C_1v80) {
  capacitive_load_unit (1, pf);
  cell (edpal_gdif1_1) {
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.005;
    }
  }
  cell (edpal_rinv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.0045;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.15;
    }
  }
}
