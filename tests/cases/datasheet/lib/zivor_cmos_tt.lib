/* a small Liberty for the datasheet tests; every middle entry differs from the
   others, the extremes of the ranges sit first and last, and the transition
   tables hold 0.9 so that a range that reads them shows */
library (zivor_cmos_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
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
    cell_leakage_power : 0.6000;
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 0.7000;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 0.5000;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !Q";
      value : 0.4000;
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
      capacitance : 3.1;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.1000, 0.1100, 0.1900");
        }
        fall_constraint (width_3) {
          values ("0.1050, 0.1200, 0.1950");
        }
      }
      internal_power () {
        rise_power (energy_3) {
          values ("12.0, 13.0, 14.0");
        }
        fall_power (energy_3) {
          values ("23.0, 24.0, 25.0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 3.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0900, 0.0100, 0.0120", "0.0130, 0.0110, 0.0140", "0.0150, 0.0160, 0.0170");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0200, 0.0210, 0.0230", "0.0240, 0.0220, 0.0250", "0.0260, 0.0270, 0.0280");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.0100, -0.0200, -0.0300", "-0.0400, 0.0330, -0.0500", "-0.0600, -0.0700, -0.0800");
        }
        fall_constraint (constraint_3x3) {
          values ("0.0410, 0.0420, 0.0430", "0.0450, 0.0440, 0.0460", "0.0470, 0.0480, 0.0850");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 7.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.1000, 0.0510, 0.0520", "0.0530, 0.0550, 0.0540", "0.0560, 0.0570, 0.0580");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.1100, 0.0610, 0.0620", "0.0630, 0.0660, 0.0640", "0.0650, 0.0670, 0.0680");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.1250, 0.1300, 0.2000");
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
          values ("0.5100, 0.2000, 0.2500", "0.2600, 0.3000, 0.3500", "0.3600, 0.4000, 0.1500");
        }
        rise_transition (delay_3x3) {
          values ("0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000");
        }
        cell_fall (delay_3x3) {
          values ("0.2100, 0.2200, 0.2300", "0.2400, 0.2800, 0.2900", "0.3100, 0.3200, 0.3300");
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
          values ("0.6000, 0.3100, 0.3200", "0.3250, 0.3300, 0.3400", "0.3500, 0.3600, 0.2900");
        }
        fall_transition (delay_3x3) {
          values ("0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ("29.0, 29.5, 31.0", "29.2, 30.0, 30.5", "29.4, 29.6, 29.8");
        }
        fall_power (energy_3x3) {
          values ("28.0, 28.5, 28.7", "28.2, 29.0, 28.9", "28.4, 28.6, 28.8");
        }
      }
    }
  }
  cell (rstsync_ad) {
    area : 36.288;
    cell_leakage_power : 0.6100;
    leakage_power () {
      when : "!CLK & RESET_B & !RST_N";
      value : 0.7200;
    }
    leakage_power () {
      when : "CLK & RESET_B & RST_N";
      value : 0.5500;
    }
    leakage_power () {
      when : "!CLK & !RESET_B & !RST_N";
      value : 0.4100;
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
      capacitance : 3.2;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.1010, 0.1150, 0.1910");
        }
        fall_constraint (width_3) {
          values ("0.1060, 0.1250, 0.1960");
        }
      }
      internal_power () {
        rise_power (energy_3) {
          values ("12.5, 13.5, 14.5");
        }
        fall_power (energy_3) {
          values ("23.5, 24.5, 25.5");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 8.1;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.1050, 0.0510, 0.0520", "0.0530, 0.0560, 0.0540", "0.0560, 0.0570, 0.0580");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.1150, 0.0610, 0.0620", "0.0630, 0.0670, 0.0640", "0.0650, 0.0660, 0.0680");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          values ("0.1260, 0.1350, 0.2050");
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
          values ("0.5200, 0.2100, 0.2600", "0.2700, 0.3100, 0.3600", "0.3700, 0.4100, 0.1600");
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
          values ("0.6100, 0.3150, 0.3250", "0.3300, 0.3350, 0.3450", "0.3550, 0.3650, 0.2950");
        }
        fall_transition (delay_3x3) {
          values ("0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000", "0.9000, 0.9000, 0.9000");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ("31.0, 31.5, 33.0", "31.2, 32.0, 32.5", "31.4, 31.6, 31.8");
        }
      }
    }
  }
}
