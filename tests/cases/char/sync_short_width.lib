/* the sync_tt stand-in with a width table one value short */
library (sync_tt) {
  time_unit : "1ns";
  lu_table_template (t) {
    index_1 ("0.02, 0.06, 0.18, 0.5");
    index_2 ("1, 4, 15, 50");
  }
  lu_table_template (w) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.06, 0.18, 0.5");
  }
  cell (sync2_rb) {
    area : 10;
    ff (IQ1, IQ1N) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "IQ1"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (w) { values ("1, 2, 0.041"); }
        fall_constraint (w) { values ("1, 2, 0.042, 4"); }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.011, 12", "13, 14, 15, 16"); }
        fall_constraint (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.012, 12", "13, 14, 15, 16"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.013, 12", "13, 14, 15, 16"); }
        fall_constraint (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.014, 12", "13, 14, 15, 16"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.021, 12", "13, 14, 15, 16"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.022, 12", "13, 14, 15, 16"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (w) { values ("1, 2, 0.043, 4"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.031, 12", "13, 14, 15, 16"); }
        cell_fall (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.032, 12", "13, 14, 15, 16"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (t) { values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 0.033, 12", "13, 14, 15, 16"); }
      }
    }
  }
}
