library (arcs_no_removal) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (dff_r) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
