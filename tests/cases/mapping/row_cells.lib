/* lib/zivor_cmos_tt.lib cut down to the pins and flip-flops of the row cells */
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (sync2_rb) {
    area : 68.9472;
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
      capacitance : 3.0977;
      clock : true;
    }
    pin (D) {
      direction : input;
      capacitance : 3.7897;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 7.4947;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 50;
    }
  }
  cell (rstsync_ad) {
    area : 67.1328;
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
      next_state : "IQ1 | !IQ1";
      clear : "!RESET_B";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQ1";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 3.2273;
      clock : true;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 8.0647;
    }
    pin (RST_N) {
      direction : output;
      function : "IQ";
      max_capacitance : 50;
    }
  }
}
