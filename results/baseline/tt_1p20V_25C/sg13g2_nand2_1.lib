/* written by opal-drift characterize --corner tt_1p20V_25C */
library (sg13g2_nand2_1_tt_1p20V_25C) {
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
  cell (sg13g2_nand2_1) {
    area : 7.2576;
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
      capacitance : 0.00374901;
      rise_capacitance : 0.00374854;
      fall_capacitance : 0.00374948;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364955;
      rise_capacitance : 0.0036919;
      fall_capacitance : 0.00360719;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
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
            "0.0221366, 0.030509, 0.0385679, 0.0543289, 0.0854222, 0.128494, 0.199588, 0.318534, 0.516718, 0.846987", \
            "0.0360166, 0.0467213, 0.0548599, 0.0706918, 0.101961, 0.145179, 0.216388, 0.335418, 0.533657, 0.863962", \
            "0.0448241, 0.0593692, 0.0703622, 0.0874104, 0.118674, 0.16194, 0.233208, 0.352296, 0.550577, 0.88091", \
            "0.0566736, 0.0771496, 0.092741, 0.116879, 0.152165, 0.195409, 0.266712, 0.385854, 0.584187, 0.914556", \
            "0.0715515, 0.100501, 0.122982, 0.158168, 0.209649, 0.262522, 0.33437, 0.453454, 0.651796, 0.982188", \
            "0.088504, 0.129016, 0.160992, 0.211963, 0.28797, 0.366448, 0.464136, 0.589551, 0.787725, 1.118", \
            "0.104648, 0.160646, 0.205396, 0.277712, 0.387866, 0.504051, 0.650012, 0.832887, 1.05995, 1.39016", \
            "0.113048, 0.189555, 0.251351, 0.352212, 0.508183, 0.675947, 0.891272, 1.165, 1.50549, 1.92652" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140834, 0.0252699, 0.0364561, 0.0588319, 0.103589, 0.165929, 0.269033, 0.441671, 0.729402, 1.20895", \
            "0.0227533, 0.0298307, 0.0387639, 0.0591239, 0.103604, 0.165936, 0.269039, 0.441674, 0.729405, 1.20896", \
            "0.031361, 0.0400283, 0.046948, 0.0639462, 0.104286, 0.165954, 0.269047, 0.441682, 0.729407, 1.20896", \
            "0.0453235, 0.0574071, 0.0666729, 0.081556, 0.114331, 0.168889, 0.269079, 0.441712, 0.729426, 1.20897", \
            "0.0673017, 0.0850671, 0.0985571, 0.119508, 0.151061, 0.194156, 0.279811, 0.442271, 0.729471, 1.209", \
            "0.102035, 0.127889, 0.147925, 0.179181, 0.224821, 0.272382, 0.340028, 0.474712, 0.735096, 1.20914", \
            "0.158022, 0.195111, 0.224254, 0.270424, 0.3389, 0.40909, 0.497124, 0.612251, 0.821417, 1.23565", \
            "0.2519, 0.3039, 0.345667, 0.412489, 0.513218, 0.618682, 0.750474, 0.915317, 1.12438, 1.44824" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291232, 0.0532453, 0.0764457, 0.122277, 0.185799, 0.290664, 0.466126, 0.758478, 1.24568", \
            "0.0432117, 0.0676222, 0.0909686, 0.137082, 0.200821, 0.305859, 0.481443, 0.773877, 1.26113", \
            "0.0536123, 0.0829799, 0.106148, 0.152227, 0.216038, 0.321166, 0.496831, 0.789326, 1.27662", \
            "0.0685721, 0.108599, 0.136722, 0.182951, 0.24663, 0.35177, 0.527498, 0.82006, 1.30741", \
            "0.0894288, 0.14504, 0.184336, 0.243862, 0.309226, 0.413927, 0.589492, 0.882007, 1.36936", \
            "0.118205, 0.194892, 0.250281, 0.334767, 0.424571, 0.540591, 0.715082, 1.00697, 1.49401", \
            "0.157878, 0.262576, 0.339345, 0.458572, 0.586878, 0.752024, 0.965817, 1.25956, 1.74483", \
            "0.213243, 0.355115, 0.460217, 0.625257, 0.805792, 1.04184, 1.34834, 1.74093, 2.25241" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194737, 0.0498203, 0.0801273, 0.140728, 0.225128, 0.364707, 0.598419, 0.987936, 1.63713", \
            "0.0246455, 0.0502797, 0.0801494, 0.140745, 0.225136, 0.364714, 0.598423, 0.987939, 1.63713", \
            "0.0332697, 0.0555291, 0.0818363, 0.140769, 0.225156, 0.36472, 0.59843, 0.987945, 1.63714", \
            "0.0467902, 0.0729272, 0.0939958, 0.14501, 0.225275, 0.36477, 0.598449, 0.98796, 1.63714", \
            "0.0682959, 0.104118, 0.129403, 0.171626, 0.239167, 0.366953, 0.598518, 0.988017, 1.63717", \
            "0.102234, 0.153088, 0.188579, 0.242344, 0.301778, 0.405638, 0.609999, 0.988205, 1.63733", \
            "0.157245, 0.228678, 0.279366, 0.356081, 0.437322, 0.543754, 0.707098, 1.02984, 1.63984", \
            "0.249937, 0.349116, 0.420339, 0.529792, 0.646537, 0.796519, 0.991614, 1.26013, 1.76529" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260977, 0.0344293, 0.0424769, 0.0582614, 0.0894239, 0.132567, 0.203732, 0.322743, 0.52098, 0.851289", \
            "0.0418292, 0.0509129, 0.0589872, 0.0748371, 0.106106, 0.149328, 0.220555, 0.33961, 0.537876, 0.868205", \
            "0.0532289, 0.0655781, 0.0754188, 0.0916857, 0.122949, 0.166194, 0.23745, 0.356532, 0.554819, 0.885161", \
            "0.0691534, 0.0865347, 0.100443, 0.122726, 0.15661, 0.199838, 0.271094, 0.390187, 0.588488, 0.918843", \
            "0.0899518, 0.114728, 0.134842, 0.167279, 0.216181, 0.267407, 0.33894, 0.457961, 0.656222, 0.986554", \
            "0.115237, 0.15014, 0.178903, 0.2261, 0.298278, 0.374215, 0.469848, 0.594265, 0.792329, 1.1225", \
            "0.143418, 0.191806, 0.232119, 0.299195, 0.403959, 0.516338, 0.659166, 0.839543, 1.06481, 1.39488", \
            "0.170151, 0.236401, 0.292032, 0.385364, 0.533454, 0.695544, 0.906017, 1.17584, 1.51324, 1.93205" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018235, 0.0294882, 0.0407207, 0.0631695, 0.108019, 0.170442, 0.273634, 0.446366, 0.734196, 1.21385", \
            "0.0240227, 0.0325855, 0.0422593, 0.0633386, 0.108031, 0.170452, 0.273639, 0.44637, 0.734198, 1.21385", \
            "0.0330539, 0.0414011, 0.0492309, 0.0673158, 0.108515, 0.170471, 0.273652, 0.446377, 0.734202, 1.21385", \
            "0.0476322, 0.0591873, 0.0683014, 0.083417, 0.117663, 0.173099, 0.273674, 0.446402, 0.73422, 1.21386", \
            "0.0706553, 0.0876211, 0.10071, 0.121337, 0.15277, 0.197094, 0.283661, 0.446907, 0.73427, 1.21389", \
            "0.105904, 0.131285, 0.15091, 0.181617, 0.226772, 0.274175, 0.342724, 0.478355, 0.739541, 1.21405", \
            "0.160231, 0.197656, 0.22701, 0.273185, 0.341286, 0.411108, 0.49898, 0.614599, 0.824963, 1.24019", \
            "0.247119, 0.301433, 0.344176, 0.412305, 0.514364, 0.62048, 0.752178, 0.917085, 1.12624, 1.45135" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350566, 0.058756, 0.081806, 0.127521, 0.190983, 0.29581, 0.471247, 0.763584, 1.25078", \
            "0.0496218, 0.073409, 0.0966509, 0.142616, 0.206252, 0.311212, 0.486742, 0.779141, 1.26637", \
            "0.06094, 0.087477, 0.110743, 0.156808, 0.220551, 0.32561, 0.50122, 0.793674, 1.28094", \
            "0.0775984, 0.111779, 0.138317, 0.184854, 0.248714, 0.353914, 0.529649, 0.822203, 1.30954", \
            "0.0997768, 0.148117, 0.183112, 0.239259, 0.305327, 0.410715, 0.586639, 0.879353, 1.36681", \
            "0.127843, 0.198392, 0.248277, 0.324603, 0.408617, 0.524488, 0.700978, 0.993935, 1.48158", \
            "0.167521, 0.266671, 0.338062, 0.446957, 0.563414, 0.716086, 0.924113, 1.22305, 1.71107", \
            "0.225908, 0.362532, 0.462296, 0.616503, 0.78245, 0.997129, 1.27799, 1.65166, 2.16981" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194767, 0.0498198, 0.0801281, 0.140728, 0.225128, 0.364708, 0.598419, 0.987936, 1.63713", \
            "0.0211177, 0.0498702, 0.0801562, 0.140743, 0.225137, 0.364714, 0.598423, 0.987939, 1.63713", \
            "0.026466, 0.0525185, 0.0808829, 0.14076, 0.225159, 0.364723, 0.598431, 0.987944, 1.63714", \
            "0.0368464, 0.0636725, 0.0884064, 0.143431, 0.225227, 0.364753, 0.598459, 0.987959, 1.63715", \
            "0.0569109, 0.0878815, 0.11364, 0.161603, 0.235018, 0.366707, 0.598538, 0.988002, 1.63718", \
            "0.0926171, 0.131844, 0.162285, 0.214519, 0.280394, 0.394771, 0.608055, 0.988261, 1.63729", \
            "0.149356, 0.203814, 0.244545, 0.309678, 0.385487, 0.497388, 0.679493, 1.02113, 1.64079", \
            "0.236322, 0.31495, 0.373609, 0.464386, 0.56386, 0.69904, 0.894163, 1.19305, 1.73668" \
          );
        }
      }
    }
  }
}
