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
  lu_table_template (delay_template_19x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
        cell_rise (delay_template_19x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181556, 0.186985, 0.19164, 0.199656, 0.21513, 0.246078, 0.289185, 0.360477, 0.479849, 0.678803, 1.01039", \
            "0.191884, 0.197305, 0.201953, 0.209961, 0.225435, 0.256384, 0.29949, 0.370782, 0.490154, 0.689108, 1.0207", \
            "0.200984, 0.2064, 0.211043, 0.219046, 0.234521, 0.265469, 0.308576, 0.379867, 0.49924, 0.698193, 1.02978", \
            "0.216744, 0.222153, 0.22679, 0.234787, 0.250261, 0.281209, 0.324316, 0.395608, 0.51498, 0.713934, 1.04552", \
            "0.23022, 0.235624, 0.240257, 0.24825, 0.263724, 0.294673, 0.337779, 0.409071, 0.528443, 0.727397, 1.05899", \
            "0.242221, 0.247622, 0.252253, 0.260243, 0.275717, 0.306666, 0.349772, 0.421064, 0.540436, 0.73939, 1.07098", \
            "0.263264, 0.268662, 0.27329, 0.281278, 0.296752, 0.3277, 0.370807, 0.442099, 0.561471, 0.760425, 1.09201", \
            "0.281495, 0.286893, 0.291519, 0.299506, 0.314981, 0.345929, 0.389036, 0.460327, 0.5797, 0.778653, 1.11024", \
            "0.297794, 0.303192, 0.30782, 0.315808, 0.331282, 0.36223, 0.405337, 0.476629, 0.596001, 0.794955, 1.12654", \
            "0.312619, 0.318019, 0.322648, 0.330638, 0.346112, 0.37706, 0.420167, 0.491459, 0.610831, 0.809785, 1.14137", \
            "0.339015, 0.344421, 0.349056, 0.357051, 0.372525, 0.403474, 0.44658, 0.517872, 0.637244, 0.836198, 1.16779", \
            "0.362219, 0.367634, 0.372277, 0.380279, 0.395754, 0.426702, 0.469809, 0.5411, 0.660473, 0.859426, 1.19102", \
            "0.383109, 0.388535, 0.393187, 0.401199, 0.416673, 0.447621, 0.490728, 0.56202, 0.681392, 0.880346, 1.21194", \
            "0.402213, 0.407651, 0.412313, 0.420335, 0.43581, 0.466758, 0.509865, 0.581156, 0.700529, 0.899482, 1.23107", \
            "0.419883, 0.425334, 0.430006, 0.438041, 0.453515, 0.484464, 0.52757, 0.598862, 0.718234, 0.917188, 1.24878", \
            "0.451857, 0.457335, 0.462032, 0.470093, 0.485567, 0.516515, 0.559622, 0.630914, 0.750286, 0.94924, 1.28083", \
            "0.480368, 0.485877, 0.490599, 0.49869, 0.514164, 0.545113, 0.588219, 0.659511, 0.778883, 0.977837, 1.30943", \
            "0.50623, 0.51177, 0.51652, 0.524644, 0.540118, 0.571066, 0.614173, 0.685465, 0.804837, 1.00379, 1.33538", \
            "0.529979, 0.535553, 0.540331, 0.54849, 0.563964, 0.594913, 0.638019, 0.709311, 0.828683, 1.02764, 1.35923" \
          );
        }
        rise_transition (delay_template_19x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187782, 0.0230649, 0.0276634, 0.0374319, 0.0582414, 0.102265, 0.16462, 0.267746, 0.440421, 0.728213, 1.20787", \
            "0.0187498, 0.0230391, 0.0276405, 0.0374139, 0.0582312, 0.102265, 0.16462, 0.267746, 0.440421, 0.728213, 1.20787", \
            "0.0187311, 0.0230221, 0.0276254, 0.037402, 0.0582245, 0.102265, 0.16462, 0.267746, 0.440421, 0.728213, 1.20787", \
            "0.0187067, 0.023, 0.0276058, 0.0373866, 0.0582158, 0.102265, 0.16462, 0.267746, 0.440421, 0.728213, 1.20787", \
            "0.0186918, 0.0229865, 0.0275937, 0.0373771, 0.0582105, 0.102266, 0.16462, 0.267746, 0.440421, 0.728213, 1.20787", \
            "0.0186825, 0.022978, 0.0275862, 0.0373711, 0.0582072, 0.102266, 0.16462, 0.267746, 0.440421, 0.728213, 1.20787", \
            "0.0186747, 0.0229707, 0.0275795, 0.0373657, 0.0582044, 0.102266, 0.164621, 0.267746, 0.440421, 0.728213, 1.20787", \
            "0.0186766, 0.022972, 0.0275804, 0.0373663, 0.0582049, 0.102267, 0.164621, 0.267746, 0.440421, 0.728213, 1.20787", \
            "0.0186853, 0.0229793, 0.0275867, 0.037371, 0.0582078, 0.102268, 0.164622, 0.267747, 0.440421, 0.728213, 1.20787", \
            "0.0186992, 0.0229912, 0.027597, 0.0373789, 0.0582124, 0.10227, 0.164623, 0.267747, 0.440422, 0.728213, 1.20787", \
            "0.0187394, 0.0230259, 0.027627, 0.0374019, 0.0582261, 0.102273, 0.164625, 0.267748, 0.440422, 0.728214, 1.20787", \
            "0.0187926, 0.023072, 0.0276669, 0.0374326, 0.0582443, 0.102277, 0.164627, 0.26775, 0.440423, 0.728214, 1.20787", \
            "0.0188564, 0.0231274, 0.0277149, 0.0374695, 0.0582662, 0.102282, 0.164631, 0.267752, 0.440425, 0.728215, 1.20787", \
            "0.0189293, 0.0231907, 0.0277698, 0.0375117, 0.0582914, 0.102288, 0.164634, 0.267754, 0.440426, 0.728216, 1.20787", \
            "0.0190103, 0.0232612, 0.0278309, 0.0375588, 0.0583196, 0.102295, 0.164639, 0.267757, 0.440428, 0.728217, 1.20787", \
            "0.0191937, 0.0234213, 0.0279698, 0.0376657, 0.0583842, 0.102311, 0.164649, 0.267763, 0.440431, 0.728219, 1.20787", \
            "0.0194025, 0.0236043, 0.0281285, 0.0377881, 0.0584589, 0.102331, 0.164661, 0.267771, 0.440436, 0.728222, 1.20787", \
            "0.0196341, 0.023808, 0.0283054, 0.0379248, 0.0585429, 0.102355, 0.164676, 0.26778, 0.440442, 0.728225, 1.20787", \
            "0.0198863, 0.0240309, 0.028499, 0.0380747, 0.058636, 0.102382, 0.164693, 0.26779, 0.440448, 0.728229, 1.20788" \
          );
        }
        cell_fall (delay_template_19x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160811, 0.165137, 0.169136, 0.176476, 0.18953, 0.214209, 0.248583, 0.305433, 0.400623, 0.559273, 0.823691", \
            "0.171195, 0.175515, 0.179507, 0.186835, 0.199869, 0.224548, 0.258923, 0.315772, 0.410963, 0.569613, 0.834031", \
            "0.180321, 0.184635, 0.188623, 0.195943, 0.208963, 0.233642, 0.268016, 0.324866, 0.420056, 0.578707, 0.843124", \
            "0.196049, 0.200356, 0.204337, 0.211644, 0.224643, 0.249322, 0.283696, 0.340546, 0.435736, 0.594387, 0.858804", \
            "0.209403, 0.213704, 0.217679, 0.224976, 0.237959, 0.262638, 0.297012, 0.353862, 0.449053, 0.607703, 0.87212", \
            "0.221211, 0.225507, 0.229478, 0.236767, 0.249737, 0.274416, 0.30879, 0.36564, 0.46083, 0.619481, 0.883898", \
            "0.241705, 0.245993, 0.249957, 0.257233, 0.270182, 0.294861, 0.329235, 0.386085, 0.481275, 0.639926, 0.904343", \
            "0.259228, 0.26351, 0.267468, 0.274734, 0.287667, 0.312346, 0.34672, 0.40357, 0.49876, 0.657411, 0.921828", \
            "0.274701, 0.278978, 0.282931, 0.290189, 0.303109, 0.327788, 0.362162, 0.419012, 0.514202, 0.672852, 0.93727", \
            "0.28861, 0.292883, 0.296832, 0.304082, 0.316991, 0.34167, 0.376045, 0.432894, 0.528085, 0.686735, 0.951152", \
            "0.31297, 0.317236, 0.321179, 0.328417, 0.341309, 0.365988, 0.400362, 0.457212, 0.552402, 0.711053, 0.97547", \
            "0.333938, 0.338199, 0.342137, 0.349366, 0.362245, 0.386924, 0.421298, 0.478148, 0.573338, 0.731988, 0.996406", \
            "0.352442, 0.356699, 0.360633, 0.367855, 0.380724, 0.405403, 0.439777, 0.496627, 0.591817, 0.750468, 1.01488", \
            "0.369042, 0.373295, 0.377227, 0.384444, 0.397304, 0.421983, 0.456358, 0.513207, 0.608398, 0.767048, 1.03147", \
            "0.384113, 0.388364, 0.392293, 0.399506, 0.41236, 0.437039, 0.471414, 0.528263, 0.623454, 0.782104, 1.04652", \
            "0.410664, 0.414912, 0.418838, 0.426045, 0.438891, 0.46357, 0.497944, 0.554794, 0.649984, 0.808635, 1.07305", \
            "0.433521, 0.437767, 0.441692, 0.448896, 0.461738, 0.486417, 0.520792, 0.577641, 0.672832, 0.831482, 1.0959", \
            "0.453551, 0.457796, 0.46172, 0.468924, 0.481766, 0.506445, 0.540819, 0.597669, 0.692859, 0.851509, 1.11593", \
            "0.471325, 0.475571, 0.479496, 0.486701, 0.499544, 0.524223, 0.558597, 0.615447, 0.710637, 0.869288, 1.13371" \
          );
        }
        fall_transition (delay_template_19x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150462, 0.0191401, 0.0229249, 0.0304131, 0.045872, 0.0778338, 0.123573, 0.20026, 0.328696, 0.542758, 0.899526", \
            "0.0150225, 0.01911, 0.0228895, 0.0303811, 0.0458461, 0.0778184, 0.12357, 0.20026, 0.328696, 0.542758, 0.899526", \
            "0.0150052, 0.0190879, 0.0228637, 0.0303577, 0.0458272, 0.0778073, 0.123569, 0.20026, 0.328696, 0.542758, 0.899526", \
            "0.0149791, 0.0190546, 0.0228249, 0.0303227, 0.0457989, 0.0777907, 0.123566, 0.20026, 0.328696, 0.542758, 0.899526", \
            "0.0149593, 0.0190292, 0.0227955, 0.0302962, 0.0457775, 0.0777782, 0.123564, 0.20026, 0.328696, 0.542758, 0.899526", \
            "0.0149431, 0.0190084, 0.0227714, 0.0302744, 0.0457599, 0.077768, 0.123563, 0.20026, 0.328697, 0.542758, 0.899526", \
            "0.0149176, 0.0189753, 0.0227331, 0.0302398, 0.045732, 0.0777519, 0.123561, 0.20026, 0.328697, 0.542758, 0.899526", \
            "0.0148982, 0.0189497, 0.0227035, 0.030213, 0.0457104, 0.0777394, 0.12356, 0.20026, 0.328697, 0.542758, 0.899526", \
            "0.0148831, 0.0189293, 0.0226798, 0.0301914, 0.0456929, 0.0777294, 0.12356, 0.20026, 0.328697, 0.542758, 0.899526", \
            "0.0148711, 0.0189127, 0.0226604, 0.0301736, 0.0456784, 0.0777212, 0.123559, 0.200261, 0.328697, 0.542758, 0.899526", \
            "0.0148546, 0.0188881, 0.0226311, 0.0301466, 0.0456563, 0.0777087, 0.123559, 0.200261, 0.328697, 0.542758, 0.899526", \
            "0.0148458, 0.0188723, 0.0226112, 0.0301279, 0.0456407, 0.0777, 0.12356, 0.200262, 0.328698, 0.542758, 0.899526", \
            "0.014843, 0.0188632, 0.0225986, 0.0301154, 0.04563, 0.0776941, 0.12356, 0.200263, 0.328698, 0.542759, 0.899527", \
            "0.0148453, 0.0188596, 0.0225917, 0.0301079, 0.0456231, 0.0776903, 0.123562, 0.200264, 0.328699, 0.542759, 0.899527", \
            "0.0148522, 0.0188608, 0.0225896, 0.0301045, 0.0456194, 0.0776884, 0.123563, 0.200265, 0.328699, 0.542759, 0.899527", \
            "0.0148776, 0.0188752, 0.0225977, 0.0301082, 0.0456198, 0.077689, 0.123568, 0.200268, 0.328701, 0.54276, 0.899528", \
            "0.014917, 0.0189035, 0.0226194, 0.0301233, 0.0456287, 0.0776944, 0.123573, 0.200271, 0.328703, 0.542762, 0.899528", \
            "0.0149688, 0.0189438, 0.0226526, 0.030148, 0.0456449, 0.0777039, 0.123579, 0.200275, 0.328706, 0.542763, 0.899529", \
            "0.0150319, 0.0189948, 0.0226961, 0.0301812, 0.0456672, 0.077717, 0.123587, 0.200279, 0.328708, 0.542765, 0.89953" \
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
        cell_rise (delay_template_19x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.123053, 0.130044, 0.136444, 0.148084, 0.168541, 0.20347, 0.24698, 0.318626, 0.438592, 0.638536, 0.971774", \
            "0.132102, 0.139088, 0.145483, 0.157114, 0.177557, 0.212461, 0.255963, 0.327609, 0.447575, 0.647518, 0.980757", \
            "0.140497, 0.147479, 0.153871, 0.165496, 0.185927, 0.220813, 0.26431, 0.335956, 0.455922, 0.655865, 0.989104", \
            "0.155723, 0.162699, 0.169086, 0.180701, 0.201116, 0.235973, 0.279462, 0.351109, 0.471075, 0.671018, 1.00426", \
            "0.169216, 0.176188, 0.182571, 0.194179, 0.214582, 0.249417, 0.2929, 0.364546, 0.484512, 0.684456, 1.01769", \
            "0.181461, 0.188429, 0.194809, 0.206411, 0.226803, 0.26162, 0.305099, 0.376745, 0.496711, 0.696654, 1.02989", \
            "0.203181, 0.210144, 0.216518, 0.228111, 0.248486, 0.283275, 0.326746, 0.398392, 0.518358, 0.718302, 1.05154", \
            "0.222034, 0.228992, 0.235362, 0.246948, 0.267309, 0.302075, 0.345541, 0.417187, 0.537153, 0.737096, 1.07033", \
            "0.238775, 0.245729, 0.252096, 0.263675, 0.284025, 0.318773, 0.362233, 0.433879, 0.553845, 0.753789, 1.08703", \
            "0.25383, 0.260781, 0.267145, 0.278718, 0.29906, 0.333791, 0.377248, 0.448894, 0.56886, 0.768803, 1.10204", \
            "0.280069, 0.287015, 0.293374, 0.304939, 0.325265, 0.359971, 0.403422, 0.475068, 0.595034, 0.794977, 1.12822", \
            "0.302384, 0.309327, 0.315682, 0.327241, 0.347556, 0.382242, 0.425688, 0.497334, 0.6173, 0.817243, 1.15048", \
            "0.321769, 0.328708, 0.335061, 0.346614, 0.36692, 0.401591, 0.445033, 0.51668, 0.636645, 0.836589, 1.16983", \
            "0.338844, 0.345781, 0.352131, 0.363681, 0.383979, 0.418638, 0.462078, 0.533724, 0.65369, 0.853633, 1.18687", \
            "0.354039, 0.360974, 0.367322, 0.378868, 0.399162, 0.433811, 0.477248, 0.548895, 0.668861, 0.868804, 1.20204", \
            "0.379952, 0.386884, 0.39323, 0.404772, 0.425058, 0.459694, 0.503129, 0.574775, 0.694741, 0.894684, 1.22792", \
            "0.401205, 0.408136, 0.414481, 0.426021, 0.446303, 0.480932, 0.524365, 0.596011, 0.715977, 0.915921, 1.24916", \
            "0.418853, 0.425784, 0.432128, 0.443667, 0.463948, 0.498575, 0.542007, 0.613654, 0.73362, 0.933563, 1.2668", \
            "0.433603, 0.440534, 0.446879, 0.458418, 0.4787, 0.513329, 0.556761, 0.628408, 0.748374, 0.948317, 1.28156" \
          );
        }
        rise_transition (delay_template_19x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247521, 0.0315975, 0.0378641, 0.0492612, 0.0694845, 0.110192, 0.169126, 0.269564, 0.441797, 0.729991, 1.21031", \
            "0.024734, 0.0315745, 0.0378365, 0.0492252, 0.0694404, 0.110157, 0.1691, 0.269552, 0.441797, 0.729991, 1.21031", \
            "0.0247208, 0.0315576, 0.0378163, 0.0491989, 0.0694081, 0.11013, 0.169081, 0.269544, 0.441797, 0.729991, 1.21031", \
            "0.024701, 0.0315322, 0.0377858, 0.0491591, 0.0693596, 0.110091, 0.169053, 0.269531, 0.441797, 0.729991, 1.21031", \
            "0.024686, 0.0315129, 0.0377626, 0.0491288, 0.0693226, 0.110061, 0.169031, 0.269521, 0.441798, 0.729991, 1.21031", \
            "0.0246738, 0.0314971, 0.0377435, 0.0491039, 0.0692922, 0.110036, 0.169013, 0.269514, 0.441798, 0.729991, 1.21031", \
            "0.0246546, 0.031472, 0.0377131, 0.049064, 0.0692434, 0.109997, 0.168985, 0.269501, 0.441798, 0.729991, 1.21031", \
            "0.0246401, 0.0314527, 0.0376895, 0.0490327, 0.0692052, 0.109966, 0.168962, 0.269491, 0.441798, 0.729991, 1.21031", \
            "0.0246289, 0.0314374, 0.0376705, 0.0490073, 0.0691739, 0.10994, 0.168944, 0.269483, 0.441798, 0.729991, 1.21031", \
            "0.0246201, 0.0314249, 0.0376549, 0.0489861, 0.0691478, 0.109919, 0.168929, 0.269477, 0.441798, 0.729991, 1.21031", \
            "0.0246082, 0.0314067, 0.0376313, 0.0489532, 0.0691067, 0.109885, 0.168904, 0.269466, 0.441798, 0.729991, 1.21031", \
            "0.0246023, 0.0313952, 0.0376153, 0.0489296, 0.0690763, 0.10986, 0.168886, 0.269459, 0.441799, 0.729992, 1.21031", \
            "0.0246012, 0.031389, 0.037605, 0.0489128, 0.0690538, 0.109841, 0.168873, 0.269453, 0.441799, 0.729992, 1.21031", \
            "0.024604, 0.031387, 0.0375994, 0.0489015, 0.0690374, 0.109827, 0.168863, 0.269449, 0.4418, 0.729992, 1.21031", \
            "0.0246104, 0.0313887, 0.0375977, 0.0488947, 0.0690261, 0.109817, 0.168855, 0.269446, 0.441801, 0.729993, 1.21031", \
            "0.0246327, 0.0314016, 0.0376042, 0.0488922, 0.0690154, 0.109807, 0.168847, 0.269444, 0.441802, 0.729994, 1.21031", \
            "0.0246661, 0.0314255, 0.0376219, 0.0489019, 0.0690176, 0.109806, 0.168846, 0.269444, 0.441805, 0.729995, 1.21032", \
            "0.0247097, 0.031459, 0.0376492, 0.0489217, 0.0690302, 0.109813, 0.168851, 0.269448, 0.441807, 0.729997, 1.21032", \
            "0.0247627, 0.0315011, 0.0376849, 0.0489501, 0.0690514, 0.109827, 0.16886, 0.269453, 0.44181, 0.729998, 1.21032" \
          );
        }
        cell_fall (delay_template_19x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136073, 0.145029, 0.152959, 0.166862, 0.190074, 0.227244, 0.268973, 0.3268, 0.421184, 0.57849, 0.840668", \
            "0.144418, 0.153357, 0.161271, 0.175146, 0.198313, 0.235408, 0.277055, 0.334825, 0.429209, 0.586516, 0.848694", \
            "0.152376, 0.161302, 0.169206, 0.183061, 0.206196, 0.24324, 0.284829, 0.342561, 0.436945, 0.594252, 0.85643", \
            "0.16726, 0.176169, 0.184057, 0.197885, 0.220975, 0.257946, 0.299453, 0.357132, 0.451516, 0.608823, 0.871001", \
            "0.180868, 0.189764, 0.197641, 0.211451, 0.234508, 0.271428, 0.312879, 0.370522, 0.464906, 0.622212, 0.88439", \
            "0.193505, 0.202392, 0.210261, 0.224056, 0.247089, 0.283971, 0.325378, 0.382994, 0.477378, 0.634684, 0.896862", \
            "0.216488, 0.225363, 0.23322, 0.246995, 0.269995, 0.306823, 0.348169, 0.405747, 0.500131, 0.657438, 0.919616", \
            "0.236926, 0.245792, 0.253642, 0.267404, 0.290383, 0.327177, 0.368486, 0.42604, 0.520424, 0.677731, 0.939909", \
            "0.255387, 0.264247, 0.272093, 0.285848, 0.308813, 0.345587, 0.386873, 0.444413, 0.538797, 0.696104, 0.958282", \
            "0.272202, 0.28106, 0.288904, 0.302654, 0.325613, 0.362376, 0.403649, 0.461181, 0.555566, 0.712872, 0.97505", \
            "0.301915, 0.310772, 0.318616, 0.332365, 0.355323, 0.392084, 0.433356, 0.490887, 0.585271, 0.742578, 1.00476", \
            "0.327521, 0.336383, 0.34423, 0.357987, 0.380956, 0.417735, 0.459027, 0.516571, 0.610955, 0.768262, 1.03044", \
            "0.349972, 0.358842, 0.366696, 0.380465, 0.403454, 0.440265, 0.481593, 0.539159, 0.633543, 0.79085, 1.05303", \
            "0.369887, 0.378767, 0.38663, 0.400414, 0.42343, 0.460284, 0.50166, 0.559256, 0.65364, 0.810947, 1.07312", \
            "0.387703, 0.396596, 0.40447, 0.418273, 0.441321, 0.478226, 0.519659, 0.577291, 0.671675, 0.828982, 1.09116", \
            "0.418268, 0.42719, 0.43509, 0.448939, 0.472063, 0.50909, 0.55066, 0.608379, 0.702763, 0.86007, 1.12225", \
            "0.443485, 0.452441, 0.460371, 0.474273, 0.497485, 0.534653, 0.576381, 0.634206, 0.72859, 0.885897, 1.14807", \
            "0.464512, 0.473505, 0.481468, 0.495428, 0.518737, 0.556061, 0.597963, 0.65591, 0.750294, 0.9076, 1.16978", \
            "0.482141, 0.491174, 0.499173, 0.513195, 0.536608, 0.574098, 0.616187, 0.674268, 0.768652, 0.925959, 1.18814" \
          );
        }
        fall_transition (delay_template_19x11) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318682, 0.0386652, 0.0446837, 0.0552345, 0.0728512, 0.101285, 0.14061, 0.210115, 0.332754, 0.545638, 0.904356", \
            "0.0318064, 0.0385897, 0.044596, 0.0551257, 0.0727072, 0.101103, 0.140458, 0.210002, 0.332695, 0.545639, 0.904356", \
            "0.0317649, 0.0385383, 0.0445361, 0.0550508, 0.0726075, 0.100978, 0.140352, 0.209924, 0.332655, 0.545639, 0.904356", \
            "0.0317111, 0.0384697, 0.0444547, 0.0549476, 0.0724688, 0.100803, 0.140205, 0.209816, 0.3326, 0.545639, 0.904356", \
            "0.0316801, 0.0384272, 0.0444026, 0.0548793, 0.0723746, 0.100683, 0.140105, 0.209742, 0.332562, 0.54564, 0.904357", \
            "0.0316641, 0.0384012, 0.0443685, 0.054832, 0.0723067, 0.100595, 0.14003, 0.209687, 0.332534, 0.545641, 0.904357", \
            "0.0316646, 0.0383837, 0.0443371, 0.054779, 0.0722216, 0.100479, 0.139932, 0.209614, 0.332498, 0.545644, 0.904359", \
            "0.0316993, 0.038401, 0.0443419, 0.0547655, 0.0721832, 0.100417, 0.139878, 0.209573, 0.332479, 0.545647, 0.904361", \
            "0.0317623, 0.0384462, 0.0443748, 0.0547816, 0.0721782, 0.100392, 0.139854, 0.209555, 0.332471, 0.545652, 0.904364", \
            "0.0318503, 0.0385152, 0.0444313, 0.0548217, 0.0721995, 0.100397, 0.139854, 0.209553, 0.332472, 0.545658, 0.904368", \
            "0.0320935, 0.0387162, 0.0446051, 0.0549619, 0.0723047, 0.100471, 0.139907, 0.209588, 0.332495, 0.545672, 0.904376", \
            "0.0324178, 0.0389913, 0.0448495, 0.0551697, 0.0724778, 0.100614, 0.140015, 0.209663, 0.332538, 0.54569, 0.904387", \
            "0.0328163, 0.0393337, 0.045157, 0.0554362, 0.0727074, 0.100811, 0.140166, 0.209768, 0.332599, 0.545713, 0.904401", \
            "0.0332836, 0.0397381, 0.0455223, 0.0557557, 0.0729866, 0.101056, 0.140354, 0.209899, 0.332674, 0.545739, 0.904416", \
            "0.0338152, 0.0402007, 0.0459416, 0.0561242, 0.0733105, 0.101342, 0.140575, 0.210054, 0.332762, 0.545769, 0.904435", \
            "0.0350544, 0.0412863, 0.0469293, 0.0569958, 0.0740791, 0.102024, 0.141102, 0.210424, 0.332974, 0.545841, 0.904478", \
            "0.0365034, 0.0425662, 0.0480987, 0.0580313, 0.0749928, 0.102835, 0.14173, 0.210866, 0.333229, 0.545929, 0.904531", \
            "0.038135, 0.044019, 0.0494316, 0.0592154, 0.0760372, 0.103761, 0.142449, 0.211372, 0.333524, 0.546033, 0.904594", \
            "0.0399244, 0.0456254, 0.0509117, 0.0605349, 0.0772011, 0.104794, 0.143251, 0.21194, 0.333857, 0.546152, 0.904666" \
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
