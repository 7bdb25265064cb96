library (picoseconds) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30");
    index_2 ("0.001, 0.021");
  }
  cell (flop) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("100, 200", "300, 400");
        }
        cell_fall (delay_2x2) {
          values ("50, 150", "250, 350");
        }
      }
    }
  }
}
