/* a small Liberty for the datasheet tests; every middle entry differs from the others */
library (zivor_cml_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, ff);
  nom_voltage : 3.135;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010, 0.030, 0.080");
    index_2 ("10, 30, 60");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.010, 0.030, 0.080");
    index_2 ("0.010, 0.030, 0.080");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010, 0.030, 0.080");
    index_2 ("10, 30, 60");
  }
  cell (cml_dff_di_1) {
    area : 100.0;
    cell_leakage_power : 7400.0;
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : 3.135;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 23.17;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0100, 0.0105, 0.0140", "0.0095, 0.0175, 0.0130", "0.0090, 0.0105, 0.0120");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0060, 0.0065, 0.0095", "0.0035, 0.0060, 0.0080", "0.0030, 0.0030, 0.0180");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0015, 0.0015, 0.0005", "0.0037, 0.0070, 0.0008", "0.0120, 0.0052, 0.0035");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0030, 0.0025, 0.0025", "0.0050, 0.0080, 0.0025", "0.0060, 0.0055, 0.0045");
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 21.0;
    }
    pin (CK) {
      direction : input;
      capacitance : 2.4;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("25.044");
        }
        fall_power (scalar) {
          values ("-28.180");
        }
      }
    }
    pin (CK_N) {
      direction : input;
      capacitance : 2.5;
    }
    pin (VBIAS) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.030, 0.032, 0.040", "0.031, 0.0414, 0.041", "0.032, 0.034, 0.042");
        }
        cell_fall (delay_3x3) {
          values ("0.0240, 0.029, 0.039", "0.030, 0.0394, 0.040", "0.031, 0.033, 0.041");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          values ("-100.0, -300.0, -600.0", "-101.0, -294.8, -601.0", "-102.0, -302.0, -602.0");
        }
        fall_power (energy_3x3) {
          values ("-100.0, -300.0, -600.0", "-101.0, -293.0, -601.0", "-102.0, -302.0, -602.0");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.030, 0.032, 0.040", "0.031, 0.0413, 0.041", "0.032, 0.034, 0.0548");
        }
        cell_fall (delay_3x3) {
          values ("0.030, 0.032, 0.040", "0.031, 0.0407, 0.041", "0.032, 0.034, 0.042");
        }
      }
    }
  }
}
