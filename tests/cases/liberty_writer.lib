library (busarc_golden) {
  /*
    Tables made up for the writer test.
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
  operating_conditions (busarc_golden_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : busarc_golden_typ;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.2");
    index_2 ("0.001, 0.1");
  }
  cell (golden_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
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
        cell_rise (delay_template_2x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.151, 0.1735, 0.40225", \
            "0.18, 0.2025, 0.431" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.021, 0.052, 0.388", \
            "0.035, 0.0605, 0.39" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.162, 0.181, 0.36075", \
            "0.1905, 0.209, 0.389" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.018, 0.04, 0.27", \
            "0.03, 0.0475, 0.272" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.002, 0.0023);
      fall_capacitance : 0.0019;
      fall_capacitance_range (0.0017, 0.002);
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015;
      rise_capacitance : 0.0014;
      rise_capacitance_range (0.0013, 0.0016);
      fall_capacitance : 0.0016;
      fall_capacitance_range (0.0014, 0.0017);
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0029, 0.0032);
      fall_capacitance : 0.003;
      fall_capacitance_range (0.0028, 0.0031);
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
  cell (golden_dlhq_1) {
    area : 38.1024;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.12, 0.35", \
            "0.141, 0.371" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.02, 0.38", \
            "0.031, 0.382" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.13, 0.33", \
            "0.152, 0.352" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.017, 0.265", \
            "0.028, 0.268" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016;
      rise_capacitance : 0.0016;
      rise_capacitance_range (0.0015, 0.0018);
      fall_capacitance : 0.0016;
      fall_capacitance_range (0.0014, 0.0017);
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      rise_capacitance_range (0.0018, 0.0021);
      fall_capacitance : 0.0017;
      fall_capacitance_range (0.0015, 0.0018);
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
  cell (golden_slgcp_1) {
    area : 34.4736;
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
      capacitance : 0.0024;
      rise_capacitance : 0.0025;
      rise_capacitance_range (0.0024, 0.0027);
      fall_capacitance : 0.0023;
      fall_capacitance_range (0.0021, 0.0024);
      clock_gate_clock_pin : true;
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012;
      rise_capacitance : 0.0012;
      rise_capacitance_range (0.0011, 0.0014);
      fall_capacitance : 0.0012;
      fall_capacitance_range (0.001, 0.0013);
      clock_gate_enable_pin : true;
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0013;
      rise_capacitance : 0.0013;
      rise_capacitance_range (0.0012, 0.0015);
      fall_capacitance : 0.0013;
      fall_capacitance_range (0.0011, 0.0014);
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
        cell_rise (delay_template_3x2) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.06, 0.29", \
            "0.066, 0.296", \
            "0.075, 0.305" \
          );
        }
        rise_transition (delay_template_3x2) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.015, 0.37", \
            "0.022, 0.371", \
            "0.03, 0.373" \
          );
        }
        cell_fall (delay_template_3x2) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.058, 0.25", \
            "0.064, 0.256", \
            "0.073, 0.265" \
          );
        }
        fall_transition (delay_template_3x2) {
          index_1 ("0.02, 0.1, 0.2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.012, 0.255", \
            "0.019, 0.257", \
            "0.027, 0.26" \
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
