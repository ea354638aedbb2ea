/* probe library of tests/test_views.py, corner fast */
library (views_fast) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.32;
  nom_temperature : -40;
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
  lu_table_template (kite_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
    index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
  }
  power_lut_template (kite_energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
    index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
  }
  cell (lsup_x1) {
    area : 907.2;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.0, 3.6);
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
      when : "!A";
      related_pg_pin : VDD;
      value : 60;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 150;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 75;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 140;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0020;
    }
    pin (X) {
      direction : output;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.001, 0.011, 0.021, 0.031, 0.041", \
                  "0.101, 0.111, 0.121, 0.131, 0.141", \
                  "0.201, 0.211, 0.221, 0.231, 0.241", \
                  "0.301, 0.311, 0.321, 0.331, 0.341", \
                  "0.401, 0.411, 0.421, 0.431, 0.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.002, 0.012, 0.022, 0.032, 0.042", \
                  "0.102, 0.112, 0.122, 0.132, 0.142", \
                  "0.202, 0.212, 0.222, 0.232, 0.242", \
                  "0.302, 0.312, 0.322, 0.332, 0.342", \
                  "0.402, 0.412, 0.422, 0.432, 0.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.003, 0.013, 0.023, 0.033, 0.043", \
                  "0.103, 0.113, 0.123, 0.133, 0.143", \
                  "0.203, 0.213, 0.223, 0.233, 0.243", \
                  "0.303, 0.313, 0.323, 0.333, 0.343", \
                  "0.403, 0.413, 0.423, 0.433, 0.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.004, 0.014, 0.024, 0.034, 0.044", \
                  "0.104, 0.114, 0.124, 0.134, 0.144", \
                  "0.204, 0.214, 0.224, 0.234, 0.244", \
                  "0.304, 0.314, 0.324, 0.334, 0.344", \
                  "0.404, 0.414, 0.424, 0.434, 0.444");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("0.005, 0.015, 0.025, 0.035, 0.045", \
                  "0.105, 0.115, 0.125, 0.135, 0.145", \
                  "0.205, 0.215, 0.225, 0.235, 0.245", \
                  "0.305, 0.315, 0.325, 0.335, 0.345", \
                  "0.405, 0.415, 0.425, 0.435, 0.445");
        }
        fall_power (kite_energy_5x5) {
          values ("0.006, 0.016, 0.026, 0.036, 0.046", \
                  "0.106, 0.116, 0.126, 0.136, 0.146", \
                  "0.206, 0.216, 0.226, 0.236, 0.246", \
                  "0.306, 0.316, 0.326, 0.336, 0.346", \
                  "0.406, 0.416, 0.426, 0.436, 0.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("0.007, 0.017, 0.027, 0.037, 0.047", \
                  "0.107, 0.117, 0.127, 0.137, 0.147", \
                  "0.207, 0.217, 0.227, 0.237, 0.247", \
                  "0.307, 0.317, 0.327, 0.337, 0.347", \
                  "0.407, 0.417, 0.427, 0.437, 0.447");
        }
        fall_power (kite_energy_5x5) {
          values ("0.008, 0.018, 0.028, 0.038, 0.048", \
                  "0.108, 0.118, 0.128, 0.138, 0.148", \
                  "0.208, 0.218, 0.228, 0.238, 0.248", \
                  "0.308, 0.318, 0.328, 0.338, 0.348", \
                  "0.408, 0.418, 0.428, 0.438, 0.448");
        }
      }
    }
  }
  cell (lsdn_x1) {
    area : 907.2;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3.0, 3.6);
    output_voltage_range (1.08, 1.32);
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
      when : "!A";
      related_pg_pin : VDD;
      value : 60;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 150;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 75;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 140;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0020;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.001, 0.011, 0.021, 0.031, 0.041", \
                  "0.101, 0.111, 0.121, 0.131, 0.141", \
                  "0.201, 0.211, 0.221, 0.231, 0.241", \
                  "0.301, 0.311, 0.321, 0.331, 0.341", \
                  "0.401, 0.411, 0.421, 0.431, 0.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.002, 0.012, 0.022, 0.032, 0.042", \
                  "0.102, 0.112, 0.122, 0.132, 0.142", \
                  "0.202, 0.212, 0.222, 0.232, 0.242", \
                  "0.302, 0.312, 0.322, 0.332, 0.342", \
                  "0.402, 0.412, 0.422, 0.432, 0.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.003, 0.013, 0.023, 0.033, 0.043", \
                  "0.103, 0.113, 0.123, 0.133, 0.143", \
                  "0.203, 0.213, 0.223, 0.233, 0.243", \
                  "0.303, 0.313, 0.323, 0.333, 0.343", \
                  "0.403, 0.413, 0.423, 0.433, 0.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.004, 0.014, 0.024, 0.034, 0.044", \
                  "0.104, 0.114, 0.124, 0.134, 0.144", \
                  "0.204, 0.214, 0.224, 0.234, 0.244", \
                  "0.304, 0.314, 0.324, 0.334, 0.344", \
                  "0.404, 0.414, 0.424, 0.434, 0.444");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("0.005, 0.015, 0.025, 0.035, 0.045", \
                  "0.105, 0.115, 0.125, 0.135, 0.145", \
                  "0.205, 0.215, 0.225, 0.235, 0.245", \
                  "0.305, 0.315, 0.325, 0.335, 0.345", \
                  "0.405, 0.415, 0.425, 0.435, 0.445");
        }
        fall_power (kite_energy_5x5) {
          values ("0.006, 0.016, 0.026, 0.036, 0.046", \
                  "0.106, 0.116, 0.126, 0.136, 0.146", \
                  "0.206, 0.216, 0.226, 0.236, 0.246", \
                  "0.306, 0.316, 0.326, 0.336, 0.346", \
                  "0.406, 0.416, 0.426, 0.436, 0.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("0.007, 0.017, 0.027, 0.037, 0.047", \
                  "0.107, 0.117, 0.127, 0.137, 0.147", \
                  "0.207, 0.217, 0.227, 0.237, 0.247", \
                  "0.307, 0.317, 0.327, 0.337, 0.347", \
                  "0.407, 0.417, 0.427, 0.437, 0.447");
        }
        fall_power (kite_energy_5x5) {
          values ("0.008, 0.018, 0.028, 0.038, 0.048", \
                  "0.108, 0.118, 0.128, 0.138, 0.148", \
                  "0.208, 0.218, 0.228, 0.238, 0.248", \
                  "0.308, 0.318, 0.328, 0.338, 0.348", \
                  "0.408, 0.418, 0.428, 0.438, 0.448");
        }
      }
    }
  }
  cell (fill_pitch) {
    area : 907.2;
    dont_touch : true;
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
      related_pg_pin : VDD;
      value : 20;
    }
    leakage_power () {
      related_pg_pin : IOVDD;
      value : 35;
    }
  }
}
