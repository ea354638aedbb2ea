/* probe library of tests/test_views.py with a latch, corner fast */
library (views_latch_fast) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.32);
  voltage_map (IOVDD, 3.6);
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
      value : 200;
    }
    leakage_power () {
      when : "!A & !ISO_N & X";
      related_pg_pin : VDD;
      value : 210;
    }
    leakage_power () {
      when : "!A & ISO_N & !X";
      related_pg_pin : VDD;
      value : 220;
    }
    leakage_power () {
      when : "A & !ISO_N & !X";
      related_pg_pin : VDD;
      value : 230;
    }
    leakage_power () {
      when : "A & !ISO_N & X";
      related_pg_pin : VDD;
      value : 240;
    }
    leakage_power () {
      when : "A & ISO_N & X";
      related_pg_pin : VDD;
      value : 250;
    }
    latch (IQ, IQN) {
      enable : "ISO_N";
      data_in : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0004;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "ISO_N";
        timing_type : setup_falling;
        rise_constraint (kite_constraint_3x3) {
          values ( \
            "0.100, 0.101, 0.102", \
            "0.110, 0.111, 0.112", \
            "0.120, 0.121, 0.122" \
          );
        }
        fall_constraint (kite_constraint_3x3) {
          values ( \
            "0.200, 0.201, 0.202", \
            "0.210, 0.211, 0.212", \
            "0.220, 0.221, 0.222" \
          );
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_type : hold_falling;
        rise_constraint (kite_constraint_3x3) {
          values ( \
            "-0.300, -0.301, -0.302", \
            "-0.310, -0.311, -0.312", \
            "-0.320, -0.321, -0.322" \
          );
        }
        fall_constraint (kite_constraint_3x3) {
          values ( \
            "-0.400, -0.401, -0.402", \
            "-0.410, -0.411, -0.412", \
            "-0.420, -0.421, -0.422" \
          );
        }
      }
    }
    pin (ISO_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0005;
      isolation_cell_enable_pin : true;
      timing () {
        related_pin : "ISO_N";
        timing_type : min_pulse_width;
        rise_constraint (kite_width_3) {
          values ("0.500, 0.501, 0.502");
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
            "0.100, 0.101, 0.102", \
            "0.110, 0.111, 0.112", \
            "0.120, 0.121, 0.122" \
          );
        }
        cell_fall (kite_3x3) {
          values ( \
            "0.200, 0.201, 0.202", \
            "0.210, 0.211, 0.212", \
            "0.220, 0.221, 0.222" \
          );
        }
        rise_transition (kite_3x3) {
          values ( \
            "0.300, 0.301, 0.302", \
            "0.310, 0.311, 0.312", \
            "0.320, 0.321, 0.322" \
          );
        }
        fall_transition (kite_3x3) {
          values ( \
            "0.400, 0.401, 0.402", \
            "0.410, 0.411, 0.412", \
            "0.420, 0.421, 0.422" \
          );
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (kite_3x3) {
          values ( \
            "0.500, 0.501, 0.502", \
            "0.510, 0.511, 0.512", \
            "0.520, 0.521, 0.522" \
          );
        }
        cell_fall (kite_3x3) {
          values ( \
            "0.600, 0.601, 0.602", \
            "0.610, 0.611, 0.612", \
            "0.620, 0.621, 0.622" \
          );
        }
        rise_transition (kite_3x3) {
          values ( \
            "0.700, 0.701, 0.702", \
            "0.710, 0.711, 0.712", \
            "0.720, 0.721, 0.722" \
          );
        }
        fall_transition (kite_3x3) {
          values ( \
            "0.800, 0.801, 0.802", \
            "0.810, 0.811, 0.812", \
            "0.820, 0.821, 0.822" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_3x3) {
          values ( \
            "0.100, 0.101, 0.102", \
            "0.110, 0.111, 0.112", \
            "0.120, 0.121, 0.122" \
          );
        }
        fall_power (kite_energy_3x3) {
          values ( \
            "0.200, 0.201, 0.202", \
            "0.210, 0.211, 0.212", \
            "0.220, 0.221, 0.222" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : VDD;
        rise_power (kite_energy_3x3) {
          values ( \
            "0.300, 0.301, 0.302", \
            "0.310, 0.311, 0.312", \
            "0.320, 0.321, 0.322" \
          );
        }
        fall_power (kite_energy_3x3) {
          values ( \
            "0.400, 0.401, 0.402", \
            "0.410, 0.411, 0.412", \
            "0.420, 0.421, 0.422" \
          );
        }
      }
    }
  }
}
