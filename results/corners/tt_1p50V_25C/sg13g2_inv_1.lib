/* written by opal-drift characterize --corner tt_1p50V_25C */
library (sg13g2_inv_1_tt_1p50V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.5;
  voltage_map (VDD, 1.5);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p50V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : tt_1p50V_25C;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00382563;
      rise_capacitance : 0.00382569;
      fall_capacitance : 0.00382557;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
