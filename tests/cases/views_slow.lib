/* probe library of tests/test_views.py, corner slow */
library (views_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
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
      value : 1200;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 3000;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 1500;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2800;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0022;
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
          values ("2.001, 2.011, 2.021, 2.031, 2.041", \
                  "2.101, 2.111, 2.121, 2.131, 2.141", \
                  "2.201, 2.211, 2.221, 2.231, 2.241", \
                  "2.301, 2.311, 2.321, 2.331, 2.341", \
                  "2.401, 2.411, 2.421, 2.431, 2.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.002, 2.012, 2.022, 2.032, 2.042", \
                  "2.102, 2.112, 2.122, 2.132, 2.142", \
                  "2.202, 2.212, 2.222, 2.232, 2.242", \
                  "2.302, 2.312, 2.322, 2.332, 2.342", \
                  "2.402, 2.412, 2.422, 2.432, 2.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.003, 2.013, 2.023, 2.033, 2.043", \
                  "2.103, 2.113, 2.123, 2.133, 2.143", \
                  "2.203, 2.213, 2.223, 2.233, 2.243", \
                  "2.303, 2.313, 2.323, 2.333, 2.343", \
                  "2.403, 2.413, 2.423, 2.433, 2.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.004, 2.014, 2.024, 2.034, 2.044", \
                  "2.104, 2.114, 2.124, 2.134, 2.144", \
                  "2.204, 2.214, 2.224, 2.234, 2.244", \
                  "2.304, 2.314, 2.324, 2.334, 2.344", \
                  "2.404, 2.414, 2.424, 2.434, 2.444");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("2.005, 2.015, 2.025, 2.035, 2.045", \
                  "2.105, 2.115, 2.125, 2.135, 2.145", \
                  "2.205, 2.215, 2.225, 2.235, 2.245", \
                  "2.305, 2.315, 2.325, 2.335, 2.345", \
                  "2.405, 2.415, 2.425, 2.435, 2.445");
        }
        fall_power (kite_energy_5x5) {
          values ("2.006, 2.016, 2.026, 2.036, 2.046", \
                  "2.106, 2.116, 2.126, 2.136, 2.146", \
                  "2.206, 2.216, 2.226, 2.236, 2.246", \
                  "2.306, 2.316, 2.326, 2.336, 2.346", \
                  "2.406, 2.416, 2.426, 2.436, 2.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("2.007, 2.017, 2.027, 2.037, 2.047", \
                  "2.107, 2.117, 2.127, 2.137, 2.147", \
                  "2.207, 2.217, 2.227, 2.237, 2.247", \
                  "2.307, 2.317, 2.327, 2.337, 2.347", \
                  "2.407, 2.417, 2.427, 2.437, 2.447");
        }
        fall_power (kite_energy_5x5) {
          values ("2.008, 2.018, 2.028, 2.038, 2.048", \
                  "2.108, 2.118, 2.128, 2.138, 2.148", \
                  "2.208, 2.218, 2.228, 2.238, 2.248", \
                  "2.308, 2.318, 2.328, 2.338, 2.348", \
                  "2.408, 2.418, 2.428, 2.438, 2.448");
        }
      }
    }
  }
  cell (lsup_x4) {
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
      value : 1200;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 3000;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 1500;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2800;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0022;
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
          values ("2.001, 2.011, 2.021, 2.031, 2.041", \
                  "2.101, 2.111, 2.121, 2.131, 2.141", \
                  "2.201, 2.211, 2.221, 2.231, 2.241", \
                  "2.301, 2.311, 2.321, 2.331, 2.341", \
                  "2.401, 2.411, 2.421, 2.431, 2.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.002, 2.012, 2.022, 2.032, 2.042", \
                  "2.102, 2.112, 2.122, 2.132, 2.142", \
                  "2.202, 2.212, 2.222, 2.232, 2.242", \
                  "2.302, 2.312, 2.322, 2.332, 2.342", \
                  "2.402, 2.412, 2.422, 2.432, 2.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.003, 2.013, 2.023, 2.033, 2.043", \
                  "2.103, 2.113, 2.123, 2.133, 2.143", \
                  "2.203, 2.213, 2.223, 2.233, 2.243", \
                  "2.303, 2.313, 2.323, 2.333, 2.343", \
                  "2.403, 2.413, 2.423, 2.433, 2.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.004, 2.014, 2.024, 2.034, 2.044", \
                  "2.104, 2.114, 2.124, 2.134, 2.144", \
                  "2.204, 2.214, 2.224, 2.234, 2.244", \
                  "2.304, 2.314, 2.324, 2.334, 2.344", \
                  "2.404, 2.414, 2.424, 2.434, 2.444");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("2.005, 2.015, 2.025, 2.035, 2.045", \
                  "2.105, 2.115, 2.125, 2.135, 2.145", \
                  "2.205, 2.215, 2.225, 2.235, 2.245", \
                  "2.305, 2.315, 2.325, 2.335, 2.345", \
                  "2.405, 2.415, 2.425, 2.435, 2.445");
        }
        fall_power (kite_energy_5x5) {
          values ("2.006, 2.016, 2.026, 2.036, 2.046", \
                  "2.106, 2.116, 2.126, 2.136, 2.146", \
                  "2.206, 2.216, 2.226, 2.236, 2.246", \
                  "2.306, 2.316, 2.326, 2.336, 2.346", \
                  "2.406, 2.416, 2.426, 2.436, 2.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("2.007, 2.017, 2.027, 2.037, 2.047", \
                  "2.107, 2.117, 2.127, 2.137, 2.147", \
                  "2.207, 2.217, 2.227, 2.237, 2.247", \
                  "2.307, 2.317, 2.327, 2.337, 2.347", \
                  "2.407, 2.417, 2.427, 2.437, 2.447");
        }
        fall_power (kite_energy_5x5) {
          values ("2.008, 2.018, 2.028, 2.038, 2.048", \
                  "2.108, 2.118, 2.128, 2.138, 2.148", \
                  "2.208, 2.218, 2.228, 2.238, 2.248", \
                  "2.308, 2.318, 2.328, 2.338, 2.348", \
                  "2.408, 2.418, 2.428, 2.438, 2.448");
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
      value : 1200;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 3000;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 1500;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 2800;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      capacitance : 0.0023;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0022;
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
          values ("2.001, 2.011, 2.021, 2.031, 2.041", \
                  "2.101, 2.111, 2.121, 2.131, 2.141", \
                  "2.201, 2.211, 2.221, 2.231, 2.241", \
                  "2.301, 2.311, 2.321, 2.331, 2.341", \
                  "2.401, 2.411, 2.421, 2.431, 2.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.002, 2.012, 2.022, 2.032, 2.042", \
                  "2.102, 2.112, 2.122, 2.132, 2.142", \
                  "2.202, 2.212, 2.222, 2.232, 2.242", \
                  "2.302, 2.312, 2.322, 2.332, 2.342", \
                  "2.402, 2.412, 2.422, 2.432, 2.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.003, 2.013, 2.023, 2.033, 2.043", \
                  "2.103, 2.113, 2.123, 2.133, 2.143", \
                  "2.203, 2.213, 2.223, 2.233, 2.243", \
                  "2.303, 2.313, 2.323, 2.333, 2.343", \
                  "2.403, 2.413, 2.423, 2.433, 2.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.004, 2.014, 2.024, 2.034, 2.044", \
                  "2.104, 2.114, 2.124, 2.134, 2.144", \
                  "2.204, 2.214, 2.224, 2.234, 2.244", \
                  "2.304, 2.314, 2.324, 2.334, 2.344", \
                  "2.404, 2.414, 2.424, 2.434, 2.444");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("2.005, 2.015, 2.025, 2.035, 2.045", \
                  "2.105, 2.115, 2.125, 2.135, 2.145", \
                  "2.205, 2.215, 2.225, 2.235, 2.245", \
                  "2.305, 2.315, 2.325, 2.335, 2.345", \
                  "2.405, 2.415, 2.425, 2.435, 2.445");
        }
        fall_power (kite_energy_5x5) {
          values ("2.006, 2.016, 2.026, 2.036, 2.046", \
                  "2.106, 2.116, 2.126, 2.136, 2.146", \
                  "2.206, 2.216, 2.226, 2.236, 2.246", \
                  "2.306, 2.316, 2.326, 2.336, 2.346", \
                  "2.406, 2.416, 2.426, 2.436, 2.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("2.007, 2.017, 2.027, 2.037, 2.047", \
                  "2.107, 2.117, 2.127, 2.137, 2.147", \
                  "2.207, 2.217, 2.227, 2.237, 2.247", \
                  "2.307, 2.317, 2.327, 2.337, 2.347", \
                  "2.407, 2.417, 2.427, 2.437, 2.447");
        }
        fall_power (kite_energy_5x5) {
          values ("2.008, 2.018, 2.028, 2.038, 2.048", \
                  "2.108, 2.118, 2.128, 2.138, 2.148", \
                  "2.208, 2.218, 2.228, 2.238, 2.248", \
                  "2.308, 2.318, 2.328, 2.338, 2.348", \
                  "2.408, 2.418, 2.428, 2.438, 2.448");
        }
      }
    }
  }

  cell (lsup_en_x1) {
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
      when : "!A & !EN";
      related_pg_pin : VDD;
      value : 1100;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : IOVDD;
      value : 100;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDD;
      value : 1100;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : IOVDD;
      value : 350;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDD;
      value : 1400;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : IOVDD;
      value : 120;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDD;
      value : 1400;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : IOVDD;
      value : 330;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0022;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0021;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      capacitance : 0.0031;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.003;
      level_shifter_enable_pin : true;
      input_voltage_range (3.0, 3.6);
    }
    pin (X) {
      direction : output;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      function : "A & EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
          cell_rise (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("2.501, 2.511, 2.521, 2.531, 2.541", \
                    "2.601, 2.611, 2.621, 2.631, 2.641", \
                    "2.701, 2.711, 2.721, 2.731, 2.741", \
                    "2.801, 2.811, 2.821, 2.831, 2.841", \
                    "2.901, 2.911, 2.921, 2.931, 2.941");
          }
          cell_fall (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("2.502, 2.512, 2.522, 2.532, 2.542", \
                    "2.602, 2.612, 2.622, 2.632, 2.642", \
                    "2.702, 2.712, 2.722, 2.732, 2.742", \
                    "2.802, 2.812, 2.822, 2.832, 2.842", \
                    "2.902, 2.912, 2.922, 2.932, 2.942");
          }
          rise_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("2.503, 2.513, 2.523, 2.533, 2.543", \
                    "2.603, 2.613, 2.623, 2.633, 2.643", \
                    "2.703, 2.713, 2.723, 2.733, 2.743", \
                    "2.803, 2.813, 2.823, 2.833, 2.843", \
                    "2.903, 2.913, 2.923, 2.933, 2.943");
          }
          fall_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("2.504, 2.514, 2.524, 2.534, 2.544", \
                    "2.604, 2.614, 2.624, 2.634, 2.644", \
                    "2.704, 2.714, 2.724, 2.734, 2.744", \
                    "2.804, 2.814, 2.824, 2.834, 2.844", \
                    "2.904, 2.914, 2.924, 2.934, 2.944");
          }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
          cell_rise (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("2.601, 2.611, 2.621, 2.631, 2.641", \
                    "2.701, 2.711, 2.721, 2.731, 2.741", \
                    "2.801, 2.811, 2.821, 2.831, 2.841", \
                    "2.901, 2.911, 2.921, 2.931, 2.941", \
                    "3.001, 3.011, 3.021, 3.031, 3.041");
          }
          cell_fall (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("2.602, 2.612, 2.622, 2.632, 2.642", \
                    "2.702, 2.712, 2.722, 2.732, 2.742", \
                    "2.802, 2.812, 2.822, 2.832, 2.842", \
                    "2.902, 2.912, 2.922, 2.932, 2.942", \
                    "3.002, 3.012, 3.022, 3.032, 3.042");
          }
          rise_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("2.603, 2.613, 2.623, 2.633, 2.643", \
                    "2.703, 2.713, 2.723, 2.733, 2.743", \
                    "2.803, 2.813, 2.823, 2.833, 2.843", \
                    "2.903, 2.913, 2.923, 2.933, 2.943", \
                    "3.003, 3.013, 3.023, 3.033, 3.043");
          }
          fall_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("2.604, 2.614, 2.624, 2.634, 2.644", \
                    "2.704, 2.714, 2.724, 2.734, 2.744", \
                    "2.804, 2.814, 2.824, 2.834, 2.844", \
                    "2.904, 2.914, 2.924, 2.934, 2.944", \
                    "3.004, 3.014, 3.024, 3.034, 3.044");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
          rise_power (kite_energy_5x5) {
            values ("2.505, 2.515, 2.525, 2.535, 2.545", \
                    "2.605, 2.615, 2.625, 2.635, 2.645", \
                    "2.705, 2.715, 2.725, 2.735, 2.745", \
                    "2.805, 2.815, 2.825, 2.835, 2.845", \
                    "2.905, 2.915, 2.925, 2.935, 2.945");
          }
          fall_power (kite_energy_5x5) {
            values ("2.506, 2.516, 2.526, 2.536, 2.546", \
                    "2.606, 2.616, 2.626, 2.636, 2.646", \
                    "2.706, 2.716, 2.726, 2.736, 2.746", \
                    "2.806, 2.816, 2.826, 2.836, 2.846", \
                    "2.906, 2.916, 2.926, 2.936, 2.946");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
          rise_power (kite_energy_5x5) {
            values ("2.507, 2.517, 2.527, 2.537, 2.547", \
                    "2.607, 2.617, 2.627, 2.637, 2.647", \
                    "2.707, 2.717, 2.727, 2.737, 2.747", \
                    "2.807, 2.817, 2.827, 2.837, 2.847", \
                    "2.907, 2.917, 2.927, 2.937, 2.947");
          }
          fall_power (kite_energy_5x5) {
            values ("2.508, 2.518, 2.528, 2.538, 2.548", \
                    "2.608, 2.618, 2.628, 2.638, 2.648", \
                    "2.708, 2.718, 2.728, 2.738, 2.748", \
                    "2.808, 2.818, 2.828, 2.838, 2.848", \
                    "2.908, 2.918, 2.928, 2.938, 2.948");
          }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
          rise_power (kite_energy_5x5) {
            values ("2.605, 2.615, 2.625, 2.635, 2.645", \
                    "2.705, 2.715, 2.725, 2.735, 2.745", \
                    "2.805, 2.815, 2.825, 2.835, 2.845", \
                    "2.905, 2.915, 2.925, 2.935, 2.945", \
                    "3.005, 3.015, 3.025, 3.035, 3.045");
          }
          fall_power (kite_energy_5x5) {
            values ("2.606, 2.616, 2.626, 2.636, 2.646", \
                    "2.706, 2.716, 2.726, 2.736, 2.746", \
                    "2.806, 2.816, 2.826, 2.836, 2.846", \
                    "2.906, 2.916, 2.926, 2.936, 2.946", \
                    "3.006, 3.016, 3.026, 3.036, 3.046");
          }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : IOVDD;
          rise_power (kite_energy_5x5) {
            values ("2.607, 2.617, 2.627, 2.637, 2.647", \
                    "2.707, 2.717, 2.727, 2.737, 2.747", \
                    "2.807, 2.817, 2.827, 2.837, 2.847", \
                    "2.907, 2.917, 2.927, 2.937, 2.947", \
                    "3.007, 3.017, 3.027, 3.037, 3.047");
          }
          fall_power (kite_energy_5x5) {
            values ("2.608, 2.618, 2.628, 2.638, 2.648", \
                    "2.708, 2.718, 2.728, 2.738, 2.748", \
                    "2.808, 2.818, 2.828, 2.838, 2.848", \
                    "2.908, 2.918, 2.928, 2.938, 2.948", \
                    "3.008, 3.018, 3.028, 3.038, 3.048");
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
      value : 400;
    }
    leakage_power () {
      related_pg_pin : IOVDD;
      value : 700;
    }
  }
  cell (iso_lo_x1) {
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
      when : "!A & !ISO_N";
      related_pg_pin : VDD;
      value : 2100;
    }
    leakage_power () {
      when : "!A & !ISO_N";
      related_pg_pin : IOVDD;
      value : 10;
    }
    leakage_power () {
      when : "!A & ISO_N";
      related_pg_pin : VDD;
      value : 2400;
    }
    leakage_power () {
      when : "!A & ISO_N";
      related_pg_pin : IOVDD;
      value : 20;
    }
    leakage_power () {
      when : "A & !ISO_N";
      related_pg_pin : VDD;
      value : 2200;
    }
    leakage_power () {
      when : "A & !ISO_N";
      related_pg_pin : IOVDD;
      value : 30;
    }
    leakage_power () {
      when : "A & ISO_N";
      related_pg_pin : VDD;
      value : 2700;
    }
    leakage_power () {
      when : "A & ISO_N";
      related_pg_pin : IOVDD;
      value : 40;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0038;
      rise_capacitance : 0.0038;
      fall_capacitance : 0.0038;
      isolation_cell_data_pin : true;
    }
    pin (ISO_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0030;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0030;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A & ISO_N";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.001, 2.011, 2.021, 2.031, 2.041", \
                  "2.101, 2.111, 2.121, 2.131, 2.141", \
                  "2.201, 2.211, 2.221, 2.231, 2.241", \
                  "2.301, 2.311, 2.321, 2.331, 2.341", \
                  "2.401, 2.411, 2.421, 2.431, 2.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.002, 2.012, 2.022, 2.032, 2.042", \
                  "2.102, 2.112, 2.122, 2.132, 2.142", \
                  "2.202, 2.212, 2.222, 2.232, 2.242", \
                  "2.302, 2.312, 2.322, 2.332, 2.342", \
                  "2.402, 2.412, 2.422, 2.432, 2.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.003, 2.013, 2.023, 2.033, 2.043", \
                  "2.103, 2.113, 2.123, 2.133, 2.143", \
                  "2.203, 2.213, 2.223, 2.233, 2.243", \
                  "2.303, 2.313, 2.323, 2.333, 2.343", \
                  "2.403, 2.413, 2.423, 2.433, 2.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.004, 2.014, 2.024, 2.034, 2.044", \
                  "2.104, 2.114, 2.124, 2.134, 2.144", \
                  "2.204, 2.214, 2.224, 2.234, 2.244", \
                  "2.304, 2.314, 2.324, 2.334, 2.344", \
                  "2.404, 2.414, 2.424, 2.434, 2.444");
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.501, 2.511, 2.521, 2.531, 2.541", \
                  "2.601, 2.611, 2.621, 2.631, 2.641", \
                  "2.701, 2.711, 2.721, 2.731, 2.741", \
                  "2.801, 2.811, 2.821, 2.831, 2.841", \
                  "2.901, 2.911, 2.921, 2.931, 2.941");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.502, 2.512, 2.522, 2.532, 2.542", \
                  "2.602, 2.612, 2.622, 2.632, 2.642", \
                  "2.702, 2.712, 2.722, 2.732, 2.742", \
                  "2.802, 2.812, 2.822, 2.832, 2.842", \
                  "2.902, 2.912, 2.922, 2.932, 2.942");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.503, 2.513, 2.523, 2.533, 2.543", \
                  "2.603, 2.613, 2.623, 2.633, 2.643", \
                  "2.703, 2.713, 2.723, 2.733, 2.743", \
                  "2.803, 2.813, 2.823, 2.833, 2.843", \
                  "2.903, 2.913, 2.923, 2.933, 2.943");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.504, 2.514, 2.524, 2.534, 2.544", \
                  "2.604, 2.614, 2.624, 2.634, 2.644", \
                  "2.704, 2.714, 2.724, 2.734, 2.744", \
                  "2.804, 2.814, 2.824, 2.834, 2.844", \
                  "2.904, 2.914, 2.924, 2.934, 2.944");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("2.005, 2.015, 2.025, 2.035, 2.045", \
                  "2.105, 2.115, 2.125, 2.135, 2.145", \
                  "2.205, 2.215, 2.225, 2.235, 2.245", \
                  "2.305, 2.315, 2.325, 2.335, 2.345", \
                  "2.405, 2.415, 2.425, 2.435, 2.445");
        }
        fall_power (kite_energy_5x5) {
          values ("2.006, 2.016, 2.026, 2.036, 2.046", \
                  "2.106, 2.116, 2.126, 2.136, 2.146", \
                  "2.206, 2.216, 2.226, 2.236, 2.246", \
                  "2.306, 2.316, 2.326, 2.336, 2.346", \
                  "2.406, 2.416, 2.426, 2.436, 2.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("2.007, 2.017, 2.027, 2.037, 2.047", \
                  "2.107, 2.117, 2.127, 2.137, 2.147", \
                  "2.207, 2.217, 2.227, 2.237, 2.247", \
                  "2.307, 2.317, 2.327, 2.337, 2.347", \
                  "2.407, 2.417, 2.427, 2.437, 2.447");
        }
        fall_power (kite_energy_5x5) {
          values ("2.008, 2.018, 2.028, 2.038, 2.048", \
                  "2.108, 2.118, 2.128, 2.138, 2.148", \
                  "2.208, 2.218, 2.228, 2.238, 2.248", \
                  "2.308, 2.318, 2.328, 2.338, 2.348", \
                  "2.408, 2.418, 2.428, 2.438, 2.448");
        }
      }
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("2.505, 2.515, 2.525, 2.535, 2.545", \
                  "2.605, 2.615, 2.625, 2.635, 2.645", \
                  "2.705, 2.715, 2.725, 2.735, 2.745", \
                  "2.805, 2.815, 2.825, 2.835, 2.845", \
                  "2.905, 2.915, 2.925, 2.935, 2.945");
        }
        fall_power (kite_energy_5x5) {
          values ("2.506, 2.516, 2.526, 2.536, 2.546", \
                  "2.606, 2.616, 2.626, 2.636, 2.646", \
                  "2.706, 2.716, 2.726, 2.736, 2.746", \
                  "2.806, 2.816, 2.826, 2.836, 2.846", \
                  "2.906, 2.916, 2.926, 2.936, 2.946");
        }
      }
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("2.507, 2.517, 2.527, 2.537, 2.547", \
                  "2.607, 2.617, 2.627, 2.637, 2.647", \
                  "2.707, 2.717, 2.727, 2.737, 2.747", \
                  "2.807, 2.817, 2.827, 2.837, 2.847", \
                  "2.907, 2.917, 2.927, 2.937, 2.947");
        }
        fall_power (kite_energy_5x5) {
          values ("2.508, 2.518, 2.528, 2.538, 2.548", \
                  "2.608, 2.618, 2.628, 2.638, 2.648", \
                  "2.708, 2.718, 2.728, 2.738, 2.748", \
                  "2.808, 2.818, 2.828, 2.838, 2.848", \
                  "2.908, 2.918, 2.928, 2.938, 2.948");
        }
      }
    }
  }
  cell (iso_hi_x1) {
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
      when : "!A & !ISO";
      related_pg_pin : VDD;
      value : 2100;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 10;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 2400;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 20;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 2200;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 30;
    }
    leakage_power () {
      when : "A | ISO";
      related_pg_pin : VDD;
      value : 2700;
    }
    leakage_power () {
      when : "A | ISO";
      related_pg_pin : IOVDD;
      value : 40;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0038;
      rise_capacitance : 0.0038;
      fall_capacitance : 0.0038;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0030;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0030;
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A | ISO";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.001, 2.011, 2.021, 2.031, 2.041", \
                  "2.101, 2.111, 2.121, 2.131, 2.141", \
                  "2.201, 2.211, 2.221, 2.231, 2.241", \
                  "2.301, 2.311, 2.321, 2.331, 2.341", \
                  "2.401, 2.411, 2.421, 2.431, 2.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.002, 2.012, 2.022, 2.032, 2.042", \
                  "2.102, 2.112, 2.122, 2.132, 2.142", \
                  "2.202, 2.212, 2.222, 2.232, 2.242", \
                  "2.302, 2.312, 2.322, 2.332, 2.342", \
                  "2.402, 2.412, 2.422, 2.432, 2.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.003, 2.013, 2.023, 2.033, 2.043", \
                  "2.103, 2.113, 2.123, 2.133, 2.143", \
                  "2.203, 2.213, 2.223, 2.233, 2.243", \
                  "2.303, 2.313, 2.323, 2.333, 2.343", \
                  "2.403, 2.413, 2.423, 2.433, 2.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.004, 2.014, 2.024, 2.034, 2.044", \
                  "2.104, 2.114, 2.124, 2.134, 2.144", \
                  "2.204, 2.214, 2.224, 2.234, 2.244", \
                  "2.304, 2.314, 2.324, 2.334, 2.344", \
                  "2.404, 2.414, 2.424, 2.434, 2.444");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.501, 2.511, 2.521, 2.531, 2.541", \
                  "2.601, 2.611, 2.621, 2.631, 2.641", \
                  "2.701, 2.711, 2.721, 2.731, 2.741", \
                  "2.801, 2.811, 2.821, 2.831, 2.841", \
                  "2.901, 2.911, 2.921, 2.931, 2.941");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.502, 2.512, 2.522, 2.532, 2.542", \
                  "2.602, 2.612, 2.622, 2.632, 2.642", \
                  "2.702, 2.712, 2.722, 2.732, 2.742", \
                  "2.802, 2.812, 2.822, 2.832, 2.842", \
                  "2.902, 2.912, 2.922, 2.932, 2.942");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.503, 2.513, 2.523, 2.533, 2.543", \
                  "2.603, 2.613, 2.623, 2.633, 2.643", \
                  "2.703, 2.713, 2.723, 2.733, 2.743", \
                  "2.803, 2.813, 2.823, 2.833, 2.843", \
                  "2.903, 2.913, 2.923, 2.933, 2.943");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("2.504, 2.514, 2.524, 2.534, 2.544", \
                  "2.604, 2.614, 2.624, 2.634, 2.644", \
                  "2.704, 2.714, 2.724, 2.734, 2.744", \
                  "2.804, 2.814, 2.824, 2.834, 2.844", \
                  "2.904, 2.914, 2.924, 2.934, 2.944");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("2.005, 2.015, 2.025, 2.035, 2.045", \
                  "2.105, 2.115, 2.125, 2.135, 2.145", \
                  "2.205, 2.215, 2.225, 2.235, 2.245", \
                  "2.305, 2.315, 2.325, 2.335, 2.345", \
                  "2.405, 2.415, 2.425, 2.435, 2.445");
        }
        fall_power (kite_energy_5x5) {
          values ("2.006, 2.016, 2.026, 2.036, 2.046", \
                  "2.106, 2.116, 2.126, 2.136, 2.146", \
                  "2.206, 2.216, 2.226, 2.236, 2.246", \
                  "2.306, 2.316, 2.326, 2.336, 2.346", \
                  "2.406, 2.416, 2.426, 2.436, 2.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("2.007, 2.017, 2.027, 2.037, 2.047", \
                  "2.107, 2.117, 2.127, 2.137, 2.147", \
                  "2.207, 2.217, 2.227, 2.237, 2.247", \
                  "2.307, 2.317, 2.327, 2.337, 2.347", \
                  "2.407, 2.417, 2.427, 2.437, 2.447");
        }
        fall_power (kite_energy_5x5) {
          values ("2.008, 2.018, 2.028, 2.038, 2.048", \
                  "2.108, 2.118, 2.128, 2.138, 2.148", \
                  "2.208, 2.218, 2.228, 2.238, 2.248", \
                  "2.308, 2.318, 2.328, 2.338, 2.348", \
                  "2.408, 2.418, 2.428, 2.438, 2.448");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("2.505, 2.515, 2.525, 2.535, 2.545", \
                  "2.605, 2.615, 2.625, 2.635, 2.645", \
                  "2.705, 2.715, 2.725, 2.735, 2.745", \
                  "2.805, 2.815, 2.825, 2.835, 2.845", \
                  "2.905, 2.915, 2.925, 2.935, 2.945");
        }
        fall_power (kite_energy_5x5) {
          values ("2.506, 2.516, 2.526, 2.536, 2.546", \
                  "2.606, 2.616, 2.626, 2.636, 2.646", \
                  "2.706, 2.716, 2.726, 2.736, 2.746", \
                  "2.806, 2.816, 2.826, 2.836, 2.846", \
                  "2.906, 2.916, 2.926, 2.936, 2.946");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("2.507, 2.517, 2.527, 2.537, 2.547", \
                  "2.607, 2.617, 2.627, 2.637, 2.647", \
                  "2.707, 2.717, 2.727, 2.737, 2.747", \
                  "2.807, 2.817, 2.827, 2.837, 2.847", \
                  "2.907, 2.917, 2.927, 2.937, 2.947");
        }
        fall_power (kite_energy_5x5) {
          values ("2.508, 2.518, 2.528, 2.538, 2.548", \
                  "2.608, 2.618, 2.628, 2.638, 2.648", \
                  "2.708, 2.718, 2.728, 2.738, 2.748", \
                  "2.808, 2.818, 2.828, 2.838, 2.848", \
                  "2.908, 2.918, 2.928, 2.938, 2.948");
        }
      }
    }
  }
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
