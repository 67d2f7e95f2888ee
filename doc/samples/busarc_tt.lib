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
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_17x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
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
      capacitance : 0.00374927;
      rise_capacitance : 0.00374966;
      fall_capacitance : 0.00374887;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00172015;
      rise_capacitance : 0.00171971;
      fall_capacitance : 0.00172058;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00413618;
      rise_capacitance : 0.00420981;
      fall_capacitance : 0.00406255;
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
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181112, 0.191639, 0.200495, 0.216129, 0.246985, 0.289962, 0.361041, 0.480055, 0.678413, 1.00901", \
            "0.18828, 0.198801, 0.207651, 0.223282, 0.254138, 0.297115, 0.368193, 0.487208, 0.685566, 1.01616", \
            "0.194307, 0.204823, 0.213669, 0.229297, 0.260153, 0.303131, 0.374209, 0.493223, 0.691581, 1.02218", \
            "0.204415, 0.214924, 0.223763, 0.239388, 0.270243, 0.313221, 0.384299, 0.503314, 0.701672, 1.03227", \
            "0.212949, 0.223452, 0.232287, 0.247909, 0.278764, 0.321742, 0.39282, 0.511835, 0.710193, 1.04079", \
            "0.220484, 0.230983, 0.239815, 0.255433, 0.286289, 0.329267, 0.400345, 0.51936, 0.717717, 1.04831", \
            "0.233512, 0.244005, 0.252831, 0.268447, 0.299302, 0.34228, 0.413358, 0.532373, 0.730731, 1.06133", \
            "0.244837, 0.255325, 0.264149, 0.279762, 0.310618, 0.353595, 0.424674, 0.543688, 0.742046, 1.07264", \
            "0.264395, 0.27488, 0.283699, 0.299311, 0.330166, 0.373144, 0.444222, 0.563237, 0.761595, 1.09219", \
            "0.281236, 0.29172, 0.300539, 0.316149, 0.347005, 0.389983, 0.461061, 0.580076, 0.778433, 1.10903", \
            "0.31009, 0.320578, 0.3294, 0.345013, 0.375869, 0.418847, 0.489925, 0.60894, 0.807297, 1.13789", \
            "0.334854, 0.345351, 0.354182, 0.3698, 0.400656, 0.443633, 0.514712, 0.633726, 0.832084, 1.16268", \
            "0.356944, 0.367454, 0.376295, 0.39192, 0.422776, 0.465753, 0.536831, 0.655846, 0.854204, 1.1848", \
            "0.377135, 0.387659, 0.396513, 0.412146, 0.443002, 0.485979, 0.557058, 0.676072, 0.87443, 1.20503", \
            "0.413468, 0.424027, 0.43291, 0.448563, 0.479418, 0.522396, 0.593474, 0.712489, 0.910847, 1.24144", \
            "0.475735, 0.486375, 0.495326, 0.511029, 0.541884, 0.584862, 0.65594, 0.774955, 0.973313, 1.30391", \
            "0.529458, 0.540189, 0.549215, 0.564979, 0.595835, 0.638812, 0.70989, 0.828905, 1.02726, 1.35786" \
          );
        }
        rise_transition (delay_template_17x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187648, 0.028545, 0.038449, 0.0591509, 0.10238, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187537, 0.0285316, 0.0384375, 0.0591425, 0.102377, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.018745, 0.0285213, 0.0384285, 0.059136, 0.102374, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187321, 0.0285057, 0.038415, 0.0591261, 0.10237, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187226, 0.0284942, 0.0384051, 0.0591189, 0.102368, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187154, 0.0284855, 0.0383976, 0.0591134, 0.102366, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187056, 0.0284733, 0.0383869, 0.0591057, 0.102363, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187, 0.0284657, 0.0383803, 0.0591008, 0.102361, 0.164441, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0186966, 0.0284596, 0.0383748, 0.0590966, 0.10236, 0.164442, 0.267486, 0.440027, 0.727594, 1.20687", \
            "0.0187008, 0.0284616, 0.038376, 0.0590973, 0.10236, 0.164442, 0.267487, 0.440027, 0.727595, 1.20687", \
            "0.0187244, 0.0284812, 0.0383916, 0.0591081, 0.102365, 0.164444, 0.267488, 0.440028, 0.727595, 1.20687", \
            "0.0187629, 0.0285154, 0.0384194, 0.0591274, 0.102374, 0.164447, 0.26749, 0.440029, 0.727596, 1.20687", \
            "0.018813, 0.0285603, 0.038456, 0.059153, 0.102386, 0.16445, 0.267491, 0.44003, 0.727596, 1.20687", \
            "0.0188731, 0.0286142, 0.0384998, 0.0591836, 0.102399, 0.164454, 0.267494, 0.440031, 0.727597, 1.20688", \
            "0.0190191, 0.0287441, 0.0386054, 0.0592574, 0.102433, 0.164463, 0.2675, 0.440035, 0.727599, 1.20688", \
            "0.019399, 0.0290771, 0.0388753, 0.0594462, 0.102523, 0.164491, 0.267517, 0.440045, 0.727606, 1.20688", \
            "0.0198792, 0.0294922, 0.039211, 0.0596816, 0.102639, 0.16453, 0.267541, 0.44006, 0.727614, 1.20689" \
          );
        }
        cell_fall (delay_template_17x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160318, 0.168966, 0.176646, 0.190405, 0.215203, 0.249435, 0.30605, 0.400848, 0.558844, 0.822172", \
            "0.167651, 0.1763, 0.18398, 0.19774, 0.222538, 0.256771, 0.313386, 0.408184, 0.56618, 0.829507", \
            "0.173781, 0.18243, 0.190111, 0.203872, 0.22867, 0.262903, 0.319518, 0.414316, 0.572312, 0.835639", \
            "0.18399, 0.19264, 0.200321, 0.214083, 0.238882, 0.273115, 0.32973, 0.424528, 0.582524, 0.845851", \
            "0.19254, 0.201191, 0.208872, 0.222635, 0.247435, 0.281667, 0.338282, 0.43308, 0.591077, 0.854404", \
            "0.200037, 0.208688, 0.216369, 0.230133, 0.254933, 0.289166, 0.345781, 0.440579, 0.598575, 0.861902", \
            "0.212885, 0.221536, 0.229218, 0.242983, 0.267783, 0.302016, 0.358631, 0.453429, 0.611425, 0.874752", \
            "0.223938, 0.23259, 0.240272, 0.254037, 0.278837, 0.31307, 0.369685, 0.464483, 0.622479, 0.885806", \
            "0.242779, 0.25143, 0.259113, 0.272878, 0.297678, 0.33191, 0.388526, 0.483324, 0.64132, 0.904647", \
            "0.258755, 0.267406, 0.275088, 0.288852, 0.313652, 0.347885, 0.4045, 0.499298, 0.657294, 0.920622", \
            "0.285611, 0.294261, 0.301942, 0.315704, 0.340503, 0.374735, 0.431351, 0.526148, 0.684145, 0.947472", \
            "0.308158, 0.316806, 0.324485, 0.338244, 0.36304, 0.397273, 0.453888, 0.548686, 0.706682, 0.97001", \
            "0.327888, 0.336534, 0.344211, 0.357966, 0.382761, 0.416993, 0.473609, 0.568406, 0.726403, 0.98973", \
            "0.345616, 0.354259, 0.361934, 0.375686, 0.400478, 0.43471, 0.491326, 0.586123, 0.74412, 1.00745", \
            "0.376807, 0.385444, 0.393114, 0.406856, 0.431643, 0.465876, 0.522491, 0.617289, 0.775285, 1.03861", \
            "0.428227, 0.436852, 0.444511, 0.458233, 0.483009, 0.517241, 0.573856, 0.668654, 0.82665, 1.08998", \
            "0.470645, 0.479256, 0.486902, 0.500603, 0.525366, 0.559598, 0.616214, 0.711012, 0.869008, 1.13234" \
          );
        }
        fall_transition (delay_template_17x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150114, 0.0234888, 0.0310859, 0.0464128, 0.0780743, 0.123359, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150125, 0.0234905, 0.0310878, 0.0464145, 0.0780754, 0.12336, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150133, 0.0234918, 0.0310893, 0.0464158, 0.0780763, 0.12336, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150145, 0.0234937, 0.0310915, 0.0464176, 0.0780776, 0.123361, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150154, 0.023495, 0.031093, 0.0464189, 0.0780785, 0.123361, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.015016, 0.023496, 0.0310941, 0.0464199, 0.0780792, 0.123362, 0.199757, 0.328152, 0.542143, 0.898795", \
            "0.0150169, 0.0234972, 0.0310955, 0.0464211, 0.07808, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150173, 0.0234978, 0.0310962, 0.0464217, 0.0780804, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150176, 0.023498, 0.0310964, 0.0464218, 0.0780805, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150174, 0.0234973, 0.0310954, 0.0464209, 0.0780799, 0.123362, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150162, 0.0234943, 0.0310917, 0.0464176, 0.0780775, 0.123361, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150145, 0.0234901, 0.0310864, 0.046413, 0.0780743, 0.12336, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150127, 0.0234853, 0.0310803, 0.0464076, 0.0780704, 0.123358, 0.199758, 0.328152, 0.542143, 0.898795", \
            "0.0150108, 0.02348, 0.0310736, 0.0464016, 0.0780662, 0.123356, 0.199758, 0.328153, 0.542143, 0.898795", \
            "0.0150075, 0.0234689, 0.0310592, 0.0463888, 0.078057, 0.123352, 0.199759, 0.328153, 0.542144, 0.898795", \
            "0.015004, 0.0234463, 0.0310287, 0.0463612, 0.0780372, 0.123343, 0.19976, 0.328154, 0.542144, 0.898796", \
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
        cell_rise (delay_template_17x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122659, 0.136461, 0.148384, 0.169243, 0.204691, 0.248179, 0.319433, 0.438742, 0.63759, 0.969003", \
            "0.130008, 0.14381, 0.155733, 0.176591, 0.212038, 0.255526, 0.32678, 0.446089, 0.644937, 0.976351", \
            "0.136151, 0.149953, 0.161875, 0.182734, 0.21818, 0.261668, 0.332922, 0.452231, 0.651079, 0.982492", \
            "0.146381, 0.160183, 0.172104, 0.192962, 0.228407, 0.271894, 0.343148, 0.462457, 0.661305, 0.992719", \
            "0.154948, 0.168749, 0.18067, 0.201527, 0.23697, 0.280457, 0.351711, 0.47102, 0.669868, 1.00128", \
            "0.162458, 0.176259, 0.188179, 0.209036, 0.244478, 0.287964, 0.359218, 0.478527, 0.677375, 1.00879", \
            "0.175328, 0.189128, 0.201047, 0.221902, 0.257341, 0.300827, 0.372081, 0.491389, 0.690238, 1.02165", \
            "0.186398, 0.200196, 0.212115, 0.232968, 0.268405, 0.31189, 0.383143, 0.502452, 0.7013, 1.03271", \
            "0.205263, 0.21906, 0.230977, 0.251827, 0.287259, 0.330741, 0.401995, 0.521304, 0.720152, 1.05157", \
            "0.221256, 0.235051, 0.246966, 0.267813, 0.30324, 0.34672, 0.417974, 0.537283, 0.736131, 1.06754", \
            "0.248132, 0.261923, 0.273835, 0.294676, 0.330093, 0.373568, 0.444822, 0.564131, 0.762979, 1.09439", \
            "0.270687, 0.284473, 0.296382, 0.317217, 0.352624, 0.396095, 0.467349, 0.586658, 0.785506, 1.11692", \
            "0.290417, 0.3042, 0.316105, 0.336935, 0.372331, 0.415799, 0.487052, 0.606361, 0.805209, 1.13662", \
            "0.308141, 0.32192, 0.333822, 0.354645, 0.390031, 0.433495, 0.504749, 0.624057, 0.822906, 1.15432", \
            "0.33931, 0.353081, 0.364976, 0.385788, 0.421154, 0.464609, 0.535863, 0.655172, 0.85402, 1.18543", \
            "0.390659, 0.404415, 0.416296, 0.437084, 0.47241, 0.515849, 0.587103, 0.706412, 0.90526, 1.23667", \
            "0.432981, 0.446721, 0.458589, 0.479353, 0.514639, 0.558062, 0.629316, 0.748625, 0.947473, 1.27889" \
          );
        }
        rise_transition (delay_template_17x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248061, 0.0382616, 0.0498842, 0.0702849, 0.110662, 0.169252, 0.26926, 0.441118, 0.729196, 1.20932", \
            "0.0248056, 0.0382609, 0.0498833, 0.0702837, 0.110661, 0.169251, 0.269259, 0.441118, 0.729196, 1.20932", \
            "0.0248051, 0.0382601, 0.0498823, 0.0702825, 0.11066, 0.16925, 0.269259, 0.441118, 0.729196, 1.20932", \
            "0.0248042, 0.0382587, 0.0498805, 0.07028, 0.110658, 0.169249, 0.269258, 0.441118, 0.729196, 1.20932", \
            "0.0248033, 0.0382573, 0.0498786, 0.0702776, 0.110656, 0.169247, 0.269257, 0.441118, 0.729196, 1.20932", \
            "0.0248024, 0.0382559, 0.0498768, 0.0702752, 0.110654, 0.169246, 0.269257, 0.441118, 0.729196, 1.20932", \
            "0.0248006, 0.0382532, 0.0498732, 0.0702705, 0.11065, 0.169243, 0.269255, 0.441118, 0.729196, 1.20932", \
            "0.0247989, 0.0382504, 0.0498696, 0.0702659, 0.110646, 0.16924, 0.269254, 0.441118, 0.729196, 1.20932", \
            "0.0247955, 0.038245, 0.0498625, 0.0702566, 0.110639, 0.169235, 0.269251, 0.441119, 0.729196, 1.20932", \
            "0.0247922, 0.0382397, 0.0498555, 0.0702474, 0.110631, 0.169229, 0.269248, 0.441119, 0.729196, 1.20932", \
            "0.0247858, 0.0382292, 0.0498416, 0.0702291, 0.110616, 0.169218, 0.269243, 0.441119, 0.729196, 1.20932", \
            "0.0247797, 0.0382189, 0.0498278, 0.0702109, 0.110601, 0.169207, 0.269237, 0.441119, 0.729196, 1.20932", \
            "0.0247739, 0.0382089, 0.0498143, 0.070193, 0.110586, 0.169196, 0.269232, 0.441119, 0.729196, 1.20932", \
            "0.0247684, 0.038199, 0.0498009, 0.0701751, 0.110572, 0.169185, 0.269227, 0.441119, 0.729196, 1.20932", \
            "0.0247581, 0.0381797, 0.0497744, 0.0701398, 0.110542, 0.169163, 0.269216, 0.441119, 0.729196, 1.20932", \
            "0.0247409, 0.0381434, 0.0497232, 0.0700705, 0.110485, 0.169121, 0.269195, 0.44112, 0.729196, 1.20932", \
            "0.0247279, 0.0381098, 0.0496741, 0.070003, 0.110429, 0.169079, 0.269175, 0.44112, 0.729197, 1.20933" \
          );
        }
        cell_fall (delay_template_17x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136465, 0.152675, 0.166204, 0.189028, 0.225983, 0.267878, 0.326187, 0.421155, 0.579434, 0.843233", \
            "0.14365, 0.159841, 0.173354, 0.196152, 0.233065, 0.274913, 0.333187, 0.428154, 0.586434, 0.850233", \
            "0.149688, 0.165865, 0.179366, 0.202143, 0.239022, 0.280831, 0.339078, 0.434046, 0.592325, 0.856124", \
            "0.159811, 0.175964, 0.189446, 0.21219, 0.249016, 0.290765, 0.348969, 0.443937, 0.602216, 0.866015", \
            "0.168353, 0.184488, 0.197954, 0.220673, 0.257457, 0.299159, 0.357331, 0.452298, 0.610577, 0.874376", \
            "0.175892, 0.192012, 0.205466, 0.228163, 0.264913, 0.306577, 0.364721, 0.459689, 0.617968, 0.881767", \
            "0.188919, 0.205016, 0.21845, 0.241114, 0.277811, 0.319414, 0.377517, 0.472484, 0.630764, 0.894562", \
            "0.200236, 0.216315, 0.229734, 0.252373, 0.289029, 0.330586, 0.388657, 0.483625, 0.641904, 0.905703", \
            "0.219765, 0.235818, 0.249216, 0.271819, 0.308417, 0.349908, 0.407935, 0.502903, 0.661182, 0.924981", \
            "0.236564, 0.252601, 0.265985, 0.288565, 0.325125, 0.366573, 0.424572, 0.51954, 0.677819, 0.941618", \
            "0.265315, 0.281335, 0.294704, 0.31726, 0.353781, 0.395185, 0.453156, 0.548123, 0.706403, 0.970201", \
            "0.28996, 0.305976, 0.319342, 0.341893, 0.378406, 0.4198, 0.477765, 0.572733, 0.731012, 0.994811", \
            "0.311919, 0.32794, 0.341311, 0.363869, 0.400394, 0.441801, 0.499775, 0.594742, 0.753021, 1.01682", \
            "0.331971, 0.348004, 0.361384, 0.383958, 0.420509, 0.461946, 0.519938, 0.614906, 0.773185, 1.03698", \
            "0.368011, 0.384079, 0.39749, 0.420115, 0.456748, 0.498279, 0.556333, 0.6513, 0.80958, 1.07338", \
            "0.429647, 0.445822, 0.459321, 0.482095, 0.51897, 0.560774, 0.619017, 0.713984, 0.872264, 1.13606", \
            "0.482703, 0.49901, 0.51262, 0.535581, 0.572757, 0.614904, 0.673401, 0.768368, 0.926648, 1.19045" \
          );
        }
        fall_transition (delay_template_17x10) {
          index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0317799, 0.0443191, 0.0547844, 0.0724402, 0.101203, 0.140739, 0.210328, 0.332799, 0.545111, 0.903081", \
            "0.0317443, 0.044269, 0.0547222, 0.0723578, 0.101098, 0.14065, 0.210261, 0.332764, 0.545111, 0.903081", \
            "0.0317162, 0.0442292, 0.0546727, 0.0722921, 0.101014, 0.140579, 0.210209, 0.332736, 0.545111, 0.903081", \
            "0.0316732, 0.0441674, 0.0545955, 0.0721891, 0.100883, 0.140468, 0.210126, 0.332692, 0.545112, 0.903081", \
            "0.0316413, 0.0441203, 0.0545361, 0.0721093, 0.100781, 0.140382, 0.210062, 0.332658, 0.545112, 0.903082", \
            "0.0316168, 0.0440829, 0.0544884, 0.0720446, 0.100698, 0.140312, 0.21001, 0.332631, 0.545112, 0.903082", \
            "0.0315838, 0.0440281, 0.0544167, 0.0719455, 0.10057, 0.140204, 0.209929, 0.332589, 0.545113, 0.903082", \
            "0.0315661, 0.0439916, 0.0543663, 0.0718732, 0.100475, 0.140123, 0.209869, 0.332558, 0.545114, 0.903083", \
            "0.031564, 0.0439563, 0.0543079, 0.0717803, 0.100347, 0.140014, 0.209787, 0.332516, 0.545117, 0.903084", \
            "0.0315968, 0.0439579, 0.0542898, 0.0717349, 0.100275, 0.139951, 0.209739, 0.332493, 0.54512, 0.903087", \
            "0.0317462, 0.0440427, 0.0543386, 0.0717391, 0.100237, 0.139912, 0.209708, 0.332479, 0.545131, 0.903093", \
            "0.0319902, 0.0442141, 0.0544735, 0.0718344, 0.100297, 0.139952, 0.209734, 0.332497, 0.545146, 0.903102", \
            "0.0323172, 0.0444581, 0.0546776, 0.0719992, 0.100427, 0.140049, 0.2098, 0.332537, 0.545164, 0.903113", \
            "0.0327204, 0.0447669, 0.0549422, 0.0722219, 0.100614, 0.140191, 0.209899, 0.332595, 0.545187, 0.903127", \
            "0.0337336, 0.045559, 0.0556307, 0.0728153, 0.101127, 0.140584, 0.210174, 0.332754, 0.545245, 0.903162", \
            "0.0364666, 0.0477481, 0.0575544, 0.0744916, 0.102595, 0.141718, 0.210971, 0.333219, 0.545409, 0.903261", \
            "0.0399466, 0.0506105, 0.0600919, 0.0767092, 0.104542, 0.143227, 0.212038, 0.33385, 0.545637, 0.903399" \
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
