/* lib/zivor_cmos_tt.lib of commit ebe282f with the variables of constraint_4x4 swapped */
library (zivor_cmos_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.500;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.020, 0.060, 0.180, 0.500");
    index_2 ("1, 4, 15, 50");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.020, 0.060, 0.180, 0.500");
    index_2 ("0.020, 0.060, 0.180, 0.500");
  }
  power_lut_template (energy_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.020, 0.060, 0.180, 0.500");
    index_2 ("1, 4, 15, 50");
  }
  lu_table_template (width_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.020, 0.060, 0.180, 0.500");
  }
  power_lut_template (energy_4) {
    variable_1 : input_transition_time;
    index_1 ("0.020, 0.060, 0.180, 0.500");
  }
  cell (sync2_rb) {
    area : 68.9472;
    cell_leakage_power : 0.6055;
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !Q";
      value : 0.4650;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !Q";
      value : 0.6096;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & Q";
      value : 0.5832;
    }
    leakage_power () {
      when : "!CLK & D & !RESET_B & !Q";
      value : 0.4666;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !Q";
      value : 0.6441;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & Q";
      value : 0.6178;
    }
    leakage_power () {
      when : "CLK & !D & !RESET_B & !Q";
      value : 0.5460;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !Q";
      value : 0.6596;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & Q";
      value : 0.6263;
    }
    leakage_power () {
      when : "CLK & D & !RESET_B & !Q";
      value : 0.5785;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !Q";
      value : 0.6597;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & Q";
      value : 0.6264;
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
      capacitance : 3.0982;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_4) {
          values ( \
            "0.1060, 0.1220, 0.1970, 0.3150" \
          );
        }
        fall_constraint (width_4) {
          values ( \
            "0.1550, 0.1570, 0.2160, 0.3260" \
          );
        }
      }
      internal_power () {
        rise_power (energy_4) {
          values ( \
            "13.732, 13.541, 13.345, 13.948" \
          );
        }
        fall_power (energy_4) {
          values ( \
            "24.552, 24.417, 24.274, 24.843" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 3.7896;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          values ( \
            "-0.0040, 0.0110, 0.0644, 0.1596", \
            "-0.0210, -0.0080, 0.0454, 0.1406", \
            "-0.0688, -0.0558, -0.0044, 0.0918", \
            "-0.1535, -0.1405, -0.0910, 0.0121" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
            "0.0290, 0.0440, 0.1024, 0.2148", \
            "0.0130, 0.0280, 0.0844, 0.1948", \
            "-0.0185, -0.0025, 0.0499, 0.1543", \
            "-0.0658, -0.0488, 0.0066, 0.1133" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          values ( \
            "0.0450, 0.0390, 0.0458, 0.1104", \
            "0.0620, 0.0550, 0.0557, 0.1069", \
            "0.1082, 0.0982, 0.0817, 0.0952", \
            "0.1872, 0.1742, 0.1442, 0.1197" \
          );
        }
        fall_constraint (constraint_4x4) {
          values ( \
            "-0.0050, -0.0210, -0.0570, -0.1065", \
            "0.0080, -0.0070, -0.0450, -0.0935", \
            "0.0366, 0.0206, -0.0234, -0.0764", \
            "0.0814, 0.0654, 0.0124, -0.0654" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 7.4949;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          values ( \
            "-0.0460, -0.0340, 0.0003, 0.0768", \
            "-0.0660, -0.0540, -0.0197, 0.0548", \
            "-0.1223, -0.1103, -0.0759, -0.0044", \
            "-0.2230, -0.2090, -0.1757, -0.1082" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          values ( \
            "0.0750, 0.0630, 0.0349, -0.0114", \
            "0.0930, 0.0810, 0.0529, 0.0066", \
            "0.1453, 0.1323, 0.1042, 0.0569", \
            "0.2385, 0.2245, 0.1964, 0.1481" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_4) {
          values ( \
            "0.1670, 0.1900, 0.2687, 0.4579" \
          );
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
        cell_rise (delay_4x4) {
          values ( \
            "0.1832, 0.1997, 0.2421, 0.3436", \
            "0.2016, 0.2181, 0.2604, 0.3620", \
            "0.2536, 0.2701, 0.3125, 0.4140", \
            "0.3495, 0.3661, 0.4084, 0.5101" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
            "0.0286, 0.0420, 0.0832, 0.2130", \
            "0.0286, 0.0421, 0.0833, 0.2131", \
            "0.0285, 0.0422, 0.0835, 0.2133", \
            "0.0287, 0.0421, 0.0834, 0.2135" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
            "0.1633, 0.1820, 0.2276, 0.3179", \
            "0.1814, 0.2001, 0.2456, 0.3359", \
            "0.2325, 0.2512, 0.2967, 0.3870", \
            "0.3267, 0.3454, 0.3910, 0.4813" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "0.0326, 0.0470, 0.0820, 0.1725", \
            "0.0327, 0.0470, 0.0820, 0.1725", \
            "0.0327, 0.0471, 0.0821, 0.1725", \
            "0.0333, 0.0475, 0.0822, 0.1726" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_4x4) {
          values ( \
            "0.2002, 0.2199, 0.2647, 0.3534", \
            "0.2174, 0.2371, 0.2817, 0.3704", \
            "0.2705, 0.2903, 0.3348, 0.4233", \
            "0.4033, 0.4232, 0.4675, 0.5558" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "0.0444, 0.0608, 0.0900, 0.1721", \
            "0.0444, 0.0608, 0.0900, 0.1721", \
            "0.0443, 0.0608, 0.0900, 0.1721", \
            "0.0507, 0.0668, 0.0928, 0.1726" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_4x4) {
          values ( \
            "28.771, 29.816, 30.349, 30.510", \
            "29.187, 29.825, 30.208, 30.362", \
            "29.753, 29.921, 30.110, 30.265", \
            "30.677, 30.708, 30.816, 30.988" \
          );
        }
        fall_power (energy_4x4) {
          values ( \
            "28.211, 29.149, 29.914, 30.157", \
            "28.514, 29.161, 29.757, 29.989", \
            "29.105, 29.333, 29.645, 29.856", \
            "30.247, 30.254, 30.393, 30.583" \
          );
        }
      }
    }
  }
}
