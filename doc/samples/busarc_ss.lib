library (busarc_ss) {
  /*
    Written by busarc from ngspice runs at ss (mos_ss, 1.08 V, 125 C); tables predicted by the fitted stage and proven against direct runs.
  */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_17x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00282856;
      rise_capacitance : 0.00287329;
      rise_capacitance_range (0.00286831, 0.00287828);
      fall_capacitance : 0.00278384;
      fall_capacitance_range (0.00277942, 0.00278826);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00123427;
      rise_capacitance : 0.00120415;
      rise_capacitance_range (0.00117113, 0.00123718);
      fall_capacitance : 0.00126438;
      fall_capacitance_range (0.00122261, 0.00130616);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364363;
      rise_capacitance : 0.00372924;
      rise_capacitance_range (0.00365762, 0.00380085);
      fall_capacitance : 0.00355803;
      fall_capacitance_range (0.00352487, 0.00359119);
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_17x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.281992, 0.298222, 0.312039, 0.336558, 0.384898, 0.452228, 0.563582, 0.750036, 1.06079, 1.57872", \
            "0.29345, 0.309664, 0.323467, 0.347975, 0.396315, 0.463645, 0.575, 0.761453, 1.07221, 1.59014", \
            "0.303928, 0.32013, 0.333923, 0.358424, 0.406764, 0.474094, 0.585449, 0.771902, 1.08266, 1.60058", \
            "0.322724, 0.338908, 0.352687, 0.377178, 0.425518, 0.492848, 0.604203, 0.790656, 1.10141, 1.61934", \
            "0.354366, 0.37053, 0.38429, 0.408769, 0.457109, 0.524439, 0.635794, 0.822247, 1.133, 1.65093", \
            "0.381339, 0.397489, 0.411239, 0.43571, 0.48405, 0.55138, 0.662735, 0.849188, 1.15994, 1.67787", \
            "0.40517, 0.421312, 0.435054, 0.459521, 0.507861, 0.575191, 0.686545, 0.872999, 1.18376, 1.70168", \
            "0.446657, 0.46279, 0.476524, 0.500986, 0.549326, 0.616656, 0.72801, 0.914464, 1.22522, 1.74315", \
            "0.482515, 0.498646, 0.512378, 0.536839, 0.585179, 0.652509, 0.763863, 0.950317, 1.26107, 1.779", \
            "0.514494, 0.530626, 0.544361, 0.568822, 0.617162, 0.684493, 0.795847, 0.9823, 1.29306, 1.81098", \
            "0.543628, 0.559766, 0.573504, 0.597969, 0.646309, 0.713639, 0.824993, 1.01145, 1.3222, 1.84013", \
            "0.570546, 0.586692, 0.600437, 0.624906, 0.673246, 0.740576, 0.85193, 1.03838, 1.34914, 1.86707", \
            "0.595676, 0.611831, 0.625584, 0.650059, 0.698398, 0.765729, 0.877083, 1.06354, 1.37429, 1.89222", \
            "0.641711, 0.65789, 0.671663, 0.696151, 0.744491, 0.811821, 0.923176, 1.10963, 1.42039, 1.93831", \
            "0.683381, 0.699587, 0.713385, 0.737889, 0.786229, 0.853559, 0.964914, 1.15137, 1.46212, 1.98005", \
            "0.721694, 0.737932, 0.751756, 0.776279, 0.824619, 0.89195, 1.0033, 1.18976, 1.50051, 2.01844", \
            "0.757323, 0.773595, 0.787448, 0.811992, 0.860332, 0.927662, 1.03902, 1.22547, 1.53623, 2.05415" \
          );
        }
        rise_transition (delay_template_17x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0290232, 0.0443147, 0.0597438, 0.0918689, 0.158742, 0.254622, 0.413876, 0.680534, 1.12496, 1.86568", \
            "0.028993, 0.0442783, 0.0597122, 0.0918456, 0.158732, 0.254622, 0.413876, 0.680534, 1.12496, 1.86568", \
            "0.028972, 0.0442529, 0.0596902, 0.0918293, 0.158726, 0.254622, 0.413876, 0.680534, 1.12496, 1.86568", \
            "0.0289423, 0.044217, 0.059659, 0.0918064, 0.158717, 0.254623, 0.413876, 0.680534, 1.12496, 1.86568", \
            "0.0289063, 0.044173, 0.0596207, 0.0917782, 0.158706, 0.254623, 0.413876, 0.680534, 1.12496, 1.86568", \
            "0.0288856, 0.0441468, 0.0595978, 0.0917613, 0.158699, 0.254623, 0.413877, 0.680534, 1.12496, 1.86568", \
            "0.0288739, 0.0441309, 0.0595837, 0.0917509, 0.158696, 0.254623, 0.413877, 0.680534, 1.12496, 1.86568", \
            "0.0288678, 0.0441182, 0.059572, 0.0917418, 0.158693, 0.254625, 0.413878, 0.680535, 1.12496, 1.86568", \
            "0.0288778, 0.0441226, 0.0595746, 0.0917432, 0.158694, 0.254626, 0.413879, 0.680535, 1.12496, 1.86568", \
            "0.0288996, 0.0441389, 0.0595872, 0.0917517, 0.158698, 0.254628, 0.41388, 0.680536, 1.12496, 1.86568", \
            "0.0289309, 0.0441644, 0.0596075, 0.0917657, 0.158705, 0.254631, 0.413881, 0.680537, 1.12497, 1.86568", \
            "0.0289704, 0.0441976, 0.0596342, 0.0917842, 0.158714, 0.254634, 0.413883, 0.680538, 1.12497, 1.86568", \
            "0.029017, 0.0442374, 0.0596662, 0.0918065, 0.158724, 0.254637, 0.413885, 0.680539, 1.12497, 1.86568", \
            "0.0291296, 0.0443341, 0.0597442, 0.0918609, 0.15875, 0.254645, 0.41389, 0.680542, 1.12497, 1.86568", \
            "0.029265, 0.0444504, 0.0598382, 0.0919264, 0.158781, 0.254655, 0.413896, 0.680546, 1.12497, 1.86568", \
            "0.0294211, 0.0445841, 0.059946, 0.0920018, 0.158817, 0.254666, 0.413903, 0.68055, 1.12497, 1.86568", \
            "0.0295962, 0.0447335, 0.0600665, 0.0920859, 0.158858, 0.25468, 0.413912, 0.680555, 1.12498, 1.86569" \
          );
        }
        cell_fall (delay_template_17x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.253426, 0.267444, 0.279953, 0.30247, 0.343725, 0.400961, 0.49562, 0.654119, 0.918284, 1.35856", \
            "0.264893, 0.278908, 0.291415, 0.313929, 0.355182, 0.412418, 0.507077, 0.665576, 0.929741, 1.37002", \
            "0.275401, 0.289414, 0.301921, 0.324432, 0.365684, 0.42292, 0.517579, 0.676078, 0.940243, 1.38052", \
            "0.294262, 0.308273, 0.320777, 0.343284, 0.384535, 0.441771, 0.53643, 0.694929, 0.959094, 1.39937", \
            "0.32591, 0.339918, 0.352419, 0.374921, 0.41617, 0.473405, 0.568065, 0.726564, 0.990729, 1.431", \
            "0.352674, 0.36668, 0.379179, 0.401678, 0.442925, 0.500161, 0.59482, 0.753319, 1.01748, 1.45776", \
            "0.376105, 0.390109, 0.402607, 0.425102, 0.466348, 0.523584, 0.618243, 0.776742, 1.04091, 1.48118", \
            "0.416329, 0.43033, 0.442825, 0.465316, 0.506561, 0.563797, 0.658456, 0.816955, 1.08112, 1.5214", \
            "0.450459, 0.464458, 0.476952, 0.49944, 0.540684, 0.59792, 0.692579, 0.851078, 1.11524, 1.55552", \
            "0.480366, 0.494364, 0.506856, 0.529343, 0.570585, 0.627821, 0.72248, 0.880979, 1.14514, 1.58542", \
            "0.507161, 0.521158, 0.533649, 0.556134, 0.597376, 0.654612, 0.749271, 0.90777, 1.17194, 1.61221", \
            "0.531525, 0.545521, 0.558012, 0.580496, 0.621737, 0.678973, 0.773632, 0.932132, 1.1963, 1.63657", \
            "0.553922, 0.567918, 0.580409, 0.602892, 0.644133, 0.701369, 0.796028, 0.954527, 1.21869, 1.65897", \
            "0.594064, 0.60806, 0.62055, 0.643033, 0.684274, 0.74151, 0.836169, 0.994668, 1.25883, 1.69911", \
            "0.629389, 0.643385, 0.655876, 0.678358, 0.7196, 0.776836, 0.871495, 1.02999, 1.29416, 1.73443", \
            "0.661006, 0.675002, 0.687493, 0.709977, 0.751218, 0.808454, 0.903113, 1.06161, 1.32578, 1.76605", \
            "0.689652, 0.703649, 0.716141, 0.738626, 0.779868, 0.837104, 0.931763, 1.09026, 1.35443, 1.7947" \
          );
        }
        fall_transition (delay_template_17x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241236, 0.0379506, 0.0505355, 0.0761645, 0.128976, 0.204373, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0241198, 0.0379448, 0.0505291, 0.0761592, 0.128972, 0.204371, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0241171, 0.0379405, 0.0505245, 0.0761553, 0.12897, 0.20437, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0241131, 0.0379341, 0.0505177, 0.0761495, 0.128966, 0.204369, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0241075, 0.0379254, 0.0505083, 0.0761416, 0.128961, 0.204367, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0241036, 0.0379192, 0.0505016, 0.0761359, 0.128957, 0.204365, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0241006, 0.0379144, 0.0504965, 0.0761316, 0.128954, 0.204364, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0240963, 0.0379075, 0.050489, 0.0761253, 0.12895, 0.204362, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0240935, 0.0379027, 0.0504838, 0.0761209, 0.128947, 0.204361, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0240916, 0.0378994, 0.0504802, 0.0761178, 0.128945, 0.20436, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0240904, 0.0378971, 0.0504777, 0.0761157, 0.128943, 0.20436, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0240897, 0.0378956, 0.050476, 0.0761142, 0.128942, 0.204359, 0.331247, 0.54413, 0.898937, 1.49028", \
            "0.0240896, 0.0378948, 0.050475, 0.0761133, 0.128942, 0.204359, 0.331247, 0.544131, 0.898937, 1.49028", \
            "0.0240903, 0.0378947, 0.0504746, 0.0761129, 0.128941, 0.204359, 0.331247, 0.544131, 0.898937, 1.49028", \
            "0.0240923, 0.0378963, 0.0504759, 0.0761138, 0.128942, 0.204359, 0.331247, 0.544131, 0.898937, 1.49028", \
            "0.0240953, 0.0378991, 0.0504785, 0.0761159, 0.128943, 0.20436, 0.331247, 0.544131, 0.898937, 1.49028", \
            "0.0240991, 0.037903, 0.0504822, 0.0761188, 0.128945, 0.204361, 0.331247, 0.544131, 0.898937, 1.49028" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_17x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.193779, 0.215403, 0.234108, 0.266852, 0.322497, 0.390665, 0.502283, 0.689177, 1.00067, 1.51982", \
            "0.204005, 0.225625, 0.244327, 0.277066, 0.3327, 0.400865, 0.512482, 0.699376, 1.01087, 1.53002", \
            "0.213725, 0.235342, 0.254042, 0.286776, 0.342403, 0.410564, 0.522182, 0.709076, 1.02057, 1.53972", \
            "0.231864, 0.253476, 0.272172, 0.304899, 0.360515, 0.428671, 0.540289, 0.727183, 1.03867, 1.55782", \
            "0.2638, 0.285406, 0.304096, 0.336812, 0.392411, 0.460559, 0.572176, 0.759071, 1.07056, 1.58971", \
            "0.291781, 0.313381, 0.332067, 0.364775, 0.420359, 0.488502, 0.600119, 0.787013, 1.0985, 1.61765", \
            "0.316707, 0.338303, 0.356984, 0.389686, 0.445258, 0.513395, 0.625013, 0.811907, 1.1234, 1.64255", \
            "0.359904, 0.381492, 0.400167, 0.432856, 0.488408, 0.556537, 0.668154, 0.855049, 1.16654, 1.68569", \
            "0.396531, 0.418112, 0.436781, 0.46946, 0.524994, 0.593116, 0.704733, 0.891628, 1.20312, 1.72227", \
            "0.428334, 0.449909, 0.468573, 0.501243, 0.556762, 0.624878, 0.736495, 0.923389, 1.23488, 1.75403", \
            "0.456445, 0.478015, 0.496674, 0.529336, 0.584842, 0.652951, 0.764569, 0.951463, 1.26295, 1.7821", \
            "0.481597, 0.503161, 0.521816, 0.554471, 0.609963, 0.678068, 0.789685, 0.976579, 1.28807, 1.80722", \
            "0.504305, 0.525865, 0.544516, 0.577163, 0.632644, 0.700744, 0.812361, 0.999255, 1.31075, 1.8299", \
            "0.543833, 0.565384, 0.584028, 0.616663, 0.672122, 0.740212, 0.851829, 1.03872, 1.35021, 1.86936", \
            "0.577157, 0.598701, 0.617337, 0.649961, 0.7054, 0.773482, 0.885099, 1.07199, 1.38348, 1.90263", \
            "0.605629, 0.627166, 0.645796, 0.678409, 0.73383, 0.801905, 0.913522, 1.10042, 1.41191, 1.93106", \
            "0.630172, 0.651702, 0.670327, 0.702929, 0.758333, 0.826402, 0.938019, 1.12491, 1.4364, 1.95555" \
          );
        }
        rise_transition (delay_template_17x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393322, 0.0600727, 0.0780144, 0.109518, 0.171844, 0.262312, 0.416772, 0.682294, 1.12751, 1.86954", \
            "0.0393253, 0.0600622, 0.0780008, 0.1095, 0.17183, 0.262301, 0.416767, 0.682294, 1.12751, 1.86954", \
            "0.0393201, 0.0600542, 0.0779905, 0.109486, 0.171819, 0.262293, 0.416762, 0.682294, 1.12751, 1.86954", \
            "0.0393118, 0.0600416, 0.0779741, 0.109465, 0.171801, 0.26228, 0.416756, 0.682294, 1.12751, 1.86954", \
            "0.0392994, 0.0600227, 0.0779494, 0.109433, 0.171775, 0.26226, 0.416746, 0.682294, 1.12751, 1.86954", \
            "0.0392895, 0.0600076, 0.0779298, 0.109408, 0.171754, 0.262245, 0.416738, 0.682294, 1.12751, 1.86954", \
            "0.0392811, 0.0599946, 0.0779131, 0.109386, 0.171736, 0.262232, 0.416732, 0.682294, 1.12751, 1.86954", \
            "0.0392667, 0.0599727, 0.0778846, 0.109349, 0.171706, 0.262209, 0.416721, 0.682294, 1.12751, 1.86954", \
            "0.0392545, 0.0599541, 0.0778604, 0.109318, 0.17168, 0.26219, 0.416711, 0.682294, 1.12751, 1.86954", \
            "0.0392437, 0.0599376, 0.077839, 0.10929, 0.171657, 0.262173, 0.416703, 0.682294, 1.12751, 1.86954", \
            "0.039234, 0.0599227, 0.0778196, 0.109265, 0.171637, 0.262158, 0.416695, 0.682294, 1.12751, 1.86954", \
            "0.0392249, 0.0599089, 0.0778017, 0.109242, 0.171618, 0.262144, 0.416688, 0.682294, 1.12751, 1.86954", \
            "0.0392165, 0.059896, 0.077785, 0.10922, 0.1716, 0.262131, 0.416682, 0.682294, 1.12751, 1.86954", \
            "0.0392011, 0.0598725, 0.0777544, 0.109181, 0.171568, 0.262107, 0.41667, 0.682294, 1.12751, 1.86954", \
            "0.0391871, 0.0598511, 0.0777267, 0.109145, 0.171538, 0.262086, 0.416659, 0.682294, 1.12751, 1.86954", \
            "0.0391743, 0.0598315, 0.0777012, 0.109112, 0.171512, 0.262066, 0.416649, 0.682294, 1.12751, 1.86954", \
            "0.0391622, 0.0598131, 0.0776773, 0.109082, 0.171486, 0.262047, 0.41664, 0.682294, 1.12751, 1.86954" \
          );
        }
        cell_fall (delay_template_17x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.212434, 0.237715, 0.259001, 0.295172, 0.354215, 0.421654, 0.517681, 0.676325, 0.940731, 1.38141", \
            "0.221958, 0.2472, 0.268452, 0.304564, 0.363513, 0.430844, 0.526816, 0.68546, 0.949867, 1.39054", \
            "0.231176, 0.256389, 0.277617, 0.313689, 0.372572, 0.439827, 0.535761, 0.694405, 0.958811, 1.39949", \
            "0.248742, 0.273914, 0.295108, 0.331121, 0.389909, 0.457056, 0.552937, 0.711581, 0.975988, 1.41667", \
            "0.280635, 0.305756, 0.326906, 0.362847, 0.421516, 0.488526, 0.584342, 0.742986, 1.00739, 1.44807", \
            "0.30941, 0.334499, 0.355622, 0.391517, 0.45011, 0.517035, 0.61281, 0.771455, 1.03586, 1.47654", \
            "0.335579, 0.360646, 0.381752, 0.417615, 0.476159, 0.543026, 0.638775, 0.797419, 1.06183, 1.5025", \
            "0.381893, 0.406936, 0.428022, 0.463852, 0.522339, 0.589143, 0.684864, 0.843508, 1.10791, 1.54859", \
            "0.421924, 0.44696, 0.468039, 0.503858, 0.562328, 0.629112, 0.724824, 0.883468, 1.14787, 1.58855", \
            "0.45713, 0.482168, 0.50325, 0.539074, 0.597551, 0.664342, 0.760058, 0.918702, 1.18311, 1.62379", \
            "0.488529, 0.513579, 0.534669, 0.570508, 0.629009, 0.695829, 0.791557, 0.950201, 1.21461, 1.65529", \
            "0.516807, 0.541873, 0.562977, 0.598839, 0.657378, 0.724241, 0.819989, 0.978633, 1.24304, 1.68372", \
            "0.542464, 0.567551, 0.588673, 0.624564, 0.683152, 0.75007, 0.845843, 1.00449, 1.26889, 1.70957", \
            "0.587352, 0.61249, 0.633656, 0.669621, 0.728331, 0.795387, 0.891225, 1.04987, 1.31428, 1.75495", \
            "0.62536, 0.650561, 0.671779, 0.707834, 0.76669, 0.833913, 0.929832, 1.08848, 1.35288, 1.79356", \
            "0.657908, 0.68318, 0.704457, 0.740613, 0.799633, 0.867045, 0.963058, 1.1217, 1.38611, 1.82679", \
            "0.685987, 0.711335, 0.732677, 0.768942, 0.828141, 0.895757, 0.991876, 1.15052, 1.41493, 1.8556" \
          );
        }
        fall_transition (delay_template_17x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.050193, 0.0700221, 0.0867174, 0.115087, 0.162268, 0.228965, 0.345673, 0.550225, 0.903377, 1.49629", \
            "0.0501141, 0.0699111, 0.0865795, 0.114904, 0.162049, 0.228782, 0.34554, 0.550161, 0.903377, 1.49629", \
            "0.05006, 0.0698341, 0.0864834, 0.114775, 0.161896, 0.228654, 0.345448, 0.550117, 0.903378, 1.49629", \
            "0.0499866, 0.0697268, 0.0863483, 0.114594, 0.161679, 0.228473, 0.345316, 0.550054, 0.903378, 1.49629", \
            "0.0499105, 0.0696034, 0.0861876, 0.114372, 0.161411, 0.22825, 0.345154, 0.549979, 0.903379, 1.49629", \
            "0.0498869, 0.0695431, 0.0861005, 0.114243, 0.161252, 0.228115, 0.345057, 0.549934, 0.903382, 1.49629", \
            "0.0498992, 0.069523, 0.0860587, 0.114169, 0.161154, 0.228032, 0.344996, 0.549907, 0.903385, 1.49629", \
            "0.0500061, 0.0695679, 0.0860667, 0.114128, 0.161075, 0.22796, 0.344942, 0.549886, 0.903393, 1.4963", \
            "0.0502034, 0.0696997, 0.0861642, 0.114187, 0.161101, 0.227974, 0.344949, 0.549894, 0.903405, 1.4963", \
            "0.0504784, 0.069902, 0.0863315, 0.114319, 0.161201, 0.228046, 0.344998, 0.549923, 0.90342, 1.49631", \
            "0.0508243, 0.0701662, 0.0865579, 0.114511, 0.161359, 0.228165, 0.345079, 0.549968, 0.903438, 1.49632", \
            "0.0512362, 0.0704866, 0.0868371, 0.114754, 0.161565, 0.228322, 0.345187, 0.550028, 0.90346, 1.49634", \
            "0.0517103, 0.0708594, 0.0871644, 0.115042, 0.161814, 0.228511, 0.345318, 0.550099, 0.903484, 1.49635", \
            "0.0528323, 0.0717502, 0.0879509, 0.11574, 0.162421, 0.228976, 0.34564, 0.550275, 0.903544, 1.49639", \
            "0.0541677, 0.0728198, 0.0888982, 0.116583, 0.163157, 0.229541, 0.346032, 0.55049, 0.903616, 1.49643", \
            "0.0556965, 0.0740537, 0.0899926, 0.117555, 0.164005, 0.230192, 0.346485, 0.55074, 0.903701, 1.49648", \
            "0.0574002, 0.0754393, 0.0912232, 0.118646, 0.164957, 0.230924, 0.346994, 0.551024, 0.903799, 1.49654" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
}
