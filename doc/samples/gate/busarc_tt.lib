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
  lu_table_template (delay_template_13x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00528399;
      rise_capacitance : 0.00546074;
      rise_capacitance_range (0.00529822, 0.00562326);
      fall_capacitance : 0.00510725;
      fall_capacitance_range (0.00497542, 0.00523908);
      clock_gate_clock_pin : true;
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00232631;
      rise_capacitance : 0.00256476;
      rise_capacitance_range (0.00243346, 0.00269606);
      fall_capacitance : 0.00208787;
      fall_capacitance_range (0.00198858, 0.00218716);
      clock_gate_enable_pin : true;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00234524;
      rise_capacitance : 0.00237104;
      rise_capacitance_range (0.00229875, 0.00244333);
      fall_capacitance : 0.00231943;
      fall_capacitance_range (0.00229217, 0.0023467);
      clock_gate_test_pin : true;
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK * IQ";
      max_capacitance : 0.3;
      clock_gate_out_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0718031, 0.0783892, 0.0840382, 0.0937201, 0.109798, 0.140621, 0.183554, 0.254558, 0.373448, 0.571599, 0.90185", \
            "0.0872998, 0.0939823, 0.0997139, 0.109538, 0.125769, 0.156593, 0.199526, 0.27053, 0.38942, 0.587571, 0.917822", \
            "0.100129, 0.106928, 0.11276, 0.122756, 0.139196, 0.17002, 0.212952, 0.283956, 0.402847, 0.600997, 0.931249", \
            "0.121052, 0.128098, 0.134141, 0.144498, 0.161457, 0.192281, 0.235214, 0.306218, 0.425108, 0.623259, 0.95351", \
            "0.138352, 0.145647, 0.151903, 0.162627, 0.180185, 0.211047, 0.253979, 0.324983, 0.443874, 0.642024, 0.972275", \
            "0.15328, 0.16082, 0.167287, 0.178371, 0.196518, 0.227527, 0.270459, 0.341463, 0.460354, 0.658504, 0.988755", \
            "0.178525, 0.186537, 0.193408, 0.205186, 0.224469, 0.256075, 0.299007, 0.370011, 0.488902, 0.687052, 1.0173", \
            "0.199609, 0.208065, 0.215319, 0.227751, 0.248105, 0.28066, 0.323593, 0.394597, 0.513487, 0.711638, 1.04189", \
            "0.233974, 0.243248, 0.251202, 0.264834, 0.287155, 0.322423, 0.36539, 0.436394, 0.555285, 0.753435, 1.08369", \
            "0.261665, 0.271676, 0.280262, 0.294978, 0.319073, 0.357145, 0.400939, 0.471943, 0.590834, 0.788984, 1.11924", \
            "0.284923, 0.295608, 0.304772, 0.32048, 0.346197, 0.386832, 0.432369, 0.503373, 0.622264, 0.820414, 1.15067", \
            "0.304958, 0.316266, 0.325965, 0.342588, 0.369806, 0.412811, 0.460783, 0.531824, 0.650714, 0.848865, 1.17912", \
            "0.33808, 0.350515, 0.361181, 0.379461, 0.409391, 0.456683, 0.509438, 0.582332, 0.701222, 0.899373, 1.22962" \
          );
        }
        rise_transition (delay_template_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183756, 0.0238152, 0.0285074, 0.0380265, 0.0584075, 0.101712, 0.164593, 0.269449, 0.445024, 0.737649, 1.22536", \
            "0.0189157, 0.0243736, 0.0290818, 0.0385038, 0.0587507, 0.101878, 0.164624, 0.269468, 0.445035, 0.737656, 1.22536", \
            "0.0197082, 0.0251598, 0.0298868, 0.0391715, 0.0592324, 0.102126, 0.16468, 0.269502, 0.445056, 0.737668, 1.22537", \
            "0.0216574, 0.0270495, 0.0317971, 0.0408044, 0.0604263, 0.10278, 0.164851, 0.269603, 0.445117, 0.737705, 1.22539", \
            "0.0238299, 0.0291445, 0.0338953, 0.0426855, 0.0618326, 0.103599, 0.165141, 0.269735, 0.445197, 0.737753, 1.22542", \
            "0.0260496, 0.0312946, 0.0360458, 0.0447008, 0.0633746, 0.104541, 0.165546, 0.269888, 0.445289, 0.737809, 1.22545", \
            "0.0303854, 0.0355369, 0.0403004, 0.0489276, 0.0667161, 0.106704, 0.166638, 0.270235, 0.4455, 0.737936, 1.22553", \
            "0.0344477, 0.0395603, 0.0443568, 0.0531492, 0.0702494, 0.109132, 0.168034, 0.270617, 0.445732, 0.738076, 1.22562", \
            "0.0417377, 0.0468726, 0.051779, 0.0609261, 0.0775565, 0.114497, 0.171492, 0.27184, 0.446229, 0.738376, 1.2258", \
            "0.0481353, 0.0533594, 0.0584059, 0.067916, 0.0849685, 0.120294, 0.175591, 0.273896, 0.446749, 0.738691, 1.22599", \
            "0.0538643, 0.0592063, 0.0644044, 0.0742731, 0.0921202, 0.126358, 0.180144, 0.276579, 0.447308, 0.739013, 1.22618", \
            "0.0590813, 0.0645534, 0.0699058, 0.0801229, 0.0987209, 0.132596, 0.185033, 0.279749, 0.448332, 0.73934, 1.22638", \
            "0.0683791, 0.0741205, 0.0797756, 0.0906523, 0.110635, 0.145405, 0.195535, 0.287188, 0.451879, 0.740001, 1.22678" \
          );
        }
        cell_fall (delay_template_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0599232, 0.0654775, 0.0702454, 0.0784176, 0.0918006, 0.116391, 0.150642, 0.207288, 0.302138, 0.46022, 0.72369", \
            "0.0786866, 0.0843741, 0.0892565, 0.0976248, 0.111317, 0.135908, 0.170159, 0.226806, 0.321655, 0.479737, 0.743207", \
            "0.0938356, 0.0996468, 0.104635, 0.113186, 0.127175, 0.151792, 0.186044, 0.24269, 0.337539, 0.495621, 0.759092", \
            "0.118019, 0.12406, 0.129246, 0.138135, 0.152678, 0.177435, 0.211686, 0.268332, 0.363182, 0.521264, 0.784734", \
            "0.137612, 0.143869, 0.14924, 0.158446, 0.173509, 0.198509, 0.23276, 0.289406, 0.384255, 0.542337, 0.805808", \
            "0.154255, 0.160717, 0.166263, 0.17577, 0.191325, 0.216654, 0.250905, 0.307551, 0.402401, 0.560483, 0.823953", \
            "0.181874, 0.188717, 0.194592, 0.20466, 0.221134, 0.247344, 0.281595, 0.338241, 0.43309, 0.591172, 0.854643", \
            "0.204436, 0.211631, 0.217808, 0.228394, 0.245716, 0.27305, 0.307301, 0.363947, 0.458796, 0.616878, 0.880349", \
            "0.240182, 0.248013, 0.254736, 0.26626, 0.285113, 0.314859, 0.349509, 0.406155, 0.501004, 0.659087, 0.922557", \
            "0.267963, 0.276364, 0.283576, 0.295937, 0.316162, 0.34807, 0.383943, 0.440589, 0.535439, 0.693521, 0.956991", \
            "0.290488, 0.299408, 0.307065, 0.32019, 0.341664, 0.375544, 0.413268, 0.469915, 0.564764, 0.722846, 0.986316", \
            "0.309206, 0.318605, 0.326674, 0.340504, 0.363132, 0.398833, 0.438584, 0.495551, 0.590401, 0.748483, 1.01195", \
            "0.338461, 0.348728, 0.357541, 0.372647, 0.397363, 0.436356, 0.479775, 0.538921, 0.63377, 0.791853, 1.05532" \
          );
        }
        fall_transition (delay_template_13x11) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148658, 0.0191158, 0.0227685, 0.0297064, 0.0446292, 0.0765091, 0.123031, 0.201288, 0.332326, 0.550725, 0.914724", \
            "0.0156814, 0.0199335, 0.023617, 0.0304568, 0.045188, 0.0768216, 0.123107, 0.201323, 0.332347, 0.550738, 0.914731", \
            "0.0167513, 0.0209452, 0.0246206, 0.0313505, 0.0458522, 0.0772092, 0.123248, 0.201384, 0.332384, 0.55076, 0.914745", \
            "0.0192057, 0.0232316, 0.0268457, 0.0333781, 0.0473784, 0.0781382, 0.123667, 0.201555, 0.332488, 0.550822, 0.914783", \
            "0.0217695, 0.0256358, 0.0291778, 0.0355761, 0.0490735, 0.0792147, 0.124222, 0.201769, 0.332618, 0.550901, 0.91483", \
            "0.0242711, 0.0280096, 0.0314893, 0.037826, 0.0508523, 0.0803854, 0.124875, 0.202009, 0.332763, 0.550988, 0.914883", \
            "0.0289437, 0.032511, 0.0359053, 0.0422119, 0.054516, 0.082908, 0.126393, 0.202535, 0.333082, 0.551181, 0.914999", \
            "0.0331643, 0.0366366, 0.0399872, 0.0462994, 0.0581959, 0.0855707, 0.128112, 0.203219, 0.333423, 0.551387, 0.915123", \
            "0.0405316, 0.0439313, 0.0472666, 0.0536603, 0.065406, 0.0910925, 0.131941, 0.205138, 0.334134, 0.551818, 0.915382", \
            "0.0468783, 0.0502792, 0.0536471, 0.0601711, 0.0722771, 0.0967225, 0.136112, 0.207587, 0.334865, 0.552261, 0.915649", \
            "0.0525122, 0.0559468, 0.0593688, 0.0660439, 0.0785459, 0.102376, 0.140502, 0.210417, 0.335846, 0.55271, 0.91592", \
            "0.0576194, 0.0611033, 0.0645892, 0.0714233, 0.0843116, 0.108017, 0.145041, 0.213535, 0.337248, 0.553162, 0.916193", \
            "0.0666926, 0.0702948, 0.0739194, 0.081074, 0.0946971, 0.119211, 0.154403, 0.220403, 0.341008, 0.554071, 0.916743" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "(GATE + SCE)";
    }
  }
}
