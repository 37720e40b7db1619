/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_inv_1_tt_1p20V_25C) {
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
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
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
      capacitance : 0.00374871;
      rise_capacitance : 0.00374751;
      fall_capacitance : 0.00374992;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194016, 0.027721, 0.0357753, 0.0515471, 0.0825525, 0.125723, 0.196793, 0.315661, 0.513637, 0.843457", \
            "0.0318423, 0.0437038, 0.0521983, 0.0679467, 0.0990831, 0.14239, 0.213591, 0.332604, 0.530774, 0.86088", \
            "0.0393197, 0.0554558, 0.0671283, 0.0847612, 0.115874, 0.159169, 0.230431, 0.349509, 0.547754, 0.877967", \
            "0.0492869, 0.0718891, 0.0884426, 0.113511, 0.149499, 0.192735, 0.263998, 0.38312, 0.581433, 0.911743", \
            "0.0618551, 0.0934702, 0.117206, 0.153672, 0.20619, 0.259791, 0.331761, 0.450844, 0.64916, 0.97952", \
            "0.0765443, 0.120202, 0.153654, 0.206187, 0.283473, 0.36294, 0.461291, 0.58703, 0.785282, 1.11556", \
            "0.091643, 0.151187, 0.197475, 0.271327, 0.382784, 0.499968, 0.646698, 0.830153, 1.05766, 1.38803", \
            "0.10321, 0.183262, 0.246395, 0.348307, 0.504732, 0.672984, 0.888572, 1.1626, 1.5033, 1.92454" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010934, 0.0219096, 0.0330973, 0.0554749, 0.100247, 0.162574, 0.265678, 0.43832, 0.726051, 1.20561", \
            "0.0203391, 0.0276708, 0.0361359, 0.0560037, 0.100269, 0.162574, 0.26568, 0.43832, 0.726051, 1.20561", \
            "0.0280298, 0.037804, 0.0450006, 0.0613843, 0.101262, 0.162575, 0.26568, 0.438319, 0.726053, 1.20561", \
            "0.0402671, 0.0540898, 0.0641174, 0.079635, 0.11202, 0.165845, 0.265681, 0.438321, 0.726056, 1.20561", \
            "0.0594107, 0.0796607, 0.0943573, 0.116504, 0.149489, 0.191674, 0.27673, 0.438788, 0.726059, 1.20562", \
            "0.0898196, 0.118963, 0.140697, 0.173803, 0.221712, 0.269724, 0.337491, 0.471569, 0.731418, 1.20562", \
            "0.139956, 0.180693, 0.211948, 0.26065, 0.332575, 0.403855, 0.493176, 0.609191, 0.817922, 1.23145", \
            "0.225494, 0.281449, 0.325347, 0.395019, 0.500256, 0.607685, 0.742137, 0.909082, 1.11931, 1.44411" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180522, 0.0247753, 0.0312041, 0.0437514, 0.0684093, 0.102761, 0.159325, 0.25395, 0.411566, 0.674116", \
            "0.0306621, 0.0410325, 0.0484833, 0.0610673, 0.0858616, 0.120327, 0.176988, 0.271708, 0.429451, 0.692237", \
            "0.038746, 0.0529758, 0.0632143, 0.0786405, 0.103505, 0.137979, 0.194685, 0.28945, 0.447239, 0.710095", \
            "0.0501116, 0.0703361, 0.0850096, 0.107088, 0.138511, 0.173247, 0.229935, 0.324719, 0.482545, 0.745455", \
            "0.0655216, 0.0944276, 0.115819, 0.148345, 0.194664, 0.241711, 0.30112, 0.395779, 0.553554, 0.816464", \
            "0.0857642, 0.126573, 0.157387, 0.205133, 0.274289, 0.344803, 0.431293, 0.538929, 0.696353, 0.959035", \
            "0.111684, 0.168409, 0.211943, 0.280535, 0.382246, 0.487847, 0.618463, 0.780325, 0.979526, 1.24495", \
            "0.144559, 0.221925, 0.282338, 0.378864, 0.524731, 0.679435, 0.874662, 1.11969, 1.42131, 1.7912" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00819591, 0.0161715, 0.02448, 0.0411002, 0.0743604, 0.120644, 0.197221, 0.325442, 0.539142, 0.895311", \
            "0.0165888, 0.0222773, 0.0280047, 0.0420676, 0.0744018, 0.120643, 0.197221, 0.325443, 0.539144, 0.895314", \
            "0.0237239, 0.0314138, 0.0371089, 0.0480165, 0.0761517, 0.120646, 0.197223, 0.325444, 0.539143, 0.895313", \
            "0.0354219, 0.0465353, 0.054415, 0.0664773, 0.0882507, 0.125736, 0.197421, 0.325443, 0.539147, 0.895315", \
            "0.0542183, 0.0709943, 0.0828104, 0.100296, 0.126013, 0.154112, 0.212358, 0.327712, 0.539148, 0.895316", \
            "0.0845117, 0.109643, 0.127706, 0.154525, 0.192591, 0.229709, 0.277921, 0.367498, 0.550358, 0.895325", \
            "0.134692, 0.171298, 0.198359, 0.239289, 0.297942, 0.354555, 0.42436, 0.512506, 0.649295, 0.935994", \
            "0.220649, 0.272666, 0.312154, 0.37312, 0.462385, 0.550216, 0.657987, 0.78934, 0.951583, 1.17078" \
          );
        }
      }
    }
  }
}
