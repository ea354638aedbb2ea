/* probe library of tests/test_views.py with a latch, corner typ */
library (views_latch_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (IOVDD, 3.3);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  default_max_transition : 2;
  lu_table_template (kite_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3");
    index_2 ("0.002, 0.01, 0.03");
  }
  power_lut_template (kite_energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3");
    index_2 ("0.002, 0.01, 0.03");
  }
  lu_table_template (kite_constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.3, 2.0");
    index_2 ("0.02, 0.3, 2.0");
  }
  lu_table_template (kite_width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.3, 2.0");
  }
  cell (iso_latch_x1) {
    area : 907.2;
    dont_use : true;
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (IOVDD) {
      voltage_name : IOVDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!A & !ISO_N & !X";
      related_pg_pin : VDD;
      value : 201;
    }
    leakage_power () {
      when : "!A & !ISO_N & X";
      related_pg_pin : VDD;
      value : 211;
    }
    leakage_power () {
      when : "!A & ISO_N & !X";
      related_pg_pin : VDD;
      value : 221;
    }
    leakage_power () {
      when : "A & !ISO_N & !X";
      related_pg_pin : VDD;
      value : 231;
    }
    leakage_power () {
      when : "A & !ISO_N & X";
      related_pg_pin : VDD;
      value : 241;
    }
    leakage_power () {
      when : "A & ISO_N & X";
      related_pg_pin : VDD;
      value : 251;
    }
    latch (IQ, IQN) {
      enable : "ISO_N";
      data_in : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0014;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "ISO_N";
        timing_type : setup_falling;
        rise_constraint (kite_constraint_3x3) {
          values ( \
            "1.100, 1.101, 1.102", \
            "1.110, 1.111, 1.112", \
            "1.120, 1.121, 1.122" \
          );
        }
        fall_constraint (kite_constraint_3x3) {
          values ( \
            "1.200, 1.201, 1.202", \
            "1.210, 1.211, 1.212", \
            "1.220, 1.221, 1.222" \
          );
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_type : hold_falling;
        rise_constraint (kite_constraint_3x3) {
          values ( \
            "-1.300, -1.301, -1.302", \
            "-1.310, -1.311, -1.312", \
            "-1.320, -1.321, -1.322" \
          );
        }
        fall_constraint (kite_constraint_3x3) {
          values ( \
            "-1.400, -1.401, -1.402", \
            "-1.410, -1.411, -1.412", \
            "-1.420, -1.421, -1.422" \
          );
        }
      }
    }
    pin (ISO_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015;
      isolation_cell_enable_pin : true;
      timing () {
        related_pin : "ISO_N";
        timing_type : min_pulse_width;
        rise_constraint (kite_width_3) {
          values ("1.500, 1.501, 1.502");
        }
      }
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_3x3) {
          values ( \
            "1.100, 1.101, 1.102", \
            "1.110, 1.111, 1.112", \
            "1.120, 1.121, 1.122" \
          );
        }
        cell_fall (kite_3x3) {
          values ( \
            "1.200, 1.201, 1.202", \
            "1.210, 1.211, 1.212", \
            "1.220, 1.221, 1.222" \
          );
        }
        rise_transition (kite_3x3) {
          values ( \
            "1.300, 1.301, 1.302", \
            "1.310, 1.311, 1.312", \
            "1.320, 1.321, 1.322" \
          );
        }
        fall_transition (kite_3x3) {
          values ( \
            "1.400, 1.401, 1.402", \
            "1.410, 1.411, 1.412", \
            "1.420, 1.421, 1.422" \
          );
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (kite_3x3) {
          values ( \
            "1.500, 1.501, 1.502", \
            "1.510, 1.511, 1.512", \
            "1.520, 1.521, 1.522" \
          );
        }
        cell_fall (kite_3x3) {
          values ( \
            "1.600, 1.601, 1.602", \
            "1.610, 1.611, 1.612", \
            "1.620, 1.621, 1.622" \
          );
        }
        rise_transition (kite_3x3) {
          values ( \
            "1.700, 1.701, 1.702", \
            "1.710, 1.711, 1.712", \
            "1.720, 1.721, 1.722" \
          );
        }
        fall_transition (kite_3x3) {
          values ( \
            "1.800, 1.801, 1.802", \
            "1.810, 1.811, 1.812", \
            "1.820, 1.821, 1.822" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_3x3) {
          values ( \
            "1.100, 1.101, 1.102", \
            "1.110, 1.111, 1.112", \
            "1.120, 1.121, 1.122" \
          );
        }
        fall_power (kite_energy_3x3) {
          values ( \
            "1.200, 1.201, 1.202", \
            "1.210, 1.211, 1.212", \
            "1.220, 1.221, 1.222" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : VDD;
        rise_power (kite_energy_3x3) {
          values ( \
            "1.300, 1.301, 1.302", \
            "1.310, 1.311, 1.312", \
            "1.320, 1.321, 1.322" \
          );
        }
        fall_power (kite_energy_3x3) {
          values ( \
            "1.400, 1.401, 1.402", \
            "1.410, 1.411, 1.412", \
            "1.420, 1.421, 1.422" \
          );
        }
      }
    }
  }
}
