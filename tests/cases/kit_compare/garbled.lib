library (garbled) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.021");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.021");
    index_2 ("0.01, 0.03");
  }
  cell (flop_bad_value) {
    cell_leakage_power : 500;
    leakage_power () {
      value : "about 500";
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, O.4");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.15", "0.25, 0.35");
        }
      }
    }
    pin (D) {
      capacitance : 1.5f;
    }
  }
  cell (flop_short_row) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.15", "0.25, 0.35");
        }
      }
    }
  }
  cell (flop_load_first) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (load_first) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (load_first) {
          values ("0.05, 0.15", "0.25, 0.35");
        }
      }
    }
  }
}
