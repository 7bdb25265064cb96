library (stand_in) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.021");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.001, 0.021");
  }
  cell (flop_2) {
    area : 1;
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("9, 9", "9, 9");
        }
        cell_fall (delay_2x2) {
          values ("9, 9", "9, 9");
        }
      }
    }
  }
  cell (flop) {
    area : 52.6176;
    cell_leakage_power : 500;
    leakage_power () {
      value : 400;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 517.5;
      when : "!CLK&!D&RESET_B&!Q*Q_N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("1, 1", "1, 1");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ("2, 2", "2, 2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.03");
          index_2 ("0.001, 0.021");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.05, 0.15", \
            "0.25, 0.35" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.0014;
    }
  }
}
