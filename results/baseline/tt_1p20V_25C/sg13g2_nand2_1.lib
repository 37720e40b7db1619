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
  lu_table_template (delay_template_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
      capacitance : 0.00374898;
      rise_capacitance : 0.00374904;
      fall_capacitance : 0.00374893;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364978;
      rise_capacitance : 0.00369351;
      fall_capacitance : 0.00360604;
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
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221434, 0.0305211, 0.038579, 0.0543407, 0.0854374, 0.128518, 0.19962, 0.318583, 0.516799, 0.847088", \
            "0.0360168, 0.0467215, 0.054869, 0.070712, 0.101994, 0.145222, 0.216442, 0.335483, 0.533723, 0.864116", \
            "0.0448206, 0.0593714, 0.0703631, 0.0874179, 0.118718, 0.162002, 0.233292, 0.352373, 0.550714, 0.881068", \
            "0.056672, 0.0771555, 0.0927484, 0.116888, 0.15218, 0.195494, 0.266829, 0.385992, 0.584355, 0.914779", \
            "0.0715458, 0.10051, 0.122991, 0.158184, 0.209676, 0.262548, 0.334455, 0.453652, 0.652063, 0.982512", \
            "0.0885115, 0.129004, 0.161006, 0.211997, 0.288017, 0.366505, 0.464182, 0.589651, 0.788029, 1.11848", \
            "0.104615, 0.16063, 0.205404, 0.277726, 0.387919, 0.504118, 0.650132, 0.833012, 1.06006, 1.39067", \
            "0.112984, 0.189596, 0.251358, 0.352248, 0.508297, 0.676022, 0.891361, 1.16521, 1.50571, 1.92676" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141007, 0.0252999, 0.0364611, 0.0588783, 0.103589, 0.165978, 0.269234, 0.441988, 0.729856, 1.20907", \
            "0.0227463, 0.0298811, 0.0388033, 0.0591585, 0.103613, 0.165942, 0.269232, 0.441992, 0.729781, 1.20944", \
            "0.0313623, 0.0400149, 0.04699, 0.0639337, 0.104294, 0.165989, 0.269226, 0.441909, 0.729779, 1.20983", \
            "0.0453112, 0.0574614, 0.0666519, 0.0814911, 0.114291, 0.168934, 0.269238, 0.441716, 0.729447, 1.20911", \
            "0.0673646, 0.0851251, 0.0984803, 0.119378, 0.150929, 0.194079, 0.279654, 0.442405, 0.729581, 1.2092", \
            "0.102152, 0.128058, 0.147788, 0.179138, 0.224567, 0.272127, 0.339865, 0.47459, 0.734912, 1.20949", \
            "0.158089, 0.195109, 0.224416, 0.270305, 0.338644, 0.408715, 0.496478, 0.61207, 0.820843, 1.23499", \
            "0.251737, 0.304095, 0.345707, 0.412366, 0.513258, 0.618355, 0.74973, 0.914232, 1.12274, 1.44785" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0291281, 0.053256, 0.0764552, 0.122293, 0.185821, 0.290695, 0.466169, 0.758514, 1.24574", \
            "0.0432076, 0.0676377, 0.0909928, 0.13711, 0.200854, 0.3059, 0.481505, 0.773956, 1.26126", \
            "0.0536016, 0.0829845, 0.106171, 0.152272, 0.216089, 0.321227, 0.496911, 0.789413, 1.27675", \
            "0.068579, 0.108609, 0.136741, 0.182995, 0.246708, 0.35186, 0.52759, 0.820177, 1.30756", \
            "0.0894006, 0.145055, 0.184354, 0.243878, 0.30928, 0.414069, 0.589649, 0.88218, 1.36959", \
            "0.118169, 0.194907, 0.250306, 0.334812, 0.424629, 0.540648, 0.715309, 1.00724, 1.49432", \
            "0.157905, 0.262613, 0.339387, 0.458628, 0.586955, 0.7521, 0.965896, 1.25982, 1.74536", \
            "0.213162, 0.355146, 0.460258, 0.625324, 0.805898, 1.04191, 1.34858, 1.7412, 2.25278" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019477, 0.049822, 0.0801381, 0.140744, 0.225156, 0.364724, 0.59848, 0.988037, 1.63731", \
            "0.024657, 0.0502587, 0.0801453, 0.14074, 0.225151, 0.364739, 0.598423, 0.988046, 1.63731", \
            "0.0332559, 0.0555596, 0.0817792, 0.140754, 0.225149, 0.364716, 0.598475, 0.988029, 1.63721", \
            "0.0468294, 0.0728296, 0.0939786, 0.144885, 0.225198, 0.364742, 0.598488, 0.988054, 1.6372", \
            "0.0683135, 0.104221, 0.129359, 0.171467, 0.238977, 0.366817, 0.598499, 0.988054, 1.63716", \
            "0.102283, 0.153174, 0.188665, 0.242299, 0.301683, 0.405655, 0.609554, 0.988066, 1.63736", \
            "0.157348, 0.228581, 0.279083, 0.355782, 0.4372, 0.543099, 0.706603, 1.02913, 1.63937", \
            "0.250187, 0.34886, 0.420067, 0.529635, 0.646058, 0.79679, 0.991391, 1.25953, 1.76573" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261042, 0.0344381, 0.0424869, 0.0582765, 0.0894422, 0.132583, 0.203767, 0.322799, 0.521065, 0.851416", \
            "0.0418264, 0.0509136, 0.0589992, 0.0748644, 0.106148, 0.149377, 0.220613, 0.33969, 0.537989, 0.868362", \
            "0.0532266, 0.0655791, 0.0754238, 0.0916951, 0.122997, 0.166263, 0.237537, 0.356642, 0.554923, 0.88528", \
            "0.0691532, 0.0865381, 0.100448, 0.122739, 0.156633, 0.199916, 0.271201, 0.390338, 0.588627, 0.919087", \
            "0.0899555, 0.114738, 0.134853, 0.167308, 0.216209, 0.267438, 0.339041, 0.458141, 0.656481, 0.986877", \
            "0.115249, 0.150163, 0.178928, 0.226137, 0.298315, 0.374248, 0.469907, 0.59438, 0.792676, 1.12297", \
            "0.143446, 0.191845, 0.23218, 0.299249, 0.404017, 0.516413, 0.659265, 0.839674, 1.06494, 1.39544", \
            "0.170167, 0.236413, 0.292074, 0.385419, 0.533574, 0.695678, 0.906167, 1.17599, 1.51346, 1.93229" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182241, 0.0294988, 0.0407228, 0.0631823, 0.10807, 0.170461, 0.273646, 0.446558, 0.734308, 1.2143", \
            "0.0240532, 0.0326035, 0.0422735, 0.0633373, 0.108088, 0.170546, 0.273673, 0.446618, 0.734298, 1.21405", \
            "0.0330772, 0.0413992, 0.0492198, 0.0673116, 0.108501, 0.170552, 0.273815, 0.44639, 0.734708, 1.21471", \
            "0.0476117, 0.0591262, 0.0682325, 0.0833794, 0.117633, 0.173059, 0.273725, 0.446419, 0.734717, 1.214", \
            "0.0707151, 0.0876552, 0.100666, 0.121215, 0.152622, 0.196992, 0.283688, 0.446996, 0.734585, 1.21447", \
            "0.105976, 0.131369, 0.150895, 0.18153, 0.226493, 0.273867, 0.342408, 0.478115, 0.739605, 1.21441", \
            "0.160339, 0.197551, 0.226856, 0.273086, 0.341051, 0.410769, 0.498275, 0.613857, 0.824382, 1.23935", \
            "0.247309, 0.301236, 0.344161, 0.411962, 0.514051, 0.620192, 0.751498, 0.91601, 1.12438, 1.4501" \
          );
        }
        cell_fall (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350657, 0.0587664, 0.0818166, 0.127536, 0.191004, 0.295836, 0.471275, 0.763652, 1.25088", \
            "0.0496197, 0.0734117, 0.0966578, 0.142627, 0.206273, 0.311244, 0.486786, 0.779213, 1.26647", \
            "0.0609374, 0.087472, 0.110752, 0.156827, 0.220584, 0.325659, 0.501284, 0.793768, 1.28109", \
            "0.0775945, 0.11178, 0.138319, 0.18487, 0.248761, 0.353979, 0.529748, 0.822339, 1.30972", \
            "0.0997714, 0.148125, 0.183123, 0.239268, 0.305342, 0.410798, 0.586766, 0.879527, 1.36704", \
            "0.127837, 0.198407, 0.248298, 0.324634, 0.408652, 0.524508, 0.701089, 0.994118, 1.48187", \
            "0.167515, 0.266723, 0.338102, 0.447046, 0.563501, 0.716136, 0.924165, 1.22316, 1.71136", \
            "0.225902, 0.362614, 0.462378, 0.616627, 0.782596, 0.997231, 1.2781, 1.6518, 2.16996" \
          );
        }
        fall_transition (delay_template_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194832, 0.0498222, 0.0801456, 0.140747, 0.225157, 0.36473, 0.598491, 0.988042, 1.63736", \
            "0.0211193, 0.0498578, 0.0801388, 0.140746, 0.225138, 0.364733, 0.59844, 0.987949, 1.63733", \
            "0.0264793, 0.0524788, 0.0808249, 0.140755, 0.225149, 0.364704, 0.59844, 0.98795, 1.63722", \
            "0.0368569, 0.0636188, 0.0883467, 0.143306, 0.225177, 0.36474, 0.598465, 0.987993, 1.63738", \
            "0.0569343, 0.0878273, 0.11352, 0.161447, 0.23478, 0.366471, 0.598487, 0.988041, 1.63716", \
            "0.092692, 0.131744, 0.162193, 0.214275, 0.280085, 0.394294, 0.607369, 0.988082, 1.63721", \
            "0.149264, 0.203685, 0.244349, 0.309416, 0.385063, 0.496925, 0.678747, 1.02018, 1.64024", \
            "0.236286, 0.314745, 0.373215, 0.464113, 0.563455, 0.698308, 0.892886, 1.19179, 1.73503" \
          );
        }
      }
    }
  }
}
