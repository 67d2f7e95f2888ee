library (busarc_units) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1nA";
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1fW";
  capacitive_load_unit (1, ff);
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
  nom_voltage : 1200;
  operating_conditions (busarc_units_typ) {
    process : 1;
    temperature : 25;
    voltage : 1200;
  }
  default_operating_conditions : busarc_units_typ;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 485.1, 2507.4");
    index_2 ("1, 12.2, 108, 300");
  }
  cell (units_dfrbp_1) {
    area : 52.6176;
    pin (CLK) {
      direction : input;
      capacitance : 1.9;
    }
    pin (D) {
      direction : input;
      capacitance : 1.6;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 2.7;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 300;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_4x4) {
          values ( \
            "178.01, 223.93, 616.71, 1403.9", \
            "194.39, 240.31, 633.09, 1420.3", \
            "275.97, 321.89, 714.67, 1501.9", \
            "700.65, 746.57, 1139.4, 1926.6" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
            "28.23, 109.99, 809.33, 2210.9", \
            "32.13, 113.89, 813.23, 2214.8", \
            "51.555, 133.32, 832.66, 2234.3", \
            "152.67, 234.43, 933.77, 2335.4" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
            "186.73, 222.57, 529.13, 1143.5", \
            "201.55, 237.39, 543.95, 1158.4", \
            "275.37, 311.21, 617.77, 1232.2", \
            "659.61, 695.45, 1002, 1616.4" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "23.844, 80.964, 569.54, 1548.7", \
            "26.964, 84.084, 572.66, 1551.9", \
            "42.504, 99.624, 588.2, 1567.4", \
            "123.4, 180.52, 669.1, 1648.3" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 600;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_4x4) {
          index_2 ("1, 23.4, 600");
          values ( \
            "218.01, 309.85, 2673.9", \
            "234.39, 326.23, 2690.3", \
            "315.97, 407.81, 2771.9", \
            "740.65, 832.49, 3196.6" \
          );
        }
        rise_transition (delay_4x4) {
          index_2 ("1, 23.4, 600");
          values ( \
            "28.23, 191.75, 4400.9", \
            "32.13, 195.65, 4404.8", \
            "51.555, 215.08, 4424.3", \
            "152.67, 316.19, 4525.4" \
          );
        }
        cell_fall (delay_4x4) {
          index_2 ("1, 23.4, 600");
          values ( \
            "226.73, 298.41, 2143.5", \
            "241.55, 313.23, 2158.4", \
            "315.37, 387.05, 2232.2", \
            "699.61, 771.29, 2616.4" \
          );
        }
        fall_transition (delay_4x4) {
          index_2 ("1, 23.4, 600");
          values ( \
            "23.844, 138.08, 3078.7", \
            "26.964, 141.2, 3081.9", \
            "42.504, 156.74, 3097.4", \
            "123.4, 237.64, 3178.3" \
          );
        }
      }
    }
  }
}
