/* a small Liberty for the datasheet tests; every middle entry differs from the
   others, the extremes of the ranges sit last and first, and the transition
   tables hold 0.9 so that a range that reads them shows */
library (zivor_cmos_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.08;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.020, 0.180, 0.500");
    index_2 ("1, 15, 50");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.020, 0.180, 0.500");
    index_2 ("0.020, 0.180, 0.500");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.020, 0.180, 0.500");
    index_2 ("1, 15, 50");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.020, 0.180, 0.500");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.020, 0.180, 0.500");
  }
  cell (sync2_rb) {
    area : 37.8;
    cell_leakage_power : 2.8000;
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 2.2000;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 2.9000;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !Q";
      value : 3.3000;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ1, IQ1N) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQ1";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 2.9;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.1300, 0.1400, 0.2100");
        }
        fall_constraint (width_3) {
          values ("0.1350, 0.1500, 0.2150");
        }
      }
      internal_power () {
        rise_power (energy_3) {
          values ("9.0, 10.0, 11.0");
        }
        fall_power (energy_3) {
          values ("18.0, 19.0, 20.0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 3.7;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0100, 0.0110, 0.0120", "0.0130, 0.0150, 0.0140", "0.0160, 0.0170, 0.0180");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0200, 0.0210, 0.0220", "0.0230, 0.0250, 0.0240", "0.0260, 0.0270, 0.0950");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0880, 0.0300, 0.0310", "0.0320, 0.0350, 0.0330", "0.0340, 0.0360, 0.0370");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0100, -0.0200, -0.0300", "-0.0400, 0.0450, -0.0500", "-0.0600, -0.0700, -0.0800");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 7.2;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0500, 0.0510, 0.0520", "0.0530, 0.0570, 0.0540", "0.0550, 0.0560, 0.1200");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0600, 0.0610, 0.0620", "0.0630, 0.0680, 0.0640", "0.0650, 0.0660, 0.1300");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.1550, 0.1600, 0.2200");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 50;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.2500, 0.3000, 0.3500", "0.3600, 0.4500, 0.4700", "0.4800, 0.5000, 0.7000");
        }
        rise_transition (delay_3x3) {
          values ("0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000");
        }
        cell_fall (delay_3x3) {
          values ("0.1900, 0.2200, 0.2300", "0.2400, 0.4200, 0.2900", "0.3100, 0.3200, 0.7500");
        }
        fall_transition (delay_3x3) {
          values ("0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          values ("0.2800, 0.4000, 0.4100", "0.4200, 0.4900, 0.4300", "0.4400, 0.4500, 0.6500");
        }
        fall_transition (delay_3x3) {
          values ("0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ("23.0, 23.5, 25.0", "23.2, 24.0, 24.5", "23.4, 23.6, 23.8");
        }
        fall_power (energy_3x3) {
          values ("22.0, 22.5, 22.7", "22.2, 23.0, 22.9", "22.4, 22.6, 22.8");
        }
      }
    }
  }
  cell (rstsync_ad) {
    area : 36.288;
    cell_leakage_power : 2.9000;
    leakage_power () {
      when : "!CLK & RESET_B & !RST_N";
      value : 2.1000;
    }
    leakage_power () {
      when : "CLK & RESET_B & RST_N";
      value : 3.0000;
    }
    leakage_power () {
      when : "!CLK & !RESET_B & !RST_N";
      value : 3.4000;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ1, IQ1N) {
      clocked_on : "CLK";
      next_state : "1";
      clear : "!RESET_B";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQ1";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 3.0;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.1310, 0.1450, 0.2110");
        }
        fall_constraint (width_3) {
          values ("0.1360, 0.1550, 0.2160");
        }
      }
      internal_power () {
        rise_power (energy_3) {
          values ("9.5, 10.5, 11.5");
        }
        fall_power (energy_3) {
          values ("18.5, 19.5, 20.5");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 7.8;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0500, 0.0510, 0.0520", "0.0530, 0.0580, 0.0540", "0.0550, 0.0560, 0.1250");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0600, 0.0610, 0.0620", "0.0630, 0.0690, 0.0640", "0.0650, 0.0660, 0.1350");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.1560, 0.1650, 0.2250");
        }
      }
    }
    pin (RST_N) {
      direction : output;
      function : "IQ";
      max_capacitance : 50;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.2600, 0.3100, 0.3600", "0.3700, 0.4600, 0.4800", "0.4900, 0.5100, 0.7100");
        }
        rise_transition (delay_3x3) {
          values ("0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x3) {
          values ("0.2900, 0.4100, 0.4200", "0.4300, 0.5000, 0.4400", "0.4500, 0.4600, 0.6600");
        }
        fall_transition (delay_3x3) {
          values ("0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ("24.0, 24.5, 26.0", "24.2, 25.0, 25.5", "24.4, 24.6, 24.8");
        }
      }
    }
  }
}
