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
            "0.120274, 0.126962, 0.132296, 0.142117, 0.161759, 0.189118, 0.234366, 0.310129, 0.4364, 0.646853", \
            "0.128686, 0.135362, 0.140687, 0.150509, 0.170151, 0.19751, 0.242757, 0.31852, 0.444791, 0.655244", \
            "0.135909, 0.142578, 0.147897, 0.157718, 0.17736, 0.204719, 0.249966, 0.325729, 0.452001, 0.662453", \
            "0.148151, 0.15481, 0.160122, 0.169943, 0.189585, 0.216944, 0.262192, 0.337954, 0.464226, 0.674679", \
            "0.15844, 0.165094, 0.170402, 0.180223, 0.199865, 0.227224, 0.272471, 0.348234, 0.474506, 0.684959", \
            "0.167508, 0.174159, 0.179464, 0.189285, 0.208928, 0.236287, 0.281534, 0.357297, 0.483568, 0.694021", \
            "0.183252, 0.189901, 0.195205, 0.205026, 0.224668, 0.252027, 0.297274, 0.373037, 0.499309, 0.709761", \
            "0.196771, 0.203422, 0.208728, 0.218549, 0.238191, 0.26555, 0.310797, 0.38656, 0.512832, 0.723284", \
            "0.208784, 0.21544, 0.220749, 0.23057, 0.250213, 0.277571, 0.322819, 0.398582, 0.524853, 0.735306", \
            "0.219661, 0.226323, 0.231637, 0.241458, 0.261101, 0.28846, 0.333707, 0.40947, 0.535741, 0.746194", \
            "0.238926, 0.245605, 0.250932, 0.260753, 0.280395, 0.307754, 0.353001, 0.428764, 0.555036, 0.765488", \
            "0.255768, 0.262466, 0.267809, 0.27763, 0.297272, 0.324631, 0.369878, 0.445641, 0.571913, 0.782365", \
            "0.270861, 0.277583, 0.282943, 0.292764, 0.312407, 0.339766, 0.385013, 0.460776, 0.587047, 0.7975", \
            "0.284611, 0.291356, 0.296736, 0.306558, 0.326201, 0.353559, 0.398807, 0.47457, 0.600841, 0.811294", \
            "0.297284, 0.304056, 0.309456, 0.319279, 0.338922, 0.36628, 0.411528, 0.487291, 0.613562, 0.824015", \
            "0.32011, 0.326936, 0.332381, 0.342208, 0.36185, 0.389209, 0.434457, 0.51022, 0.636491, 0.846944", \
            "0.340349, 0.347234, 0.352725, 0.362559, 0.382202, 0.40956, 0.454808, 0.530571, 0.656842, 0.867295", \
            "0.375305, 0.382312, 0.387901, 0.397757, 0.417399, 0.444758, 0.490005, 0.565768, 0.69204, 0.902493" \
          );
        }
        rise_transition (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126889, 0.0184086, 0.0246089, 0.0378003, 0.0657177, 0.105668, 0.171757, 0.282418, 0.466853, 0.774245", \
            "0.0126667, 0.018388, 0.0245921, 0.0377895, 0.0657164, 0.105668, 0.171757, 0.282418, 0.466853, 0.774245", \
            "0.0126526, 0.018375, 0.0245815, 0.0377828, 0.0657157, 0.105668, 0.171757, 0.282418, 0.466853, 0.774245", \
            "0.0126357, 0.0183593, 0.0245685, 0.0377745, 0.065715, 0.105668, 0.171757, 0.282418, 0.466853, 0.774245", \
            "0.012627, 0.018351, 0.0245617, 0.0377702, 0.0657148, 0.105668, 0.171757, 0.282418, 0.466853, 0.774245", \
            "0.0126233, 0.0183472, 0.0245585, 0.0377682, 0.0657149, 0.105668, 0.171757, 0.282418, 0.466853, 0.774245", \
            "0.0126258, 0.0183481, 0.024559, 0.0377686, 0.0657159, 0.105669, 0.171758, 0.282418, 0.466854, 0.774246", \
            "0.0126375, 0.0183571, 0.0245659, 0.037773, 0.0657176, 0.10567, 0.171758, 0.282419, 0.466854, 0.774246", \
            "0.012656, 0.0183717, 0.0245774, 0.0377804, 0.0657199, 0.105671, 0.171759, 0.282419, 0.466854, 0.774246", \
            "0.0126799, 0.0183909, 0.0245925, 0.0377901, 0.0657228, 0.105672, 0.17176, 0.28242, 0.466854, 0.774246", \
            "0.0127411, 0.0184404, 0.0246315, 0.0378151, 0.0657303, 0.105676, 0.171762, 0.282421, 0.466855, 0.774247", \
            "0.0128171, 0.0185018, 0.02468, 0.0378464, 0.0657399, 0.105681, 0.171765, 0.282423, 0.466856, 0.774247", \
            "0.0129056, 0.0185734, 0.0247365, 0.037883, 0.0657517, 0.105686, 0.171768, 0.282425, 0.466858, 0.774248", \
            "0.0130054, 0.0186541, 0.0248003, 0.0379244, 0.0657656, 0.105693, 0.171772, 0.282427, 0.466859, 0.774249", \
            "0.0131153, 0.0187431, 0.0248707, 0.0379703, 0.0657816, 0.1057, 0.171777, 0.28243, 0.466861, 0.77425", \
            "0.0133626, 0.0189439, 0.0250296, 0.0380745, 0.0658203, 0.105719, 0.171788, 0.282437, 0.466865, 0.774252", \
            "0.013643, 0.0191725, 0.0252109, 0.0381945, 0.0658676, 0.105741, 0.171802, 0.282445, 0.46687, 0.774255", \
            "0.0142893, 0.0197042, 0.0256349, 0.0384783, 0.0659886, 0.105797, 0.171837, 0.282467, 0.466883, 0.774263" \
          );
        }
        cell_fall (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109881, 0.115602, 0.120605, 0.12944, 0.145904, 0.168834, 0.206756, 0.270254, 0.376085, 0.552469", \
            "0.118164, 0.123874, 0.128867, 0.137684, 0.154147, 0.177077, 0.214999, 0.278498, 0.384328, 0.560713", \
            "0.12526, 0.130961, 0.135947, 0.144751, 0.161214, 0.184144, 0.222066, 0.285565, 0.391395, 0.567779", \
            "0.137226, 0.142915, 0.147889, 0.156674, 0.173136, 0.196066, 0.233989, 0.297487, 0.403318, 0.579702", \
            "0.147205, 0.152884, 0.157851, 0.16662, 0.183082, 0.206012, 0.243935, 0.307433, 0.413264, 0.589648", \
            "0.155932, 0.161603, 0.166562, 0.175319, 0.191782, 0.214712, 0.252634, 0.316133, 0.421963, 0.598347", \
            "0.170915, 0.176573, 0.181521, 0.190258, 0.206721, 0.229651, 0.267573, 0.331072, 0.436902, 0.613287", \
            "0.183599, 0.189246, 0.194185, 0.202907, 0.21937, 0.242299, 0.280222, 0.34372, 0.449551, 0.625935", \
            "0.194719, 0.200358, 0.205289, 0.213998, 0.230461, 0.253391, 0.291313, 0.354812, 0.460642, 0.637026", \
            "0.204659, 0.21029, 0.215214, 0.223913, 0.240376, 0.263306, 0.301228, 0.364727, 0.470557, 0.646941", \
            "0.22195, 0.227569, 0.232483, 0.241165, 0.257628, 0.280558, 0.31848, 0.381979, 0.487809, 0.664193", \
            "0.23672, 0.24233, 0.247236, 0.255905, 0.272368, 0.295298, 0.33322, 0.396719, 0.502549, 0.678933", \
            "0.24967, 0.255273, 0.260172, 0.268831, 0.285294, 0.308224, 0.346146, 0.409645, 0.515475, 0.691859", \
            "0.261219, 0.266815, 0.271709, 0.28036, 0.296823, 0.319753, 0.357675, 0.421174, 0.527004, 0.703388", \
            "0.271645, 0.277236, 0.282126, 0.290771, 0.307233, 0.330163, 0.368086, 0.431584, 0.537415, 0.713799", \
            "0.289867, 0.295452, 0.300336, 0.308972, 0.325434, 0.348364, 0.386287, 0.449785, 0.555616, 0.732", \
            "0.305391, 0.310972, 0.315853, 0.324483, 0.340946, 0.363876, 0.401798, 0.465297, 0.571127, 0.747511", \
            "0.330676, 0.336255, 0.341134, 0.349761, 0.366224, 0.389154, 0.427077, 0.490575, 0.596405, 0.77279" \
          );
        }
        fall_transition (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0104285, 0.0158764, 0.0209518, 0.0314617, 0.0532573, 0.0845139, 0.137041, 0.225038, 0.371702, 0.61614", \
            "0.0104079, 0.0158449, 0.0209226, 0.0314379, 0.0532429, 0.0845106, 0.137041, 0.225038, 0.371702, 0.61614", \
            "0.0103927, 0.0158218, 0.0209013, 0.0314206, 0.0532324, 0.0845084, 0.137041, 0.225038, 0.371702, 0.61614", \
            "0.0103698, 0.0157867, 0.0208692, 0.0313945, 0.0532167, 0.0845052, 0.137041, 0.225038, 0.371702, 0.61614", \
            "0.0103524, 0.0157599, 0.0208448, 0.0313748, 0.0532049, 0.0845029, 0.137041, 0.225038, 0.371702, 0.61614", \
            "0.0103381, 0.0157377, 0.0208248, 0.0313585, 0.0531952, 0.0845012, 0.137041, 0.225038, 0.371702, 0.61614", \
            "0.0103155, 0.0157024, 0.0207928, 0.0313326, 0.0531798, 0.0844986, 0.137041, 0.225039, 0.371702, 0.61614", \
            "0.0102983, 0.015675, 0.0207679, 0.0313123, 0.0531679, 0.0844969, 0.137041, 0.225039, 0.371702, 0.61614", \
            "0.0102847, 0.0156528, 0.0207477, 0.0312959, 0.0531583, 0.0844957, 0.137041, 0.225039, 0.371702, 0.61614", \
            "0.0102741, 0.0156345, 0.020731, 0.0312823, 0.0531504, 0.0844949, 0.137041, 0.225039, 0.371702, 0.61614", \
            "0.0102592, 0.0156068, 0.0207054, 0.0312612, 0.0531382, 0.084494, 0.137042, 0.225039, 0.371702, 0.61614", \
            "0.0102513, 0.0155877, 0.0206873, 0.0312461, 0.0531295, 0.0844939, 0.137042, 0.22504, 0.371702, 0.61614", \
            "0.0102488, 0.0155751, 0.020675, 0.0312355, 0.0531235, 0.0844944, 0.137043, 0.22504, 0.371703, 0.616141", \
            "0.0102509, 0.0155679, 0.0206672, 0.0312283, 0.0531195, 0.0844954, 0.137044, 0.225041, 0.371703, 0.616141", \
            "0.0102572, 0.0155651, 0.0206633, 0.0312242, 0.0531172, 0.0844968, 0.137045, 0.225041, 0.371703, 0.616141", \
            "0.0102806, 0.0155707, 0.0206649, 0.031223, 0.0531169, 0.0845005, 0.137048, 0.225043, 0.371704, 0.616142", \
            "0.0103168, 0.015589, 0.0206771, 0.0312299, 0.053121, 0.0845055, 0.137051, 0.225045, 0.371705, 0.616142", \
            "0.0104227, 0.0156566, 0.0207274, 0.0312626, 0.0531404, 0.0845188, 0.13706, 0.22505, 0.371709, 0.616144" \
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
            "0.0841677, 0.0932341, 0.101088, 0.114847, 0.138236, 0.166406, 0.211845, 0.287929, 0.414736, 0.62608", \
            "0.0913179, 0.100374, 0.10822, 0.121964, 0.145327, 0.17348, 0.218919, 0.295003, 0.421809, 0.633154", \
            "0.0978489, 0.106898, 0.114738, 0.12847, 0.151815, 0.179955, 0.225394, 0.301478, 0.428284, 0.639628", \
            "0.109496, 0.118534, 0.126364, 0.14008, 0.163396, 0.191517, 0.236956, 0.31304, 0.439846, 0.65119", \
            "0.119649, 0.128679, 0.136502, 0.150205, 0.1735, 0.201606, 0.247045, 0.323129, 0.449935, 0.66128", \
            "0.128756, 0.137779, 0.145596, 0.159288, 0.182566, 0.210659, 0.256098, 0.332182, 0.458989, 0.670333", \
            "0.144713, 0.153725, 0.161532, 0.175207, 0.198455, 0.22653, 0.271969, 0.348053, 0.47486, 0.686204", \
            "0.158398, 0.167401, 0.1752, 0.188862, 0.212087, 0.240147, 0.285586, 0.36167, 0.488477, 0.699821", \
            "0.170446, 0.179441, 0.187234, 0.200885, 0.224091, 0.252139, 0.297578, 0.373662, 0.500469, 0.711813", \
            "0.181208, 0.190197, 0.197984, 0.211626, 0.234816, 0.262854, 0.308293, 0.384377, 0.511183, 0.722527", \
            "0.199818, 0.208797, 0.216576, 0.230202, 0.253366, 0.281388, 0.326827, 0.402911, 0.529717, 0.741062", \
            "0.215512, 0.224483, 0.232255, 0.24587, 0.269014, 0.297023, 0.342462, 0.418546, 0.545352, 0.756697", \
            "0.229048, 0.238013, 0.24578, 0.259385, 0.282513, 0.310513, 0.355952, 0.432036, 0.558842, 0.770186", \
            "0.240895, 0.249856, 0.257618, 0.271216, 0.294332, 0.322324, 0.367763, 0.443847, 0.570653, 0.781997", \
            "0.251375, 0.260332, 0.268091, 0.281683, 0.304789, 0.332775, 0.378214, 0.454298, 0.581104, 0.792449", \
            "0.269096, 0.278047, 0.285802, 0.299385, 0.322477, 0.350455, 0.395894, 0.471978, 0.598785, 0.810129", \
            "0.28346, 0.292408, 0.30016, 0.313739, 0.336824, 0.364797, 0.410236, 0.48632, 0.613126, 0.824471", \
            "0.30494, 0.313888, 0.321639, 0.335217, 0.358299, 0.386271, 0.43171, 0.507794, 0.634601, 0.845945" \
          );
        }
        rise_transition (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171294, 0.0259777, 0.0336431, 0.0470704, 0.0726699, 0.109887, 0.173515, 0.283123, 0.467751, 0.775463", \
            "0.0171108, 0.0259494, 0.0336065, 0.0470191, 0.072626, 0.109854, 0.173496, 0.283123, 0.467751, 0.775463", \
            "0.0170972, 0.0259287, 0.0335796, 0.0469815, 0.072594, 0.109829, 0.173482, 0.283123, 0.467751, 0.775463", \
            "0.0170768, 0.0258975, 0.0335391, 0.0469247, 0.0725457, 0.109792, 0.17346, 0.283123, 0.467751, 0.775463", \
            "0.0170615, 0.0258738, 0.0335082, 0.0468813, 0.0725089, 0.109763, 0.173444, 0.283123, 0.467751, 0.775463", \
            "0.0170491, 0.0258544, 0.0334828, 0.0468455, 0.0724786, 0.10974, 0.173431, 0.283123, 0.467751, 0.775463", \
            "0.01703, 0.0258236, 0.0334422, 0.0467879, 0.0724302, 0.109703, 0.17341, 0.283123, 0.467751, 0.775463", \
            "0.0170159, 0.0257999, 0.0334106, 0.0467428, 0.0723922, 0.109674, 0.173394, 0.283123, 0.467751, 0.775463", \
            "0.0170056, 0.0257812, 0.0333851, 0.0467059, 0.0723611, 0.10965, 0.17338, 0.283124, 0.467751, 0.775463", \
            "0.0169981, 0.0257661, 0.0333641, 0.0466751, 0.0723351, 0.10963, 0.173369, 0.283124, 0.467751, 0.775463", \
            "0.0169898, 0.0257444, 0.0333322, 0.046627, 0.0722943, 0.109599, 0.173352, 0.283125, 0.467752, 0.775464", \
            "0.016989, 0.0257312, 0.0333104, 0.0465921, 0.0722642, 0.109575, 0.173339, 0.283125, 0.467752, 0.775464", \
            "0.0169942, 0.0257247, 0.0332962, 0.0465668, 0.0722419, 0.109558, 0.17333, 0.283126, 0.467753, 0.775464", \
            "0.0170048, 0.0257239, 0.0332883, 0.0465491, 0.0722258, 0.109545, 0.173323, 0.283128, 0.467753, 0.775465", \
            "0.0170203, 0.0257279, 0.0332856, 0.0465377, 0.0722147, 0.109536, 0.173318, 0.283129, 0.467754, 0.775465", \
            "0.0170645, 0.0257485, 0.0332935, 0.0465302, 0.0722048, 0.109527, 0.173314, 0.283132, 0.467756, 0.775466", \
            "0.0171249, 0.0257839, 0.0333165, 0.0465394, 0.0722078, 0.109528, 0.173315, 0.283136, 0.467759, 0.775468", \
            "0.0172899, 0.0258924, 0.0333994, 0.0465968, 0.0722441, 0.109552, 0.17333, 0.283146, 0.467765, 0.775472" \
          );
        }
        cell_fall (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0909754, 0.101834, 0.110853, 0.126034, 0.150581, 0.1784, 0.2172, 0.280526, 0.386068, 0.561971", \
            "0.0977952, 0.108635, 0.117638, 0.132793, 0.157296, 0.185067, 0.223834, 0.287159, 0.392701, 0.568604", \
            "0.104181, 0.115008, 0.124001, 0.139138, 0.163613, 0.191351, 0.230095, 0.293421, 0.398963, 0.574866", \
            "0.115879, 0.126689, 0.135668, 0.150781, 0.175218, 0.202913, 0.241628, 0.304954, 0.410496, 0.586399", \
            "0.126349, 0.137148, 0.146118, 0.161216, 0.185629, 0.213296, 0.251994, 0.315319, 0.420861, 0.596764", \
            "0.135919, 0.146711, 0.155675, 0.170763, 0.19516, 0.222809, 0.261494, 0.324819, 0.430361, 0.606265", \
            "0.153034, 0.163818, 0.172776, 0.187853, 0.212232, 0.239861, 0.278532, 0.341858, 0.4474, 0.623303", \
            "0.168012, 0.178794, 0.18775, 0.202824, 0.227197, 0.25482, 0.293488, 0.356814, 0.462356, 0.638259", \
            "0.181395, 0.192179, 0.201136, 0.216212, 0.240589, 0.268216, 0.306886, 0.370212, 0.475754, 0.651657", \
            "0.193494, 0.204281, 0.213242, 0.228324, 0.25271, 0.280348, 0.319025, 0.382351, 0.487893, 0.663796", \
            "0.214713, 0.225515, 0.234487, 0.249589, 0.274007, 0.301681, 0.340382, 0.403708, 0.50925, 0.685153", \
            "0.232892, 0.243713, 0.252701, 0.26783, 0.292293, 0.320017, 0.358752, 0.422077, 0.527619, 0.703523", \
            "0.248784, 0.259628, 0.268636, 0.283798, 0.308314, 0.336098, 0.374874, 0.438199, 0.543741, 0.719645", \
            "0.262866, 0.273737, 0.282767, 0.297966, 0.322541, 0.350392, 0.389216, 0.452541, 0.558083, 0.733986", \
            "0.275471, 0.28637, 0.295424, 0.310662, 0.335302, 0.363227, 0.402103, 0.465428, 0.57097, 0.746873", \
            "0.297148, 0.30811, 0.317216, 0.332541, 0.357321, 0.385405, 0.424401, 0.487726, 0.593268, 0.769171", \
            "0.315139, 0.326168, 0.335329, 0.350749, 0.375681, 0.403937, 0.443068, 0.506394, 0.611936, 0.787839", \
            "0.343093, 0.354266, 0.363547, 0.379168, 0.404426, 0.433051, 0.4725, 0.535825, 0.641368, 0.817271" \
          );
        }
        fall_transition (delay_template_18x10) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.10745, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208783, 0.0295514, 0.0367557, 0.0488816, 0.0686214, 0.0957972, 0.143601, 0.227684, 0.373364, 0.618803", \
            "0.0208436, 0.029501, 0.0366925, 0.0487969, 0.068513, 0.0957059, 0.143533, 0.227649, 0.373364, 0.618803", \
            "0.0208224, 0.0294687, 0.0366514, 0.0487412, 0.0684414, 0.0956456, 0.143488, 0.227625, 0.373364, 0.618803", \
            "0.0208, 0.0294299, 0.0366, 0.0486696, 0.0683484, 0.0955671, 0.143429, 0.227595, 0.373365, 0.618804", \
            "0.0207944, 0.0294114, 0.0365723, 0.0486278, 0.0682921, 0.0955192, 0.143394, 0.227577, 0.373366, 0.618804", \
            "0.0208005, 0.0294059, 0.0365593, 0.048604, 0.0682574, 0.0954892, 0.143371, 0.227565, 0.373367, 0.618805", \
            "0.0208404, 0.0294235, 0.036564, 0.0485922, 0.0682296, 0.0954638, 0.143352, 0.227556, 0.37337, 0.618807", \
            "0.020911, 0.0294705, 0.0365992, 0.0486143, 0.0682398, 0.0954695, 0.143355, 0.227559, 0.373374, 0.618809", \
            "0.0210086, 0.0295418, 0.0366584, 0.0486618, 0.0682773, 0.0954974, 0.143374, 0.22757, 0.373379, 0.618812", \
            "0.0211307, 0.0296344, 0.036738, 0.0487299, 0.0683362, 0.0955425, 0.143405, 0.227588, 0.373386, 0.618816", \
            "0.0214423, 0.0298763, 0.0369502, 0.0489176, 0.0685049, 0.0956732, 0.143497, 0.227641, 0.373402, 0.618826", \
            "0.021836, 0.0301862, 0.0372242, 0.0491628, 0.0687287, 0.0958475, 0.14362, 0.227711, 0.373423, 0.618838", \
            "0.0223051, 0.030558, 0.0375538, 0.049458, 0.0689986, 0.0960579, 0.143769, 0.227796, 0.373448, 0.618854", \
            "0.0228431, 0.0309871, 0.0379343, 0.0497981, 0.069309, 0.0963001, 0.143941, 0.227895, 0.373478, 0.618872", \
            "0.0234444, 0.0314697, 0.0383623, 0.0501796, 0.0696562, 0.0965709, 0.144133, 0.228006, 0.373512, 0.618892", \
            "0.0248149, 0.0325811, 0.0393494, 0.0510556, 0.0704502, 0.0971905, 0.144574, 0.228263, 0.373594, 0.618942", \
            "0.0263772, 0.0338672, 0.0404947, 0.0520686, 0.0713644, 0.0979048, 0.145082, 0.228564, 0.373693, 0.619002", \
            "0.0299469, 0.036877, 0.0431938, 0.0544536, 0.0735112, 0.0995882, 0.146287, 0.22929, 0.373947, 0.619155" \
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
