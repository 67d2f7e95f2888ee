library (busarc_tt) {
  /*
    Written by busarc from ngspice runs at tt (mos_tt, 1.2 V, 25 C); tables predicted by the fitted stage and proven against direct runs.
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_20x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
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
      capacitance : 0.00324235;
      rise_capacitance : 0.00331399;
      rise_capacitance_range (0.00329763, 0.00333035);
      fall_capacitance : 0.00317072;
      fall_capacitance_range (0.00316428, 0.00317716);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00142733;
      rise_capacitance : 0.00140657;
      rise_capacitance_range (0.00131817, 0.00149497);
      fall_capacitance : 0.00144809;
      fall_capacitance_range (0.00135598, 0.00154019);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00393231;
      rise_capacitance : 0.00400933;
      rise_capacitance_range (0.00390826, 0.00411039);
      fall_capacitance : 0.0038553;
      fall_capacitance_range (0.00377033, 0.00394028);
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
        cell_rise (delay_template_20x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181112, 0.191639, 0.200495, 0.216129, 0.246985, 0.289962, 0.361041, 0.480055, 0.678413, 1.00901", \
            "0.186396, 0.196917, 0.205767, 0.221398, 0.252254, 0.295231, 0.36631, 0.485324, 0.683682, 1.01428", \
            "0.191335, 0.201851, 0.210697, 0.226325, 0.257181, 0.300158, 0.371236, 0.490251, 0.688609, 1.01921", \
            "0.200391, 0.210899, 0.219739, 0.235363, 0.266219, 0.309197, 0.380275, 0.49929, 0.697647, 1.02824", \
            "0.216146, 0.226645, 0.235476, 0.251095, 0.281951, 0.324928, 0.396007, 0.515021, 0.713379, 1.04398", \
            "0.229662, 0.240155, 0.248981, 0.264597, 0.295453, 0.33843, 0.409508, 0.528523, 0.726881, 1.05748", \
            "0.24172, 0.252209, 0.261032, 0.276645, 0.307501, 0.350479, 0.421557, 0.540572, 0.738929, 1.06953", \
            "0.262888, 0.273372, 0.282192, 0.297803, 0.328659, 0.371636, 0.442715, 0.561729, 0.760087, 1.09068", \
            "0.281236, 0.29172, 0.300539, 0.316149, 0.347005, 0.389983, 0.461061, 0.580076, 0.778433, 1.10903", \
            "0.297638, 0.308123, 0.316943, 0.332555, 0.363411, 0.406388, 0.477466, 0.596481, 0.794839, 1.12544", \
            "0.312551, 0.323039, 0.331862, 0.347475, 0.378331, 0.421308, 0.492386, 0.611401, 0.809759, 1.14036", \
            "0.339081, 0.349579, 0.358409, 0.374027, 0.404883, 0.447861, 0.518939, 0.637953, 0.836311, 1.16691", \
            "0.362372, 0.372882, 0.381723, 0.397348, 0.428204, 0.471181, 0.542259, 0.661274, 0.859632, 1.19023", \
            "0.38331, 0.393835, 0.402689, 0.418322, 0.449178, 0.492155, 0.563233, 0.682248, 0.880606, 1.2112", \
            "0.40243, 0.412972, 0.421839, 0.437482, 0.468337, 0.511315, 0.582393, 0.701408, 0.899766, 1.23036", \
            "0.420089, 0.430648, 0.439531, 0.455184, 0.486039, 0.529017, 0.600095, 0.71911, 0.917468, 1.24806", \
            "0.451973, 0.462571, 0.471487, 0.487163, 0.518019, 0.560996, 0.632074, 0.751089, 0.949447, 1.28004", \
            "0.480324, 0.490965, 0.499916, 0.515618, 0.546474, 0.589451, 0.66053, 0.779544, 0.977902, 1.3085", \
            "0.50597, 0.516655, 0.525643, 0.541375, 0.57223, 0.615208, 0.686286, 0.805301, 1.00366, 1.33426", \
            "0.529458, 0.540189, 0.549215, 0.564979, 0.595835, 0.638812, 0.70989, 0.828905, 1.02726, 1.35786" \
          );
        }
        rise_transition (delay_template_20x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187648, 0.028545, 0.038449, 0.0591509, 0.10238, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187537, 0.0285316, 0.0384375, 0.0591425, 0.102377, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.018745, 0.0285213, 0.0384285, 0.059136, 0.102374, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187321, 0.0285057, 0.038415, 0.0591261, 0.10237, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187154, 0.0284855, 0.0383976, 0.0591134, 0.102366, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187056, 0.0284733, 0.0383869, 0.0591057, 0.102363, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187, 0.0284657, 0.0383803, 0.0591008, 0.102361, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0186966, 0.0284596, 0.0383748, 0.0590966, 0.10236, 0.164442, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187008, 0.0284616, 0.038376, 0.0590973, 0.10236, 0.164442, 0.267487, 0.440027, 0.727595, 1.20687", \
            "0.0187104, 0.0284692, 0.038382, 0.0591014, 0.102362, 0.164443, 0.267487, 0.440027, 0.727595, 1.20687", \
            "0.0187244, 0.0284812, 0.0383916, 0.0591081, 0.102365, 0.164444, 0.267488, 0.440028, 0.727595, 1.20687", \
            "0.0187629, 0.0285154, 0.0384194, 0.0591274, 0.102374, 0.164447, 0.26749, 0.440029, 0.727596, 1.20687", \
            "0.018813, 0.0285603, 0.038456, 0.059153, 0.102386, 0.16445, 0.267491, 0.44003, 0.727596, 1.20687", \
            "0.0188731, 0.0286142, 0.0384998, 0.0591836, 0.102399, 0.164454, 0.267494, 0.440031, 0.727597, 1.20688", \
            "0.0189421, 0.0286757, 0.0385498, 0.0592186, 0.102415, 0.164458, 0.267497, 0.440033, 0.727598, 1.20688", \
            "0.0190191, 0.0287441, 0.0386054, 0.0592574, 0.102433, 0.164463, 0.2675, 0.440035, 0.727599, 1.20688", \
            "0.0191955, 0.0288995, 0.0387314, 0.0593455, 0.102474, 0.164476, 0.267508, 0.44004, 0.727602, 1.20688", \
            "0.019399, 0.0290771, 0.0388753, 0.0594462, 0.102523, 0.164491, 0.267517, 0.440045, 0.727606, 1.20688", \
            "0.0196275, 0.0292752, 0.0390355, 0.0595585, 0.102578, 0.164509, 0.267528, 0.440052, 0.72761, 1.20688", \
            "0.0198792, 0.0294922, 0.039211, 0.0596816, 0.102639, 0.16453, 0.267541, 0.44006, 0.727614, 1.20689" \
          );
        }
        cell_fall (delay_template_20x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160318, 0.168966, 0.176646, 0.190405, 0.215203, 0.249435, 0.30605, 0.400848, 0.558844, 0.822172", \
            "0.165545, 0.174194, 0.181874, 0.195634, 0.220432, 0.254665, 0.31128, 0.406078, 0.564074, 0.827401", \
            "0.17044, 0.17909, 0.18677, 0.200532, 0.22533, 0.259563, 0.316178, 0.410976, 0.568972, 0.832299", \
            "0.179434, 0.188084, 0.195765, 0.209528, 0.234327, 0.268559, 0.325175, 0.419972, 0.577969, 0.841296", \
            "0.195082, 0.203733, 0.211414, 0.225178, 0.249978, 0.28421, 0.340826, 0.435624, 0.59362, 0.856947", \
            "0.208464, 0.217115, 0.224798, 0.238562, 0.263362, 0.297595, 0.35421, 0.449008, 0.607004, 0.870331", \
            "0.220346, 0.228997, 0.23668, 0.250445, 0.275245, 0.309477, 0.366093, 0.460891, 0.618887, 0.882214", \
            "0.241033, 0.249685, 0.257367, 0.271132, 0.295932, 0.330165, 0.38678, 0.481578, 0.639574, 0.902901", \
            "0.258755, 0.267406, 0.275088, 0.288852, 0.313652, 0.347885, 0.4045, 0.499298, 0.657294, 0.920622", \
            "0.274412, 0.283062, 0.290744, 0.304507, 0.329307, 0.363539, 0.420154, 0.514952, 0.672948, 0.936276", \
            "0.288482, 0.297132, 0.304813, 0.318575, 0.343374, 0.377606, 0.434222, 0.529019, 0.687016, 0.950343", \
            "0.3131, 0.321748, 0.329427, 0.343186, 0.367982, 0.402215, 0.45883, 0.553628, 0.711624, 0.974952", \
            "0.334244, 0.34289, 0.350567, 0.364322, 0.389117, 0.423349, 0.479965, 0.574763, 0.732759, 0.996086", \
            "0.352857, 0.3615, 0.369175, 0.382926, 0.407719, 0.441951, 0.498567, 0.593364, 0.751361, 1.01469", \
            "0.369509, 0.378149, 0.385821, 0.399568, 0.424358, 0.458591, 0.515206, 0.610004, 0.768, 1.03133", \
            "0.384582, 0.39322, 0.40089, 0.414632, 0.439419, 0.473652, 0.530267, 0.625065, 0.783061, 1.04639", \
            "0.411018, 0.419649, 0.427313, 0.441046, 0.465827, 0.50006, 0.556675, 0.651473, 0.809469, 1.0728", \
            "0.433628, 0.442253, 0.449911, 0.463634, 0.488409, 0.522642, 0.579257, 0.674055, 0.832051, 1.09538", \
            "0.453307, 0.461925, 0.469577, 0.483289, 0.508058, 0.542291, 0.598906, 0.693704, 0.8517, 1.11503", \
            "0.470645, 0.479256, 0.486902, 0.500603, 0.525366, 0.559598, 0.616214, 0.711012, 0.869008, 1.13234" \
          );
        }
        fall_transition (delay_template_20x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150114, 0.0234888, 0.0310859, 0.0464128, 0.0780743, 0.123359, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150125, 0.0234905, 0.0310878, 0.0464145, 0.0780754, 0.12336, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150133, 0.0234918, 0.0310893, 0.0464158, 0.0780763, 0.12336, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150145, 0.0234937, 0.0310915, 0.0464176, 0.0780776, 0.123361, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.015016, 0.023496, 0.0310941, 0.0464199, 0.0780792, 0.123362, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150169, 0.0234972, 0.0310955, 0.0464211, 0.07808, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150173, 0.0234978, 0.0310962, 0.0464217, 0.0780804, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150176, 0.023498, 0.0310964, 0.0464218, 0.0780805, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150174, 0.0234973, 0.0310954, 0.0464209, 0.0780799, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150169, 0.023496, 0.0310938, 0.0464195, 0.0780789, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150162, 0.0234943, 0.0310917, 0.0464176, 0.0780775, 0.123361, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150145, 0.0234901, 0.0310864, 0.046413, 0.0780743, 0.12336, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150127, 0.0234853, 0.0310803, 0.0464076, 0.0780704, 0.123358, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150108, 0.02348, 0.0310736, 0.0464016, 0.0780662, 0.123356, 0.199758, 0.328153, 0.542143, 0.898795", \
            "0.0150091, 0.0234745, 0.0310665, 0.0463953, 0.0780617, 0.123354, 0.199758, 0.328153, 0.542144, 0.898795", \
            "0.0150075, 0.0234689, 0.0310592, 0.0463888, 0.078057, 0.123352, 0.199759, 0.328153, 0.542144, 0.898795", \
            "0.0150052, 0.0234575, 0.031044, 0.0463751, 0.0780473, 0.123348, 0.199759, 0.328153, 0.542144, 0.898795", \
            "0.015004, 0.0234463, 0.0310287, 0.0463612, 0.0780372, 0.123343, 0.19976, 0.328154, 0.542144, 0.898796", \
            "0.0150041, 0.0234354, 0.0310134, 0.0463471, 0.0780271, 0.123339, 0.199761, 0.328154, 0.542144, 0.898796", \
            "0.0150057, 0.0234251, 0.0309982, 0.046333, 0.0780169, 0.123335, 0.199762, 0.328155, 0.542145, 0.898796" \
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
        cell_rise (delay_template_20x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122659, 0.136461, 0.148384, 0.169243, 0.204691, 0.248179, 0.319433, 0.438742, 0.63759, 0.969003", \
            "0.12722, 0.141022, 0.152944, 0.173803, 0.20925, 0.252738, 0.323992, 0.443301, 0.642149, 0.973562", \
            "0.131608, 0.14541, 0.157332, 0.17819, 0.213636, 0.257124, 0.328378, 0.447687, 0.646535, 0.977949", \
            "0.139926, 0.153728, 0.165649, 0.186507, 0.221952, 0.265439, 0.336693, 0.456002, 0.65485, 0.986264", \
            "0.15505, 0.16885, 0.180771, 0.201627, 0.237069, 0.280556, 0.35181, 0.471118, 0.669966, 1.00138", \
            "0.168484, 0.182284, 0.194204, 0.215058, 0.250498, 0.293983, 0.365237, 0.484546, 0.683394, 1.01481", \
            "0.180696, 0.194494, 0.206413, 0.227266, 0.262703, 0.306188, 0.377441, 0.49675, 0.695598, 1.02701", \
            "0.202395, 0.216191, 0.228108, 0.248958, 0.28439, 0.327872, 0.399126, 0.518435, 0.717283, 1.0487", \
            "0.221256, 0.235051, 0.246966, 0.267813, 0.30324, 0.34672, 0.417974, 0.537283, 0.736131, 1.06754", \
            "0.238019, 0.251812, 0.263726, 0.28457, 0.319992, 0.363469, 0.434723, 0.554032, 0.75288, 1.08429", \
            "0.253104, 0.266894, 0.278806, 0.299647, 0.335064, 0.37854, 0.449794, 0.569102, 0.767951, 1.09936", \
            "0.279404, 0.293191, 0.3051, 0.325935, 0.361341, 0.404813, 0.476067, 0.595376, 0.794224, 1.12564", \
            "0.301777, 0.31556, 0.327465, 0.348294, 0.383691, 0.427158, 0.498412, 0.617721, 0.816569, 1.14798", \
            "0.321208, 0.334987, 0.346889, 0.367712, 0.403099, 0.446562, 0.517816, 0.637125, 0.835973, 1.16739", \
            "0.338319, 0.352094, 0.363993, 0.38481, 0.420186, 0.463646, 0.534899, 0.654208, 0.853056, 1.18447", \
            "0.353539, 0.36731, 0.379205, 0.400016, 0.435383, 0.478838, 0.550092, 0.6694, 0.868249, 1.19966", \
            "0.379471, 0.393234, 0.405122, 0.425922, 0.461268, 0.504715, 0.575969, 0.695278, 0.894126, 1.22554", \
            "0.400707, 0.414462, 0.426344, 0.447132, 0.482458, 0.525897, 0.597151, 0.71646, 0.915308, 1.24672", \
            "0.418306, 0.432054, 0.443929, 0.464705, 0.50001, 0.543442, 0.614696, 0.734004, 0.932853, 1.26427", \
            "0.432981, 0.446721, 0.458589, 0.479353, 0.514639, 0.558062, 0.629316, 0.748625, 0.947473, 1.27889" \
          );
        }
        rise_transition (delay_template_20x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248061, 0.0382616, 0.0498842, 0.0702849, 0.110662, 0.169252, 0.26926, 0.441118, 0.729196, 1.20932", \
            "0.0248056, 0.0382609, 0.0498833, 0.0702837, 0.110661, 0.169251, 0.269259, 0.441118, 0.729196, 1.20932", \
            "0.0248051, 0.0382601, 0.0498823, 0.0702825, 0.11066, 0.16925, 0.269259, 0.441118, 0.729196, 1.20932", \
            "0.0248042, 0.0382587, 0.0498805, 0.07028, 0.110658, 0.169249, 0.269258, 0.441118, 0.729196, 1.20932", \
            "0.0248024, 0.0382559, 0.0498768, 0.0702752, 0.110654, 0.169246, 0.269257, 0.441118, 0.729196, 1.20932", \
            "0.0248006, 0.0382532, 0.0498732, 0.0702705, 0.11065, 0.169243, 0.269255, 0.441118, 0.729196, 1.20932", \
            "0.0247989, 0.0382504, 0.0498696, 0.0702659, 0.110646, 0.16924, 0.269254, 0.441118, 0.729196, 1.20932", \
            "0.0247955, 0.038245, 0.0498625, 0.0702566, 0.110639, 0.169235, 0.269251, 0.441119, 0.729196, 1.20932", \
            "0.0247922, 0.0382397, 0.0498555, 0.0702474, 0.110631, 0.169229, 0.269248, 0.441119, 0.729196, 1.20932", \
            "0.024789, 0.0382344, 0.0498485, 0.0702382, 0.110624, 0.169223, 0.269245, 0.441119, 0.729196, 1.20932", \
            "0.0247858, 0.0382292, 0.0498416, 0.0702291, 0.110616, 0.169218, 0.269243, 0.441119, 0.729196, 1.20932", \
            "0.0247797, 0.0382189, 0.0498278, 0.0702109, 0.110601, 0.169207, 0.269237, 0.441119, 0.729196, 1.20932", \
            "0.0247739, 0.0382089, 0.0498143, 0.070193, 0.110586, 0.169196, 0.269232, 0.441119, 0.729196, 1.20932", \
            "0.0247684, 0.038199, 0.0498009, 0.0701751, 0.110572, 0.169185, 0.269227, 0.441119, 0.729196, 1.20932", \
            "0.0247631, 0.0381893, 0.0497876, 0.0701574, 0.110557, 0.169174, 0.269221, 0.441119, 0.729196, 1.20932", \
            "0.0247581, 0.0381797, 0.0497744, 0.0701398, 0.110542, 0.169163, 0.269216, 0.441119, 0.729196, 1.20932", \
            "0.0247489, 0.0381612, 0.0497486, 0.0701049, 0.110513, 0.169142, 0.269206, 0.441119, 0.729196, 1.20932", \
            "0.0247409, 0.0381434, 0.0497232, 0.0700705, 0.110485, 0.169121, 0.269195, 0.44112, 0.729196, 1.20932", \
            "0.0247338, 0.0381262, 0.0496984, 0.0700365, 0.110457, 0.1691, 0.269185, 0.44112, 0.729197, 1.20933", \
            "0.0247279, 0.0381098, 0.0496741, 0.070003, 0.110429, 0.169079, 0.269175, 0.44112, 0.729197, 1.20933" \
          );
        }
        cell_fall (delay_template_20x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136591, 0.152663, 0.166106, 0.188834, 0.225733, 0.267679, 0.326029, 0.420784, 0.578708, 0.841915", \
            "0.140792, 0.156885, 0.170345, 0.193101, 0.230048, 0.272048, 0.330439, 0.425194, 0.583118, 0.846325", \
            "0.144876, 0.160985, 0.174459, 0.197239, 0.234223, 0.276266, 0.334691, 0.429446, 0.58737, 0.850577", \
            "0.152732, 0.168867, 0.182363, 0.205179, 0.242223, 0.284334, 0.342813, 0.437568, 0.595492, 0.858699", \
            "0.167376, 0.183548, 0.197075, 0.219944, 0.257074, 0.299282, 0.35784, 0.452594, 0.610519, 0.873726", \
            "0.180736, 0.196935, 0.210484, 0.233391, 0.270581, 0.312859, 0.371474, 0.466229, 0.624153, 0.88736", \
            "0.193133, 0.209353, 0.222919, 0.245855, 0.283093, 0.325424, 0.384084, 0.478839, 0.636763, 0.89997", \
            "0.21568, 0.23193, 0.245521, 0.268499, 0.305806, 0.348216, 0.406943, 0.501697, 0.659622, 0.922829", \
            "0.235744, 0.252015, 0.265623, 0.288631, 0.325984, 0.368448, 0.427221, 0.521976, 0.6799, 0.943107", \
            "0.253894, 0.270178, 0.283799, 0.306826, 0.344213, 0.386713, 0.445519, 0.540274, 0.698198, 0.961405", \
            "0.270454, 0.286748, 0.300377, 0.323418, 0.360827, 0.403353, 0.462181, 0.556936, 0.71486, 0.978067", \
            "0.299802, 0.316106, 0.329743, 0.352798, 0.39023, 0.432781, 0.491632, 0.586386, 0.744311, 1.00752", \
            "0.325208, 0.341512, 0.35515, 0.378206, 0.415639, 0.458192, 0.517044, 0.611798, 0.769722, 1.03293", \
            "0.347591, 0.363889, 0.377522, 0.400569, 0.437989, 0.480526, 0.539364, 0.634118, 0.792043, 1.05525", \
            "0.367548, 0.383835, 0.397458, 0.42049, 0.457884, 0.500393, 0.559205, 0.65396, 0.811884, 1.07509", \
            "0.385501, 0.401773, 0.415384, 0.438395, 0.475754, 0.518223, 0.577002, 0.671756, 0.82968, 1.09289", \
            "0.416572, 0.432805, 0.446383, 0.469337, 0.506606, 0.548972, 0.607662, 0.702417, 0.860341, 1.12355", \
            "0.442546, 0.45873, 0.472266, 0.495151, 0.532307, 0.574544, 0.633126, 0.727881, 0.885805, 1.14901", \
            "0.464531, 0.480658, 0.494147, 0.516951, 0.553976, 0.596065, 0.654527, 0.749281, 0.907206, 1.17041", \
            "0.483283, 0.499346, 0.512782, 0.535498, 0.572378, 0.614302, 0.672635, 0.76739, 0.925314, 1.18852" \
          );
        }
        fall_transition (delay_template_20x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314137, 0.0439764, 0.054484, 0.0722489, 0.101216, 0.140738, 0.210238, 0.332478, 0.544344, 0.901832", \
            "0.0314546, 0.0440331, 0.054554, 0.0723415, 0.101336, 0.14084, 0.210314, 0.33252, 0.544344, 0.901832", \
            "0.0314877, 0.0440789, 0.0546104, 0.072416, 0.101433, 0.140922, 0.210376, 0.332553, 0.544344, 0.901832", \
            "0.0315414, 0.044152, 0.0547002, 0.0725341, 0.101587, 0.141052, 0.210474, 0.332607, 0.544345, 0.901832", \
            "0.0316234, 0.0442605, 0.0548317, 0.0727054, 0.101809, 0.14124, 0.210616, 0.332686, 0.544345, 0.901832", \
            "0.0316891, 0.0443431, 0.0549298, 0.0728309, 0.101971, 0.141377, 0.210719, 0.332744, 0.544346, 0.901833", \
            "0.0317476, 0.0444124, 0.05501, 0.0729314, 0.102099, 0.141485, 0.210801, 0.332789, 0.544347, 0.901833", \
            "0.0318569, 0.0445308, 0.0551411, 0.0730886, 0.102295, 0.14165, 0.210924, 0.332859, 0.54435, 0.901835", \
            "0.0319656, 0.0446361, 0.0552504, 0.0732108, 0.102439, 0.14177, 0.211014, 0.33291, 0.544354, 0.901837", \
            "0.0320804, 0.0447375, 0.0553492, 0.0733131, 0.102552, 0.141862, 0.211083, 0.33295, 0.544359, 0.901841", \
            "0.0322044, 0.0448394, 0.0554431, 0.0734029, 0.102644, 0.141936, 0.211137, 0.332982, 0.544365, 0.901844", \
            "0.0324867, 0.0450557, 0.0556296, 0.0735628, 0.102786, 0.142046, 0.211215, 0.333029, 0.544381, 0.901854", \
            "0.0328206, 0.0452978, 0.0558266, 0.073713, 0.102895, 0.142126, 0.211269, 0.333063, 0.544401, 0.901866", \
            "0.0332097, 0.0455726, 0.0560428, 0.0738653, 0.102987, 0.142188, 0.211308, 0.333089, 0.544425, 0.90188", \
            "0.0336549, 0.0458837, 0.0562833, 0.0740267, 0.103072, 0.142241, 0.211339, 0.333112, 0.544454, 0.901898", \
            "0.0341559, 0.0462329, 0.056551, 0.0742017, 0.103156, 0.14229, 0.211365, 0.333132, 0.544487, 0.901918", \
            "0.0353202, 0.0470496, 0.0571756, 0.0746037, 0.103337, 0.142391, 0.211416, 0.333175, 0.544566, 0.901965", \
            "0.0366884, 0.0480242, 0.057925, 0.075087, 0.103554, 0.142511, 0.211475, 0.333227, 0.544662, 0.902023", \
            "0.0382422, 0.049153, 0.0588017, 0.0756596, 0.103819, 0.142662, 0.211553, 0.333294, 0.544775, 0.902092", \
            "0.0399623, 0.0504291, 0.0598046, 0.0763259, 0.104143, 0.142852, 0.211655, 0.333379, 0.544905, 0.90217" \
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
