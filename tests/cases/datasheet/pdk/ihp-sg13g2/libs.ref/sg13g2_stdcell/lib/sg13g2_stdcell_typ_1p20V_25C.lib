/* a stand-in for the kit's Liberty in the datasheet tests, with the kit's units
   and the clock-to-output and clear tables of one flip-flop on a 4 by 4 grid */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.01, 0.02, 0.05");
  }
  cell (sg13g2_dfrbp_1) {
    area : 50.0;
    ff ("IQ","IQN") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_4x4) {
          index_1 ("0.02, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.02, 0.05");
          values ( \
            "0.20, 0.24, 0.28, 0.40", \
            "0.26, 0.30, 0.34, 0.46", \
            "0.31, 0.36, 0.42, 0.55", \
            "0.40, 0.45, 0.50, 0.65" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.02, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.02, 0.05");
          values ( \
            "0.18, 0.21, 0.23, 0.33", \
            "0.22, 0.25, 0.27, 0.38", \
            "0.26, 0.29, 0.35, 0.45", \
            "0.33, 0.37, 0.42, 0.55" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.02, 0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.02, 0.05");
          values ( \
            "0.25, 0.28, 0.31, 0.40", \
            "0.27, 0.30, 0.34, 0.44", \
            "0.30, 0.34, 0.38, 0.48", \
            "0.36, 0.40, 0.45, 0.56" \
          );
        }
      }
    }
  }
}
