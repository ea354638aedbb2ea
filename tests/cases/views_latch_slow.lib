/* probe library of tests/test_views.py with a latch, corner slow */
library (views_latch_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.08);
  voltage_map (IOVDD, 3.0);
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
      value : 202;
    }
    leakage_power () {
      when : "!A & !ISO_N & X";
      related_pg_pin : VDD;
      value : 212;
    }
    leakage_power () {
      when : "!A & ISO_N & !X";
      related_pg_pin : VDD;
      value : 222;
    }
    leakage_power () {
      when : "A & !ISO_N & !X";
      related_pg_pin : VDD;
      value : 232;
    }
    leakage_power () {
      when : "A & !ISO_N & X";
      related_pg_pin : VDD;
      value : 242;
    }
    leakage_power () {
      when : "A & ISO_N & X";
      related_pg_pin : VDD;
      value : 252;
    }
    latch (IQ, IQN) {
      enable : "ISO_N";
      data_in : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0024;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "ISO_N";
        timing_type : setup_falling;
        rise_constraint (kite_constraint_3x3) {
          values ( \
            "2.100, 2.101, 2.102", \
            "2.110, 2.111, 2.112", \
            "2.120, 2.121, 2.122" \
          );
        }
        fall_constraint (kite_constraint_3x3) {
          values ( \
            "2.200, 2.201, 2.202", \
            "2.210, 2.211, 2.212", \
            "2.220, 2.221, 2.222" \
          );
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_type : hold_falling;
        rise_constraint (kite_constraint_3x3) {
          values ( \
            "-2.300, -2.301, -2.302", \
            "-2.310, -2.311, -2.312", \
            "-2.320, -2.321, -2.322" \
          );
        }
        fall_constraint (kite_constraint_3x3) {
          values ( \
            "-2.400, -2.401, -2.402", \
            "-2.410, -2.411, -2.412", \
            "-2.420, -2.421, -2.422" \
          );
        }
      }
    }
    pin (ISO_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0025;
      isolation_cell_enable_pin : true;
      timing () {
        related_pin : "ISO_N";
        timing_type : min_pulse_width;
        rise_constraint (kite_width_3) {
          values ("2.500, 2.501, 2.502");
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
            "2.100, 2.101, 2.102", \
            "2.110, 2.111, 2.112", \
            "2.120, 2.121, 2.122" \
          );
        }
        cell_fall (kite_3x3) {
          values ( \
            "2.200, 2.201, 2.202", \
            "2.210, 2.211, 2.212", \
            "2.220, 2.221, 2.222" \
          );
        }
        rise_transition (kite_3x3) {
          values ( \
            "2.300, 2.301, 2.302", \
            "2.310, 2.311, 2.312", \
            "2.320, 2.321, 2.322" \
          );
        }
        fall_transition (kite_3x3) {
          values ( \
            "2.400, 2.401, 2.402", \
            "2.410, 2.411, 2.412", \
            "2.420, 2.421, 2.422" \
          );
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (kite_3x3) {
          values ( \
            "2.500, 2.501, 2.502", \
            "2.510, 2.511, 2.512", \
            "2.520, 2.521, 2.522" \
          );
        }
        cell_fall (kite_3x3) {
          values ( \
            "2.600, 2.601, 2.602", \
            "2.610, 2.611, 2.612", \
            "2.620, 2.621, 2.622" \
          );
        }
        rise_transition (kite_3x3) {
          values ( \
            "2.700, 2.701, 2.702", \
            "2.710, 2.711, 2.712", \
            "2.720, 2.721, 2.722" \
          );
        }
        fall_transition (kite_3x3) {
          values ( \
            "2.800, 2.801, 2.802", \
            "2.810, 2.811, 2.812", \
            "2.820, 2.821, 2.822" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_3x3) {
          values ( \
            "2.100, 2.101, 2.102", \
            "2.110, 2.111, 2.112", \
            "2.120, 2.121, 2.122" \
          );
        }
        fall_power (kite_energy_3x3) {
          values ( \
            "2.200, 2.201, 2.202", \
            "2.210, 2.211, 2.212", \
            "2.220, 2.221, 2.222" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : VDD;
        rise_power (kite_energy_3x3) {
          values ( \
            "2.300, 2.301, 2.302", \
            "2.310, 2.311, 2.312", \
            "2.320, 2.321, 2.322" \
          );
        }
        fall_power (kite_energy_3x3) {
          values ( \
            "2.400, 2.401, 2.402", \
            "2.410, 2.411, 2.412", \
            "2.420, 2.421, 2.422" \
          );
        }
      }
    }
  }
}
