/* Two timing groups of edpal_tgmux2_1 from S to X, for the fine-step bench tests */
library (edpal__tt_025C_1v80) {
  capacitive_load_unit (1, pf);
  cell (edpal_tgmux2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : S;
        when : "!A0&A1";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.8, 1.5");
          index_2 ("0.0005, 0.0015");
          values ("0.1000, 0.1010", \
            "0.1020, 0.1030");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.8, 1.5");
          index_2 ("0.0005, 0.0015");
          values ("0.1100, 0.1110", \
            "0.1120, 0.1130");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.8, 1.5");
          index_2 ("0.0005, 0.0015");
          values ("0.1200, 0.1210", \
            "0.1220, 0.1230");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.8, 1.5");
          index_2 ("0.0005, 0.0015");
          values ("0.1300, 0.1310", \
            "0.1320, 0.1330");
        }
      }
      timing () {
        related_pin : S;
        when : "A0&!A1";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.8, 1.5");
          index_2 ("0.0005, 0.0015");
          values ("0.2000, 0.2010", \
            "0.2020, 0.2030");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.8, 1.5");
          index_2 ("0.0005, 0.0015");
          values ("0.2100, 0.2110", \
            "0.2120, 0.2130");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.8, 1.5");
          index_2 ("0.0005, 0.0015");
          values ("0.2200, 0.2210", \
            "0.2220, 0.2230");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.8, 1.5");
          index_2 ("0.0005, 0.0015");
          values ("0.2300, 0.2310", \
            "0.2320, 0.2330");
        }
      }
    }
  }
}
