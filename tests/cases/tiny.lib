library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ( \
            "9.0, 9.0", \
            "9.0, 9.0" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("9.0, 9.0", "9.0, 9.0");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ( \
            "0.10, 0.20", \
            "0.30, 0.40" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ( \
            "0.05, 0.15", \
            "0.25, 0.35" \
          );
        }
      }
    }
  }
}
