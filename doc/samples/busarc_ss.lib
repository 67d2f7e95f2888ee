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
  lu_table_template (delay_template_16x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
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
        cell_rise (delay_template_16x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.282696, 0.298249, 0.310729, 0.334972, 0.383458, 0.450991, 0.562681, 0.749697, 1.06139, 1.58088", \
            "0.304836, 0.320356, 0.332821, 0.357064, 0.40555, 0.473084, 0.584774, 0.77179, 1.08348, 1.60297", \
            "0.323655, 0.339156, 0.351613, 0.375856, 0.424341, 0.491875, 0.603565, 0.790581, 1.10227, 1.62176", \
            "0.355172, 0.37065, 0.383097, 0.40734, 0.455826, 0.523359, 0.63505, 0.822066, 1.13376, 1.65325", \
            "0.381959, 0.397423, 0.409865, 0.434108, 0.482594, 0.550127, 0.661817, 0.848834, 1.16053, 1.68002", \
            "0.405605, 0.421061, 0.433499, 0.457742, 0.506228, 0.573761, 0.685451, 0.872467, 1.18416, 1.70365", \
            "0.446772, 0.462222, 0.474658, 0.4989, 0.547386, 0.61492, 0.72661, 0.913626, 1.22532, 1.74481", \
            "0.482395, 0.497846, 0.510282, 0.534525, 0.583011, 0.650544, 0.762235, 0.949251, 1.26094, 1.78043", \
            "0.514213, 0.529671, 0.54211, 0.566353, 0.614838, 0.682372, 0.794062, 0.981078, 1.29277, 1.81226", \
            "0.54325, 0.558718, 0.571162, 0.595405, 0.643891, 0.711424, 0.823114, 1.01013, 1.32182, 1.84131", \
            "0.570126, 0.585608, 0.598057, 0.6223, 0.670786, 0.738319, 0.85001, 1.03703, 1.34872, 1.86821", \
            "0.59526, 0.610757, 0.623214, 0.647456, 0.695942, 0.763476, 0.875166, 1.06218, 1.37388, 1.89336", \
            "0.641419, 0.656953, 0.669425, 0.693668, 0.742154, 0.809687, 0.921377, 1.10839, 1.42009, 1.93958", \
            "0.683337, 0.698913, 0.711404, 0.735646, 0.784132, 0.851666, 0.963356, 1.15037, 1.46207, 1.98155", \
            "0.721998, 0.73762, 0.750132, 0.774374, 0.82286, 0.890394, 1.00208, 1.1891, 1.50079, 2.02028", \
            "0.758056, 0.773727, 0.786262, 0.810505, 0.85899, 0.926524, 1.03821, 1.22523, 1.53692, 2.05641" \
          );
        }
        rise_transition (delay_template_16x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0290324, 0.0429005, 0.0580812, 0.0903436, 0.158474, 0.254852, 0.414246, 0.681138, 1.12596, 1.86733", \
            "0.0289706, 0.0428519, 0.058043, 0.0903222, 0.158474, 0.254852, 0.414246, 0.681138, 1.12596, 1.86733", \
            "0.0289355, 0.0428243, 0.0580213, 0.0903102, 0.158474, 0.254852, 0.414246, 0.681138, 1.12596, 1.86733", \
            "0.0288941, 0.0427917, 0.0579957, 0.090296, 0.158474, 0.254852, 0.414246, 0.681138, 1.12596, 1.86733", \
            "0.0288711, 0.0427734, 0.0579813, 0.0902881, 0.158474, 0.254852, 0.414246, 0.681138, 1.12596, 1.86733", \
            "0.0288587, 0.0427634, 0.0579735, 0.0902839, 0.158475, 0.254852, 0.414246, 0.681138, 1.12596, 1.86733", \
            "0.0288539, 0.0427589, 0.0579697, 0.0902821, 0.158476, 0.254853, 0.414247, 0.681139, 1.12596, 1.86733", \
            "0.0288667, 0.0427679, 0.0579764, 0.0902863, 0.158478, 0.254854, 0.414247, 0.681139, 1.12596, 1.86733", \
            "0.028892, 0.0427863, 0.0579904, 0.0902946, 0.15848, 0.254856, 0.414248, 0.68114, 1.12596, 1.86733", \
            "0.0289268, 0.042812, 0.0580101, 0.0903061, 0.158483, 0.254857, 0.414249, 0.68114, 1.12596, 1.86733", \
            "0.0289697, 0.0428437, 0.0580344, 0.0903204, 0.158486, 0.254859, 0.41425, 0.681141, 1.12596, 1.86733", \
            "0.0290194, 0.0428805, 0.0580626, 0.090337, 0.15849, 0.254862, 0.414252, 0.681142, 1.12596, 1.86733", \
            "0.0291366, 0.0429673, 0.0581293, 0.0903763, 0.158499, 0.254867, 0.414255, 0.681144, 1.12596, 1.86733", \
            "0.0292741, 0.0430694, 0.0582076, 0.0904227, 0.15851, 0.254874, 0.41426, 0.681146, 1.12596, 1.86733", \
            "0.0294291, 0.0431847, 0.0582963, 0.0904756, 0.158523, 0.254882, 0.414265, 0.681149, 1.12597, 1.86733", \
            "0.0295998, 0.0433121, 0.0583942, 0.0905343, 0.158538, 0.254892, 0.41427, 0.681153, 1.12597, 1.86733" \
          );
        }
        cell_fall (delay_template_16x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.254288, 0.267758, 0.279571, 0.300699, 0.34197, 0.399454, 0.494525, 0.653713, 0.919027, 1.36122", \
            "0.276876, 0.290324, 0.302116, 0.323224, 0.364495, 0.421979, 0.51705, 0.676238, 0.941552, 1.38374", \
            "0.295888, 0.309321, 0.321101, 0.342196, 0.383467, 0.440952, 0.536022, 0.69521, 0.960524, 1.40271", \
            "0.327363, 0.340778, 0.35254, 0.373618, 0.414889, 0.472373, 0.567444, 0.726632, 0.991946, 1.43414", \
            "0.353763, 0.367163, 0.378913, 0.399979, 0.44125, 0.498734, 0.593805, 0.752993, 1.01831, 1.4605", \
            "0.376799, 0.390189, 0.401929, 0.422986, 0.464257, 0.521742, 0.616812, 0.776001, 1.04131, 1.4835", \
            "0.416313, 0.429687, 0.441413, 0.462457, 0.503728, 0.561213, 0.656283, 0.815471, 1.08079, 1.52297", \
            "0.449897, 0.46326, 0.474977, 0.496011, 0.537282, 0.594767, 0.689838, 0.849026, 1.11434, 1.55653", \
            "0.479417, 0.492772, 0.504482, 0.52551, 0.566781, 0.624266, 0.719337, 0.878525, 1.14384, 1.58603", \
            "0.505965, 0.519314, 0.53102, 0.552043, 0.593314, 0.650799, 0.74587, 0.905058, 1.17037, 1.61256", \
            "0.530203, 0.543549, 0.555251, 0.576271, 0.617542, 0.675027, 0.770098, 0.929286, 1.1946, 1.63679", \
            "0.55258, 0.565922, 0.577622, 0.598641, 0.639912, 0.697396, 0.792467, 0.951655, 1.21697, 1.65916", \
            "0.592941, 0.606282, 0.61798, 0.638998, 0.680269, 0.737753, 0.832824, 0.992012, 1.25733, 1.69952", \
            "0.628771, 0.642113, 0.653813, 0.674832, 0.716103, 0.773587, 0.868658, 1.02785, 1.29316, 1.73535", \
            "0.661121, 0.674468, 0.686171, 0.707193, 0.748464, 0.805949, 0.901019, 1.06021, 1.32552, 1.76771", \
            "0.69069, 0.704043, 0.715752, 0.736779, 0.77805, 0.835534, 0.930605, 1.08979, 1.35511, 1.7973" \
          );
        }
        fall_transition (delay_template_16x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241574, 0.0367391, 0.0492489, 0.0750805, 0.12849, 0.204883, 0.332105, 0.545128, 0.900166, 1.4919", \
            "0.0241166, 0.0366871, 0.0492029, 0.0750451, 0.128473, 0.204883, 0.332105, 0.545128, 0.900166, 1.4919", \
            "0.024091, 0.0366547, 0.0491741, 0.0750229, 0.128462, 0.204883, 0.332105, 0.545128, 0.900166, 1.4919", \
            "0.0240564, 0.0366106, 0.0491351, 0.0749929, 0.128448, 0.204883, 0.332105, 0.545128, 0.900166, 1.4919", \
            "0.0240322, 0.0365797, 0.0491077, 0.0749718, 0.128438, 0.204883, 0.332105, 0.545128, 0.900166, 1.4919", \
            "0.024014, 0.0365563, 0.0490869, 0.0749558, 0.12843, 0.204883, 0.332105, 0.545128, 0.900166, 1.4919", \
            "0.0239891, 0.0365232, 0.0490573, 0.074933, 0.128419, 0.204883, 0.332105, 0.545128, 0.900166, 1.4919", \
            "0.0239742, 0.0365018, 0.0490381, 0.074918, 0.128412, 0.204884, 0.332106, 0.545128, 0.900166, 1.4919", \
            "0.0239662, 0.0364884, 0.0490257, 0.0749082, 0.128408, 0.204885, 0.332106, 0.545128, 0.900167, 1.4919", \
            "0.0239636, 0.0364809, 0.0490184, 0.0749022, 0.128406, 0.204886, 0.332106, 0.545129, 0.900167, 1.4919", \
            "0.0239655, 0.0364782, 0.0490152, 0.0748993, 0.128404, 0.204887, 0.332107, 0.545129, 0.900167, 1.4919", \
            "0.0239712, 0.0364794, 0.0490153, 0.0748989, 0.128405, 0.204888, 0.332108, 0.54513, 0.900167, 1.4919", \
            "0.0239922, 0.0364914, 0.0490238, 0.074904, 0.128408, 0.204891, 0.33211, 0.545131, 0.900168, 1.4919", \
            "0.0240243, 0.0365142, 0.0490412, 0.0749158, 0.128415, 0.204894, 0.332112, 0.545132, 0.900169, 1.4919", \
            "0.0240661, 0.0365459, 0.0490661, 0.0749329, 0.128424, 0.204898, 0.332114, 0.545133, 0.90017, 1.4919", \
            "0.0241165, 0.0365855, 0.0490974, 0.0749547, 0.128436, 0.204903, 0.332117, 0.545135, 0.900171, 1.4919" \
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
        cell_rise (delay_template_16x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.194251, 0.215413, 0.233793, 0.266056, 0.321039, 0.389192, 0.50129, 0.688987, 1.00182, 1.5232", \
            "0.214393, 0.235532, 0.253893, 0.286122, 0.341046, 0.409182, 0.521279, 0.708977, 1.02181, 1.54319", \
            "0.23267, 0.253796, 0.272143, 0.304351, 0.359238, 0.427362, 0.539459, 0.727157, 1.03999, 1.56137", \
            "0.264773, 0.285878, 0.304209, 0.336386, 0.39122, 0.459328, 0.571425, 0.759123, 1.07195, 1.59333", \
            "0.292838, 0.313928, 0.332245, 0.3644, 0.419196, 0.487292, 0.599389, 0.787087, 1.09992, 1.6213", \
            "0.317802, 0.33888, 0.357187, 0.389323, 0.444088, 0.512175, 0.624273, 0.81197, 1.1248, 1.64618", \
            "0.361006, 0.382066, 0.400357, 0.432465, 0.487182, 0.555255, 0.667352, 0.85505, 1.16788, 1.68926", \
            "0.397598, 0.418644, 0.436923, 0.46901, 0.523691, 0.591754, 0.703851, 0.891549, 1.20438, 1.72576", \
            "0.429353, 0.450388, 0.468657, 0.500727, 0.55538, 0.623435, 0.735532, 0.92323, 1.23606, 1.75744", \
            "0.457414, 0.47844, 0.496702, 0.528758, 0.583388, 0.651437, 0.763534, 0.951232, 1.26406, 1.78544", \
            "0.482517, 0.503536, 0.521791, 0.553837, 0.608448, 0.676492, 0.788589, 0.976286, 1.28912, 1.8105", \
            "0.505183, 0.526196, 0.544446, 0.576483, 0.631078, 0.699118, 0.811215, 0.998913, 1.31174, 1.83312", \
            "0.544645, 0.565649, 0.583892, 0.615915, 0.670487, 0.738521, 0.850618, 1.03832, 1.35115, 1.87253", \
            "0.577932, 0.59893, 0.617168, 0.649182, 0.703739, 0.771768, 0.883865, 1.07156, 1.38439, 1.90578", \
            "0.606393, 0.627388, 0.645622, 0.677631, 0.732179, 0.800206, 0.912303, 1.1, 1.41283, 1.93421", \
            "0.630949, 0.651943, 0.670176, 0.702182, 0.756726, 0.824751, 0.936849, 1.12455, 1.43738, 1.95876" \
          );
        }
        rise_transition (delay_template_16x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393202, 0.0596419, 0.0772917, 0.108527, 0.171239, 0.262125, 0.417135, 0.683184, 1.1286, 1.87095", \
            "0.0392788, 0.0595791, 0.0772103, 0.108426, 0.171157, 0.262065, 0.417107, 0.683184, 1.1286, 1.87095", \
            "0.0392524, 0.0595388, 0.077158, 0.108361, 0.171105, 0.262027, 0.417089, 0.683184, 1.1286, 1.87095", \
            "0.0392155, 0.0594823, 0.0770846, 0.108271, 0.171031, 0.261974, 0.417064, 0.683184, 1.1286, 1.87095", \
            "0.0391888, 0.059441, 0.0770308, 0.108205, 0.170977, 0.261934, 0.417047, 0.683184, 1.1286, 1.87095", \
            "0.0391681, 0.0594084, 0.076988, 0.108152, 0.170934, 0.261903, 0.417032, 0.683184, 1.1286, 1.87095", \
            "0.0391377, 0.059359, 0.0769227, 0.108071, 0.170869, 0.261856, 0.417011, 0.683184, 1.1286, 1.87095", \
            "0.0391171, 0.0593233, 0.0768746, 0.108011, 0.17082, 0.26182, 0.416995, 0.683185, 1.1286, 1.87095", \
            "0.0391035, 0.0592969, 0.0768381, 0.107965, 0.170782, 0.261793, 0.416983, 0.683185, 1.1286, 1.87095", \
            "0.0390953, 0.0592774, 0.07681, 0.107929, 0.170752, 0.261771, 0.416973, 0.683185, 1.1286, 1.87095", \
            "0.0390915, 0.0592634, 0.0767885, 0.1079, 0.170728, 0.261754, 0.416966, 0.683186, 1.1286, 1.87095", \
            "0.0390915, 0.059254, 0.0767724, 0.107878, 0.170709, 0.26174, 0.41696, 0.683187, 1.1286, 1.87095", \
            "0.0391016, 0.0592464, 0.0767535, 0.107849, 0.170684, 0.261721, 0.416952, 0.683188, 1.1286, 1.87095", \
            "0.0391231, 0.0592513, 0.0767487, 0.107835, 0.17067, 0.261711, 0.416948, 0.68319, 1.1286, 1.87095", \
            "0.0391547, 0.0592667, 0.0767553, 0.107833, 0.170666, 0.261707, 0.416948, 0.683192, 1.1286, 1.87095", \
            "0.0391956, 0.059291, 0.0767717, 0.107842, 0.17067, 0.26171, 0.41695, 0.683195, 1.1286, 1.87095" \
          );
        }
        cell_fall (delay_template_16x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.212454, 0.237781, 0.259084, 0.295267, 0.354324, 0.421787, 0.51766, 0.675851, 0.939502, 1.37892", \
            "0.231488, 0.256883, 0.278243, 0.314523, 0.373738, 0.441382, 0.537355, 0.695545, 0.959196, 1.39861", \
            "0.249199, 0.274634, 0.296027, 0.332363, 0.39167, 0.459419, 0.555451, 0.713642, 0.977292, 1.41671", \
            "0.281232, 0.306715, 0.328149, 0.364555, 0.423975, 0.491855, 0.587961, 0.746152, 1.0098, 1.44922", \
            "0.310057, 0.33557, 0.357029, 0.393478, 0.452968, 0.520927, 0.617081, 0.775271, 1.03892, 1.47834", \
            "0.336235, 0.361768, 0.383243, 0.419719, 0.479255, 0.547265, 0.643449, 0.801639, 1.06529, 1.50471", \
            "0.382515, 0.408067, 0.429559, 0.466063, 0.525645, 0.593707, 0.689923, 0.848114, 1.11176, 1.55118", \
            "0.422488, 0.448044, 0.469539, 0.50605, 0.56564, 0.633713, 0.729935, 0.888126, 1.15178, 1.59119", \
            "0.457637, 0.483187, 0.504676, 0.541178, 0.600753, 0.66881, 0.765022, 0.923212, 1.18686, 1.62628", \
            "0.488989, 0.514525, 0.536003, 0.572485, 0.632029, 0.700049, 0.796239, 0.954429, 1.21808, 1.6575", \
            "0.517231, 0.542748, 0.56421, 0.600664, 0.660163, 0.728132, 0.824291, 0.982482, 1.24613, 1.68555", \
            "0.542867, 0.56836, 0.589802, 0.626222, 0.685666, 0.753571, 0.849693, 1.00788, 1.27153, 1.71095", \
            "0.587753, 0.613188, 0.634582, 0.670919, 0.730227, 0.797978, 0.89401, 1.0522, 1.31585, 1.75527", \
            "0.625813, 0.651179, 0.672514, 0.708753, 0.7679, 0.835467, 0.931397, 1.08959, 1.35324, 1.79266", \
            "0.658459, 0.683747, 0.705018, 0.741146, 0.800113, 0.867473, 0.963292, 1.12148, 1.38513, 1.82455", \
            "0.686677, 0.711881, 0.73308, 0.769088, 0.827858, 0.894994, 0.990697, 1.14889, 1.41254, 1.85196" \
          );
        }
        fall_transition (delay_template_16x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0497679, 0.0697229, 0.0865072, 0.115016, 0.162324, 0.228961, 0.345574, 0.549966, 0.902918, 1.4957", \
            "0.0499052, 0.0699125, 0.0867412, 0.115326, 0.162698, 0.229274, 0.345803, 0.550079, 0.902918, 1.4957", \
            "0.0499908, 0.0700268, 0.0868806, 0.115508, 0.162919, 0.229458, 0.345938, 0.550146, 0.902919, 1.4957", \
            "0.0501146, 0.0701811, 0.0870633, 0.115742, 0.163198, 0.229691, 0.346108, 0.550231, 0.90292, 1.4957", \
            "0.0502175, 0.0702949, 0.0871908, 0.115897, 0.163378, 0.229841, 0.346217, 0.550287, 0.902923, 1.4957", \
            "0.0503157, 0.0703911, 0.0872914, 0.11601, 0.163505, 0.229944, 0.346292, 0.550326, 0.902926, 1.4957", \
            "0.0505232, 0.0705661, 0.0874562, 0.116173, 0.163667, 0.230074, 0.346385, 0.550376, 0.902935, 1.49571", \
            "0.0507632, 0.0707435, 0.087604, 0.116292, 0.163761, 0.230144, 0.346433, 0.550404, 0.902948, 1.49572", \
            "0.0510458, 0.0709381, 0.0877537, 0.116393, 0.163817, 0.230179, 0.346454, 0.55042, 0.902965, 1.49573", \
            "0.051376, 0.0711578, 0.0879152, 0.116488, 0.163853, 0.230194, 0.34646, 0.550429, 0.902985, 1.49574", \
            "0.0517562, 0.0714072, 0.0880944, 0.116585, 0.163876, 0.230198, 0.346455, 0.550435, 0.903009, 1.49575", \
            "0.0521875, 0.071689, 0.0882949, 0.11669, 0.163895, 0.230194, 0.346445, 0.550439, 0.903037, 1.49577", \
            "0.0532036, 0.0723561, 0.0887693, 0.116936, 0.163936, 0.230182, 0.346418, 0.550448, 0.903102, 1.49581", \
            "0.0544206, 0.0731667, 0.0893512, 0.117245, 0.163998, 0.230178, 0.346394, 0.550464, 0.903182, 1.49586", \
            "0.0558297, 0.0741225, 0.0900465, 0.117627, 0.164098, 0.230196, 0.346381, 0.550492, 0.903277, 1.49592", \
            "0.0574196, 0.0752221, 0.0908582, 0.118088, 0.164244, 0.230242, 0.346387, 0.550536, 0.903385, 1.49598" \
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
