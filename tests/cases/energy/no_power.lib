/* RST_N without internal_power */
library (no_power) {
  nom_voltage : 1.2;
  nom_temperature : 25;
  power_lut_template (energy_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.020, 0.060, 0.180, 0.500");
    index_2 ("1, 4, 15, 50");
  }
  cell (rstsync_ad) {
    pin (RST_N) {
      direction : output;
    }
  }
}
