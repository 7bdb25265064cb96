/* a hand-written Liberty whose middle entries differ from every other entry */
library (flop_tt) {
  time_unit : "1ns";
  lu_table_template (t) {
    index_1 ("0.01, 0.03, 0.08");
    index_2 ("10, 30, 60");
  }
  cell (cml_dff_di_1) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (t) { values ("0.1, 0.2, 0.3", "0.4, 0.011, 0.6", "0.7, 0.8, 0.9"); }
        fall_constraint (t) { values ("0.1, 0.2, 0.3", "0.4, 0.012, 0.6", "0.7, 0.8, 0.9"); }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (t) { values ("0.1, 0.2, 0.3", "0.4, 0.013, 0.6", "0.7, 0.8, 0.9"); }
        fall_constraint (t) { values ("0.1, 0.2, 0.3", "0.4, 0.014, 0.6", "0.7, 0.8, 0.9"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (t) { values ("1, 2, 3", "4, 0.0x1, 6", "7, 8, 9"); }
        cell_fall (t) { values ("1, 2, 3", "4, 0.032, 6", "7, 8, 9"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (t) { values ("1, 2, 3", "4, 0.033, 6", "7, 8, 9"); }
        cell_fall (t) { values ("1, 2, 3", "4, 0.034, 6", "7, 8, 9"); }
      }
    }
  }
}
