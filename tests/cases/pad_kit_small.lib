library (pad_kit_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
  cell (sg13g2_IOPadIn) {
    pin (p2c) {
      direction : output;
      timing () {
        related_pin : "pad";
        cell_rise (delay_template_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
}
