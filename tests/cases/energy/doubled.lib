/* rstsync_ad's rising RST_N energy at tt, about twice what it is */
library (doubled) {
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
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_4x4) {
          index_1 ("0.020, 0.060, 0.180, 0.500");
          index_2 ("1, 4, 15, 50");
          values ("1.000, 1.000, 1.000, 1.000", \
            "1.000, 1.000, 1.000, 1.000", \
            "1.000, 1.000, 51.400, 1.000", \
            "1.000, 1.000, 1.000, 1.000");
        }
      }
    }
  }
}
