library (busarc_ff) {
  /*
    Written by busarc from ngspice runs at ff (mos_ff, 1.32 V, -40 C); tables predicted by the fitted stage and proven against direct runs.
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_18x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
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
      capacitance : 0.00368701;
      rise_capacitance : 0.00374723;
      rise_capacitance_range (0.00373569, 0.00375877);
      fall_capacitance : 0.00362678;
      fall_capacitance_range (0.00361752, 0.00363605);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00164339;
      rise_capacitance : 0.00162231;
      rise_capacitance_range (0.00149474, 0.00174988);
      fall_capacitance : 0.00166447;
      fall_capacitance_range (0.00155301, 0.00177592);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00426214;
      rise_capacitance : 0.00431467;
      rise_capacitance_range (0.00417333, 0.004456);
      fall_capacitance : 0.00420961;
      fall_capacitance_range (0.0040502, 0.00436903);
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
        cell_rise (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119996, 0.126947, 0.132726, 0.142736, 0.162321, 0.1896, 0.234715, 0.310257, 0.43616, 0.645998", \
            "0.12833, 0.135272, 0.141044, 0.151048, 0.170633, 0.197912, 0.243027, 0.318569, 0.444472, 0.65431", \
            "0.135526, 0.142462, 0.14823, 0.158231, 0.177816, 0.205095, 0.25021, 0.325752, 0.451655, 0.661493", \
            "0.147776, 0.154706, 0.160468, 0.170464, 0.190049, 0.217328, 0.262443, 0.337985, 0.463888, 0.673727", \
            "0.158101, 0.165028, 0.170787, 0.180781, 0.200366, 0.227645, 0.27276, 0.348302, 0.474205, 0.684044", \
            "0.167214, 0.174139, 0.179896, 0.189889, 0.209474, 0.236753, 0.281869, 0.35741, 0.483313, 0.693152", \
            "0.183048, 0.189973, 0.19573, 0.205723, 0.225308, 0.252587, 0.297702, 0.373244, 0.499147, 0.708986", \
            "0.196648, 0.203576, 0.209336, 0.219331, 0.238916, 0.266195, 0.31131, 0.386852, 0.512755, 0.722593", \
            "0.208731, 0.215664, 0.221427, 0.231425, 0.25101, 0.278289, 0.323404, 0.398946, 0.524849, 0.734687", \
            "0.219666, 0.226604, 0.232373, 0.242374, 0.261959, 0.289238, 0.334354, 0.409895, 0.535798, 0.745637", \
            "0.239017, 0.24597, 0.25175, 0.261762, 0.281347, 0.308626, 0.353741, 0.429283, 0.555186, 0.765024", \
            "0.255911, 0.262881, 0.268676, 0.278699, 0.298284, 0.325563, 0.370678, 0.44622, 0.572123, 0.781961", \
            "0.271031, 0.27802, 0.283831, 0.293867, 0.313452, 0.340731, 0.385847, 0.461388, 0.587291, 0.79713", \
            "0.284785, 0.291794, 0.297622, 0.307674, 0.327259, 0.354538, 0.399653, 0.475195, 0.601098, 0.810937", \
            "0.297446, 0.304476, 0.310322, 0.32039, 0.339975, 0.367254, 0.412369, 0.487911, 0.613814, 0.823653", \
            "0.320203, 0.327279, 0.333162, 0.343266, 0.362851, 0.39013, 0.435245, 0.510787, 0.63669, 0.846529", \
            "0.340329, 0.347452, 0.353375, 0.363519, 0.383104, 0.410383, 0.455498, 0.53104, 0.656943, 0.866781", \
            "0.374957, 0.382179, 0.388184, 0.39842, 0.418005, 0.445284, 0.490399, 0.565941, 0.691844, 0.901682" \
          );
        }
        rise_transition (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126927, 0.0189036, 0.0251376, 0.0382501, 0.0657767, 0.105474, 0.171527, 0.282128, 0.466462, 0.773685", \
            "0.0126774, 0.0188846, 0.0251212, 0.0382379, 0.0657716, 0.105474, 0.171527, 0.282128, 0.466462, 0.773685", \
            "0.012668, 0.0188729, 0.0251109, 0.0382303, 0.0657684, 0.105474, 0.171527, 0.282128, 0.466462, 0.773685", \
            "0.0126573, 0.0188592, 0.025099, 0.0382215, 0.0657648, 0.105474, 0.171527, 0.282128, 0.466462, 0.773685", \
            "0.0126527, 0.0188526, 0.0250932, 0.0382172, 0.065763, 0.105475, 0.171527, 0.282128, 0.466462, 0.773686", \
            "0.0126519, 0.0188504, 0.0250911, 0.0382155, 0.0657625, 0.105475, 0.171528, 0.282128, 0.466462, 0.773686", \
            "0.0126578, 0.0188543, 0.025094, 0.0382174, 0.0657636, 0.105476, 0.171528, 0.282128, 0.466462, 0.773686", \
            "0.0126711, 0.0188659, 0.0251034, 0.038224, 0.0657668, 0.105477, 0.171529, 0.282129, 0.466462, 0.773686", \
            "0.0126901, 0.0188832, 0.0251176, 0.038234, 0.0657716, 0.105478, 0.171529, 0.282129, 0.466463, 0.773686", \
            "0.0127136, 0.018905, 0.0251354, 0.0382466, 0.0657776, 0.105479, 0.17153, 0.28213, 0.466463, 0.773686", \
            "0.0127725, 0.0189594, 0.0251801, 0.0382784, 0.0657927, 0.105483, 0.171533, 0.282131, 0.466464, 0.773687", \
            "0.0128448, 0.0190259, 0.0252346, 0.038317, 0.0658114, 0.105488, 0.171536, 0.282133, 0.466465, 0.773687", \
            "0.012929, 0.0191026, 0.0252975, 0.0383616, 0.0658333, 0.105494, 0.17154, 0.282135, 0.466466, 0.773688", \
            "0.013024, 0.0191885, 0.0253677, 0.0384115, 0.0658581, 0.105502, 0.171544, 0.282138, 0.466468, 0.773689", \
            "0.0131289, 0.0192827, 0.0254448, 0.0384662, 0.0658857, 0.10551, 0.171549, 0.282141, 0.46647, 0.77369", \
            "0.0133666, 0.0194944, 0.0256177, 0.038589, 0.0659487, 0.10553, 0.171561, 0.282148, 0.466474, 0.773693", \
            "0.013638, 0.0197344, 0.0258137, 0.0387286, 0.066022, 0.105554, 0.171576, 0.282157, 0.46648, 0.773696", \
            "0.01427, 0.0202903, 0.0262686, 0.0390537, 0.0661979, 0.105615, 0.171614, 0.28218, 0.466494, 0.773705" \
          );
        }
        cell_fall (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109592, 0.115523, 0.120726, 0.129955, 0.146487, 0.169331, 0.207111, 0.27037, 0.375801, 0.551521", \
            "0.117734, 0.123665, 0.128869, 0.138097, 0.15463, 0.177474, 0.215253, 0.278512, 0.383944, 0.559664", \
            "0.124767, 0.130698, 0.135902, 0.145131, 0.161664, 0.184507, 0.222287, 0.285546, 0.390978, 0.566697", \
            "0.136704, 0.142635, 0.147839, 0.157068, 0.173601, 0.196444, 0.234224, 0.297483, 0.402915, 0.578634", \
            "0.146706, 0.152637, 0.157841, 0.16707, 0.183603, 0.206446, 0.244226, 0.307485, 0.412917, 0.588636", \
            "0.155474, 0.161404, 0.166608, 0.175836, 0.192369, 0.215213, 0.252993, 0.316252, 0.421683, 0.597403", \
            "0.170553, 0.176483, 0.181687, 0.190914, 0.207447, 0.230291, 0.26807, 0.331329, 0.436761, 0.612481", \
            "0.183329, 0.189259, 0.194462, 0.20369, 0.220222, 0.243065, 0.280845, 0.344104, 0.449536, 0.625255", \
            "0.194532, 0.200461, 0.205664, 0.21489, 0.231422, 0.254266, 0.292046, 0.355305, 0.460736, 0.636456", \
            "0.204542, 0.210471, 0.215674, 0.224899, 0.24143, 0.264274, 0.302054, 0.365313, 0.470744, 0.646464", \
            "0.221942, 0.227869, 0.233071, 0.242295, 0.258825, 0.281669, 0.319448, 0.382707, 0.488139, 0.663859", \
            "0.236782, 0.242709, 0.247909, 0.257131, 0.27366, 0.296504, 0.334284, 0.397543, 0.502974, 0.678694", \
            "0.24977, 0.255696, 0.260895, 0.270115, 0.286643, 0.309487, 0.347266, 0.410525, 0.515957, 0.691677", \
            "0.261331, 0.267255, 0.272453, 0.281671, 0.298198, 0.321042, 0.358821, 0.422081, 0.527512, 0.703232", \
            "0.271747, 0.27767, 0.282867, 0.292083, 0.308609, 0.331452, 0.369232, 0.432491, 0.537923, 0.713642", \
            "0.289897, 0.295817, 0.301011, 0.310223, 0.326747, 0.34959, 0.38737, 0.450629, 0.556061, 0.73178", \
            "0.305291, 0.311208, 0.3164, 0.325607, 0.342128, 0.364972, 0.402752, 0.466011, 0.571442, 0.747162", \
            "0.330187, 0.336098, 0.341285, 0.350482, 0.366999, 0.389843, 0.427623, 0.490882, 0.596313, 0.772033" \
          );
        }
        fall_transition (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0104144, 0.0162, 0.0213397, 0.0317601, 0.053372, 0.0843694, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104147, 0.0162005, 0.0213402, 0.0317605, 0.0533723, 0.0843695, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104148, 0.0162007, 0.0213404, 0.0317607, 0.0533724, 0.0843696, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104149, 0.0162008, 0.0213405, 0.0317607, 0.0533725, 0.0843696, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104148, 0.0162006, 0.0213403, 0.0317606, 0.0533723, 0.0843695, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104146, 0.0162002, 0.0213399, 0.0317603, 0.0533721, 0.0843694, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.010414, 0.0161993, 0.0213389, 0.0317594, 0.0533715, 0.0843692, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104133, 0.0161982, 0.0213376, 0.0317583, 0.0533708, 0.0843688, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104126, 0.016197, 0.0213361, 0.031757, 0.0533699, 0.0843684, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104118, 0.0161956, 0.0213346, 0.0317557, 0.053369, 0.084368, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104101, 0.0161927, 0.0213312, 0.0317528, 0.053367, 0.0843672, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104083, 0.0161896, 0.0213276, 0.0317498, 0.0533649, 0.0843662, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104065, 0.0161864, 0.0213239, 0.0317466, 0.0533627, 0.0843653, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104047, 0.0161832, 0.0213201, 0.0317434, 0.0533605, 0.0843643, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0104029, 0.0161798, 0.0213162, 0.03174, 0.0533582, 0.0843633, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0103994, 0.0161731, 0.0213083, 0.0317332, 0.0533535, 0.0843613, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.010396, 0.0161663, 0.0213003, 0.0317263, 0.0533487, 0.0843592, 0.136734, 0.224715, 0.371351, 0.615743", \
            "0.0103899, 0.0161529, 0.0212842, 0.0317123, 0.0533391, 0.0843552, 0.136734, 0.224715, 0.371351, 0.615743" \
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
        cell_rise (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0839642, 0.0932982, 0.10132, 0.115285, 0.138864, 0.167035, 0.212266, 0.288003, 0.41423, 0.62461", \
            "0.0910613, 0.100395, 0.108417, 0.122382, 0.145962, 0.174132, 0.219364, 0.295101, 0.421328, 0.631708", \
            "0.0975472, 0.106881, 0.114903, 0.128868, 0.152447, 0.180617, 0.225849, 0.301585, 0.427813, 0.638193", \
            "0.109123, 0.118456, 0.126478, 0.140442, 0.164019, 0.192188, 0.23742, 0.313157, 0.439384, 0.649764", \
            "0.119224, 0.128556, 0.136577, 0.15054, 0.174115, 0.202283, 0.247515, 0.323251, 0.449479, 0.659858", \
            "0.12829, 0.137621, 0.145641, 0.159602, 0.183176, 0.211341, 0.256573, 0.33231, 0.458537, 0.668917", \
            "0.144187, 0.153516, 0.161534, 0.175492, 0.19906, 0.227222, 0.272453, 0.34819, 0.474418, 0.684797", \
            "0.157832, 0.167159, 0.175175, 0.18913, 0.212691, 0.240849, 0.28608, 0.361817, 0.488045, 0.698424", \
            "0.169852, 0.179177, 0.18719, 0.201141, 0.224697, 0.252849, 0.298081, 0.373818, 0.500045, 0.710425", \
            "0.180595, 0.189917, 0.197929, 0.211876, 0.235424, 0.263572, 0.308804, 0.38454, 0.510768, 0.721148", \
            "0.199186, 0.208502, 0.216509, 0.230448, 0.253983, 0.282121, 0.327352, 0.403089, 0.529317, 0.739696", \
            "0.214875, 0.224186, 0.232188, 0.246118, 0.269639, 0.297767, 0.342998, 0.418735, 0.544963, 0.755342", \
            "0.228417, 0.237722, 0.24572, 0.259641, 0.283148, 0.311264, 0.356496, 0.432233, 0.55846, 0.76884", \
            "0.240279, 0.249578, 0.25757, 0.271483, 0.294975, 0.323081, 0.368312, 0.444049, 0.570277, 0.780656", \
            "0.250779, 0.260073, 0.268059, 0.281963, 0.305439, 0.333535, 0.378766, 0.454503, 0.580731, 0.79111", \
            "0.268554, 0.277835, 0.285811, 0.299697, 0.323142, 0.351215, 0.396447, 0.472183, 0.598411, 0.80879", \
            "0.282984, 0.292252, 0.300218, 0.314085, 0.337498, 0.36555, 0.410781, 0.486518, 0.612746, 0.823125", \
            "0.304623, 0.313866, 0.32181, 0.335638, 0.358987, 0.386995, 0.432226, 0.507963, 0.634191, 0.84457" \
          );
        }
        rise_transition (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017216, 0.0262246, 0.0339669, 0.047445, 0.0728673, 0.109918, 0.173382, 0.282861, 0.467509, 0.775256", \
            "0.0172162, 0.0262249, 0.0339673, 0.0474455, 0.0728677, 0.109919, 0.173382, 0.282861, 0.467509, 0.775256", \
            "0.017216, 0.0262245, 0.0339668, 0.0474448, 0.0728671, 0.109918, 0.173382, 0.282861, 0.467509, 0.775256", \
            "0.0172151, 0.026223, 0.0339647, 0.0474419, 0.0728645, 0.109916, 0.17338, 0.282861, 0.467509, 0.775256", \
            "0.0172139, 0.0262209, 0.0339619, 0.0474378, 0.0728609, 0.109913, 0.173379, 0.282861, 0.467509, 0.775256", \
            "0.0172125, 0.0262185, 0.0339586, 0.0474331, 0.0728568, 0.10991, 0.173377, 0.282861, 0.467509, 0.775256", \
            "0.0172096, 0.0262131, 0.0339513, 0.0474226, 0.0728475, 0.109903, 0.173373, 0.282861, 0.467509, 0.775256", \
            "0.0172067, 0.0262074, 0.0339435, 0.0474111, 0.0728373, 0.109895, 0.173368, 0.282861, 0.467509, 0.775256", \
            "0.0172038, 0.0262015, 0.0339353, 0.047399, 0.0728266, 0.109887, 0.173363, 0.282861, 0.467509, 0.775256", \
            "0.0172012, 0.0261956, 0.0339269, 0.0473866, 0.0728156, 0.109878, 0.173358, 0.282861, 0.467509, 0.775256", \
            "0.0171966, 0.026184, 0.0339099, 0.0473609, 0.0727928, 0.10986, 0.173348, 0.282862, 0.467509, 0.775256", \
            "0.0171932, 0.0261727, 0.0338929, 0.0473348, 0.0727695, 0.109842, 0.173337, 0.282862, 0.46751, 0.775256", \
            "0.017191, 0.026162, 0.0338761, 0.0473084, 0.0727459, 0.109824, 0.173327, 0.282863, 0.46751, 0.775256", \
            "0.0171901, 0.0261519, 0.0338597, 0.047282, 0.0727222, 0.109805, 0.173316, 0.282863, 0.46751, 0.775256", \
            "0.0171905, 0.0261426, 0.0338436, 0.0472556, 0.0726985, 0.109787, 0.173306, 0.282864, 0.467511, 0.775257", \
            "0.0171955, 0.0261263, 0.033813, 0.0472033, 0.0726514, 0.10975, 0.173285, 0.282865, 0.467512, 0.775257", \
            "0.017206, 0.0261133, 0.0337846, 0.047152, 0.0726048, 0.109713, 0.173264, 0.282868, 0.467513, 0.775258", \
            "0.0172442, 0.0260978, 0.0337351, 0.0470531, 0.0725143, 0.109641, 0.173224, 0.282873, 0.467516, 0.77526" \
          );
        }
        cell_fall (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0910569, 0.101769, 0.110709, 0.125809, 0.150318, 0.17819, 0.217109, 0.280557, 0.386304, 0.562547", \
            "0.09783, 0.108524, 0.117447, 0.132521, 0.156986, 0.184809, 0.223693, 0.287141, 0.392887, 0.569131", \
            "0.104174, 0.114855, 0.123768, 0.138823, 0.16326, 0.19105, 0.229911, 0.293359, 0.399105, 0.575349", \
            "0.115799, 0.126463, 0.135362, 0.150394, 0.174792, 0.202537, 0.241368, 0.304816, 0.410562, 0.586806", \
            "0.126208, 0.136861, 0.145751, 0.160767, 0.185141, 0.212858, 0.251669, 0.315117, 0.420863, 0.597107", \
            "0.135726, 0.146372, 0.155256, 0.170262, 0.194619, 0.222317, 0.261115, 0.324563, 0.430309, 0.606553", \
            "0.152758, 0.163395, 0.172272, 0.187267, 0.211604, 0.239281, 0.278065, 0.341513, 0.447259, 0.623503", \
            "0.167672, 0.178307, 0.187182, 0.202172, 0.226504, 0.254174, 0.292953, 0.356401, 0.462147, 0.638391", \
            "0.181007, 0.191643, 0.200519, 0.215511, 0.239845, 0.267518, 0.306299, 0.369746, 0.475493, 0.651737", \
            "0.193069, 0.203709, 0.212588, 0.227585, 0.251928, 0.27961, 0.318397, 0.381845, 0.487592, 0.663835", \
            "0.214243, 0.224896, 0.233786, 0.248802, 0.273175, 0.300891, 0.339702, 0.40315, 0.508896, 0.68514", \
            "0.232404, 0.243076, 0.251981, 0.267023, 0.291438, 0.319203, 0.358047, 0.421495, 0.527241, 0.703485", \
            "0.248299, 0.258993, 0.267917, 0.282991, 0.307457, 0.33528, 0.374165, 0.437613, 0.543359, 0.719603", \
            "0.262401, 0.27312, 0.282065, 0.297174, 0.321699, 0.349587, 0.38852, 0.451967, 0.557714, 0.733957", \
            "0.275038, 0.285785, 0.294753, 0.3099, 0.334487, 0.362448, 0.401433, 0.46488, 0.570627, 0.746871", \
            "0.296812, 0.307619, 0.316637, 0.331869, 0.356594, 0.38471, 0.423815, 0.487263, 0.593009, 0.769253", \
            "0.314932, 0.325803, 0.334876, 0.3502, 0.375073, 0.403358, 0.4426, 0.506048, 0.611794, 0.788038", \
            "0.343215, 0.354226, 0.363415, 0.378936, 0.404128, 0.432777, 0.472339, 0.535787, 0.641533, 0.817777" \
          );
        }
        fall_transition (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208491, 0.0294652, 0.0366554, 0.0488003, 0.06863, 0.0958488, 0.143663, 0.227694, 0.373221, 0.618479", \
            "0.0208141, 0.0294145, 0.0365917, 0.0487148, 0.0685199, 0.0957558, 0.143593, 0.227657, 0.373221, 0.618479", \
            "0.0207926, 0.0293818, 0.0365501, 0.0486585, 0.068447, 0.0956942, 0.143547, 0.227633, 0.373221, 0.618479", \
            "0.0207698, 0.0293425, 0.036498, 0.0485858, 0.0683519, 0.0956137, 0.143487, 0.227601, 0.373222, 0.618479", \
            "0.0207638, 0.0293234, 0.0364695, 0.0485429, 0.0682937, 0.0955641, 0.14345, 0.227582, 0.373223, 0.61848", \
            "0.0207696, 0.0293174, 0.0364558, 0.048518, 0.0682574, 0.0955327, 0.143427, 0.22757, 0.373224, 0.618481", \
            "0.020809, 0.0293341, 0.0364593, 0.0485043, 0.0682268, 0.0955048, 0.143405, 0.227559, 0.373227, 0.618483", \
            "0.0208794, 0.0293804, 0.0364934, 0.0485247, 0.0682346, 0.0955085, 0.143406, 0.227561, 0.373231, 0.618485", \
            "0.0209768, 0.0294512, 0.0365517, 0.0485706, 0.0682699, 0.0955345, 0.143424, 0.227572, 0.373236, 0.618488", \
            "0.021099, 0.0295434, 0.0366305, 0.0486373, 0.0683268, 0.0955778, 0.143454, 0.22759, 0.373243, 0.618492", \
            "0.0214112, 0.0297849, 0.0368413, 0.0488223, 0.0684919, 0.0957056, 0.143544, 0.227641, 0.373259, 0.618502", \
            "0.0218061, 0.0300949, 0.0371145, 0.0490652, 0.0687125, 0.0958773, 0.143666, 0.227711, 0.37328, 0.618515", \
            "0.0222769, 0.0304674, 0.0374436, 0.0493584, 0.0689796, 0.0960855, 0.143814, 0.227796, 0.373306, 0.61853", \
            "0.0228171, 0.0308977, 0.0378242, 0.049697, 0.0692876, 0.0963256, 0.143984, 0.227894, 0.373335, 0.618548", \
            "0.0234209, 0.0313818, 0.0382526, 0.0500771, 0.0696326, 0.0965946, 0.144175, 0.228005, 0.37337, 0.618569", \
            "0.0247976, 0.0324975, 0.0392415, 0.0509515, 0.0704229, 0.0972112, 0.144614, 0.228263, 0.373452, 0.618618", \
            "0.0263671, 0.0337892, 0.04039, 0.051964, 0.0713344, 0.0979232, 0.145121, 0.228565, 0.373552, 0.618679", \
            "0.0299527, 0.036813, 0.0430986, 0.0543509, 0.0734779, 0.0996036, 0.146325, 0.229294, 0.373807, 0.618833" \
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
