library (paths_small) {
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
  operating_conditions (paths_small_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : paths_small_typ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (sg13g2_dfrbp_1) {
    area : 50;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0023;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.100, 0.150, 0.300", "0.120, 0.175, 0.330", "0.200, 0.260, 0.420");
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.060, 0.220", "0.030, 0.068, 0.230", "0.080, 0.110, 0.260");
        }
        cell_fall (delay_3x3) {
          values ("0.090, 0.130, 0.270", "0.110, 0.152, 0.296", "0.180, 0.230, 0.380");
        }
        fall_transition (delay_3x3) {
          values ("0.018, 0.050, 0.200", "0.026, 0.058, 0.210", "0.070, 0.100, 0.240");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.140, 0.190, 0.340", "0.160, 0.215, 0.370", "0.240, 0.300, 0.460");
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.060, 0.220", "0.030, 0.068, 0.230", "0.080, 0.110, 0.260");
        }
        cell_fall (delay_3x3) {
          values ("0.130, 0.170, 0.310", "0.150, 0.192, 0.336", "0.220, 0.270, 0.420");
        }
        fall_transition (delay_3x3) {
          values ("0.018, 0.050, 0.200", "0.026, 0.058, 0.210", "0.070, 0.100, 0.240");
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
