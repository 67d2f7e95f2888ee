library (busarc_units) {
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
  operating_conditions (busarc_units_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : busarc_units_typ;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.4851, 2.5074");
    index_2 ("0.001, 0.0122, 0.108, 0.3");
  }
  cell (units_dfrbp_1) {
    area : 52.6176;
    pin (CLK) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_4x4) {
          values ( \
            "0.17801, 0.22393, 0.61671, 1.4039", \
            "0.19439, 0.24031, 0.63309, 1.4203", \
            "0.27597, 0.32189, 0.71467, 1.5019", \
            "0.70065, 0.74657, 1.1394, 1.9266" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
            "0.02823, 0.10999, 0.80933, 2.2109", \
            "0.03213, 0.11389, 0.81323, 2.2148", \
            "0.051555, 0.13332, 0.83266, 2.2343", \
            "0.15267, 0.23443, 0.93377, 2.3354" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
            "0.18673, 0.22257, 0.52913, 1.1435", \
            "0.20155, 0.23739, 0.54395, 1.1584", \
            "0.27537, 0.31121, 0.61777, 1.2322", \
            "0.65961, 0.69545, 1.002, 1.6164" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "0.023844, 0.080964, 0.56954, 1.5487", \
            "0.026964, 0.084084, 0.57266, 1.5519", \
            "0.042504, 0.099624, 0.5882, 1.5674", \
            "0.1234, 0.18052, 0.6691, 1.6483" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_4x4) {
          index_2 ("0.001, 0.0234, 0.6");
          values ( \
            "0.21801, 0.30985, 2.6739", \
            "0.23439, 0.32623, 2.6903", \
            "0.31597, 0.40781, 2.7719", \
            "0.74065, 0.83249, 3.1966" \
          );
        }
        rise_transition (delay_4x4) {
          index_2 ("0.001, 0.0234, 0.6");
          values ( \
            "0.02823, 0.19175, 4.4009", \
            "0.03213, 0.19565, 4.4048", \
            "0.051555, 0.21508, 4.4243", \
            "0.15267, 0.31619, 4.5254" \
          );
        }
        cell_fall (delay_4x4) {
          index_2 ("0.001, 0.0234, 0.6");
          values ( \
            "0.22673, 0.29841, 2.1435", \
            "0.24155, 0.31323, 2.1584", \
            "0.31537, 0.38705, 2.2322", \
            "0.69961, 0.77129, 2.6164" \
          );
        }
        fall_transition (delay_4x4) {
          index_2 ("0.001, 0.0234, 0.6");
          values ( \
            "0.023844, 0.13808, 3.0787", \
            "0.026964, 0.1412, 3.0819", \
            "0.042504, 0.15674, 3.0974", \
            "0.1234, 0.23764, 3.1783" \
          );
        }
      }
    }
  }
}
