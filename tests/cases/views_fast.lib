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
      value : 11;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : IOVDD;
      value : 1;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDD;
      value : 11;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : IOVDD;
      value : 3.5;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDD;
      value : 14;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : IOVDD;
      value : 1.2;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDD;
      value : 14;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : IOVDD;
      value : 3.3;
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
            values ("0.501, 0.511, 0.521, 0.531, 0.541", \
                    "0.601, 0.611, 0.621, 0.631, 0.641", \
                    "0.701, 0.711, 0.721, 0.731, 0.741", \
                    "0.801, 0.811, 0.821, 0.831, 0.841", \
                    "0.901, 0.911, 0.921, 0.931, 0.941");
          }
          cell_fall (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("0.502, 0.512, 0.522, 0.532, 0.542", \
                    "0.602, 0.612, 0.622, 0.632, 0.642", \
                    "0.702, 0.712, 0.722, 0.732, 0.742", \
                    "0.802, 0.812, 0.822, 0.832, 0.842", \
                    "0.902, 0.912, 0.922, 0.932, 0.942");
          }
          rise_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("0.503, 0.513, 0.523, 0.533, 0.543", \
                    "0.603, 0.613, 0.623, 0.633, 0.643", \
                    "0.703, 0.713, 0.723, 0.733, 0.743", \
                    "0.803, 0.813, 0.823, 0.833, 0.843", \
                    "0.903, 0.913, 0.923, 0.933, 0.943");
          }
          fall_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("0.504, 0.514, 0.524, 0.534, 0.544", \
                    "0.604, 0.614, 0.624, 0.634, 0.644", \
                    "0.704, 0.714, 0.724, 0.734, 0.744", \
                    "0.804, 0.814, 0.824, 0.834, 0.844", \
                    "0.904, 0.914, 0.924, 0.934, 0.944");
          }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
          cell_rise (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("0.601, 0.611, 0.621, 0.631, 0.641", \
                    "0.701, 0.711, 0.721, 0.731, 0.741", \
                    "0.801, 0.811, 0.821, 0.831, 0.841", \
                    "0.901, 0.911, 0.921, 0.931, 0.941", \
                    "1.001, 1.011, 1.021, 1.031, 1.041");
          }
          cell_fall (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("0.602, 0.612, 0.622, 0.632, 0.642", \
                    "0.702, 0.712, 0.722, 0.732, 0.742", \
                    "0.802, 0.812, 0.822, 0.832, 0.842", \
                    "0.902, 0.912, 0.922, 0.932, 0.942", \
                    "1.002, 1.012, 1.022, 1.032, 1.042");
          }
          rise_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("0.603, 0.613, 0.623, 0.633, 0.643", \
                    "0.703, 0.713, 0.723, 0.733, 0.743", \
                    "0.803, 0.813, 0.823, 0.833, 0.843", \
                    "0.903, 0.913, 0.923, 0.933, 0.943", \
                    "1.003, 1.013, 1.023, 1.033, 1.043");
          }
          fall_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("0.604, 0.614, 0.624, 0.634, 0.644", \
                    "0.704, 0.714, 0.724, 0.734, 0.744", \
                    "0.804, 0.814, 0.824, 0.834, 0.844", \
                    "0.904, 0.914, 0.924, 0.934, 0.944", \
                    "1.004, 1.014, 1.024, 1.034, 1.044");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
          rise_power (kite_energy_5x5) {
            values ("0.505, 0.515, 0.525, 0.535, 0.545", \
                    "0.605, 0.615, 0.625, 0.635, 0.645", \
                    "0.705, 0.715, 0.725, 0.735, 0.745", \
                    "0.805, 0.815, 0.825, 0.835, 0.845", \
                    "0.905, 0.915, 0.925, 0.935, 0.945");
          }
          fall_power (kite_energy_5x5) {
            values ("0.506, 0.516, 0.526, 0.536, 0.546", \
                    "0.606, 0.616, 0.626, 0.636, 0.646", \
                    "0.706, 0.716, 0.726, 0.736, 0.746", \
                    "0.806, 0.816, 0.826, 0.836, 0.846", \
                    "0.906, 0.916, 0.926, 0.936, 0.946");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
          rise_power (kite_energy_5x5) {
            values ("0.507, 0.517, 0.527, 0.537, 0.547", \
                    "0.607, 0.617, 0.627, 0.637, 0.647", \
                    "0.707, 0.717, 0.727, 0.737, 0.747", \
                    "0.807, 0.817, 0.827, 0.837, 0.847", \
                    "0.907, 0.917, 0.927, 0.937, 0.947");
          }
          fall_power (kite_energy_5x5) {
            values ("0.508, 0.518, 0.528, 0.538, 0.548", \
                    "0.608, 0.618, 0.628, 0.638, 0.648", \
                    "0.708, 0.718, 0.728, 0.738, 0.748", \
                    "0.808, 0.818, 0.828, 0.838, 0.848", \
                    "0.908, 0.918, 0.928, 0.938, 0.948");
          }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
          rise_power (kite_energy_5x5) {
            values ("0.605, 0.615, 0.625, 0.635, 0.645", \
                    "0.705, 0.715, 0.725, 0.735, 0.745", \
                    "0.805, 0.815, 0.825, 0.835, 0.845", \
                    "0.905, 0.915, 0.925, 0.935, 0.945", \
                    "1.005, 1.015, 1.025, 1.035, 1.045");
          }
          fall_power (kite_energy_5x5) {
            values ("0.606, 0.616, 0.626, 0.636, 0.646", \
                    "0.706, 0.716, 0.726, 0.736, 0.746", \
                    "0.806, 0.816, 0.826, 0.836, 0.846", \
                    "0.906, 0.916, 0.926, 0.936, 0.946", \
                    "1.006, 1.016, 1.026, 1.036, 1.046");
          }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : IOVDD;
          rise_power (kite_energy_5x5) {
            values ("0.607, 0.617, 0.627, 0.637, 0.647", \
                    "0.707, 0.717, 0.727, 0.737, 0.747", \
                    "0.807, 0.817, 0.827, 0.837, 0.847", \
                    "0.907, 0.917, 0.927, 0.937, 0.947", \
                    "1.007, 1.017, 1.027, 1.037, 1.047");
          }
          fall_power (kite_energy_5x5) {
            values ("0.608, 0.618, 0.628, 0.638, 0.648", \
                    "0.708, 0.718, 0.728, 0.738, 0.748", \
                    "0.808, 0.818, 0.828, 0.838, 0.848", \
                    "0.908, 0.918, 0.928, 0.938, 0.948", \
                    "1.008, 1.018, 1.028, 1.038, 1.048");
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
      value : 105;
    }
    leakage_power () {
      when : "!A & !ISO_N";
      related_pg_pin : IOVDD;
      value : 0.5;
    }
    leakage_power () {
      when : "!A & ISO_N";
      related_pg_pin : VDD;
      value : 120;
    }
    leakage_power () {
      when : "!A & ISO_N";
      related_pg_pin : IOVDD;
      value : 1;
    }
    leakage_power () {
      when : "A & !ISO_N";
      related_pg_pin : VDD;
      value : 110;
    }
    leakage_power () {
      when : "A & !ISO_N";
      related_pg_pin : IOVDD;
      value : 1.5;
    }
    leakage_power () {
      when : "A & ISO_N";
      related_pg_pin : VDD;
      value : 135;
    }
    leakage_power () {
      when : "A & ISO_N";
      related_pg_pin : IOVDD;
      value : 2;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036;
      rise_capacitance : 0.0036;
      fall_capacitance : 0.0036;
      isolation_cell_data_pin : true;
    }
    pin (ISO_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0028;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0028;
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
      timing () {
        related_pin : "ISO_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.501, 0.511, 0.521, 0.531, 0.541", \
                  "0.601, 0.611, 0.621, 0.631, 0.641", \
                  "0.701, 0.711, 0.721, 0.731, 0.741", \
                  "0.801, 0.811, 0.821, 0.831, 0.841", \
                  "0.901, 0.911, 0.921, 0.931, 0.941");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.502, 0.512, 0.522, 0.532, 0.542", \
                  "0.602, 0.612, 0.622, 0.632, 0.642", \
                  "0.702, 0.712, 0.722, 0.732, 0.742", \
                  "0.802, 0.812, 0.822, 0.832, 0.842", \
                  "0.902, 0.912, 0.922, 0.932, 0.942");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.503, 0.513, 0.523, 0.533, 0.543", \
                  "0.603, 0.613, 0.623, 0.633, 0.643", \
                  "0.703, 0.713, 0.723, 0.733, 0.743", \
                  "0.803, 0.813, 0.823, 0.833, 0.843", \
                  "0.903, 0.913, 0.923, 0.933, 0.943");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.504, 0.514, 0.524, 0.534, 0.544", \
                  "0.604, 0.614, 0.624, 0.634, 0.644", \
                  "0.704, 0.714, 0.724, 0.734, 0.744", \
                  "0.804, 0.814, 0.824, 0.834, 0.844", \
                  "0.904, 0.914, 0.924, 0.934, 0.944");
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
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("0.505, 0.515, 0.525, 0.535, 0.545", \
                  "0.605, 0.615, 0.625, 0.635, 0.645", \
                  "0.705, 0.715, 0.725, 0.735, 0.745", \
                  "0.805, 0.815, 0.825, 0.835, 0.845", \
                  "0.905, 0.915, 0.925, 0.935, 0.945");
        }
        fall_power (kite_energy_5x5) {
          values ("0.506, 0.516, 0.526, 0.536, 0.546", \
                  "0.606, 0.616, 0.626, 0.636, 0.646", \
                  "0.706, 0.716, 0.726, 0.736, 0.746", \
                  "0.806, 0.816, 0.826, 0.836, 0.846", \
                  "0.906, 0.916, 0.926, 0.936, 0.946");
        }
      }
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("0.507, 0.517, 0.527, 0.537, 0.547", \
                  "0.607, 0.617, 0.627, 0.637, 0.647", \
                  "0.707, 0.717, 0.727, 0.737, 0.747", \
                  "0.807, 0.817, 0.827, 0.837, 0.847", \
                  "0.907, 0.917, 0.927, 0.937, 0.947");
        }
        fall_power (kite_energy_5x5) {
          values ("0.508, 0.518, 0.528, 0.538, 0.548", \
                  "0.608, 0.618, 0.628, 0.638, 0.648", \
                  "0.708, 0.718, 0.728, 0.738, 0.748", \
                  "0.808, 0.818, 0.828, 0.838, 0.848", \
                  "0.908, 0.918, 0.928, 0.938, 0.948");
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
      value : 105;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 0.5;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 120;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 1;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 110;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 1.5;
    }
    leakage_power () {
      when : "A | ISO";
      related_pg_pin : VDD;
      value : 135;
    }
    leakage_power () {
      when : "A | ISO";
      related_pg_pin : IOVDD;
      value : 2;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036;
      rise_capacitance : 0.0036;
      fall_capacitance : 0.0036;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0028;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0028;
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
      timing () {
        related_pin : "ISO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.501, 0.511, 0.521, 0.531, 0.541", \
                  "0.601, 0.611, 0.621, 0.631, 0.641", \
                  "0.701, 0.711, 0.721, 0.731, 0.741", \
                  "0.801, 0.811, 0.821, 0.831, 0.841", \
                  "0.901, 0.911, 0.921, 0.931, 0.941");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.502, 0.512, 0.522, 0.532, 0.542", \
                  "0.602, 0.612, 0.622, 0.632, 0.642", \
                  "0.702, 0.712, 0.722, 0.732, 0.742", \
                  "0.802, 0.812, 0.822, 0.832, 0.842", \
                  "0.902, 0.912, 0.922, 0.932, 0.942");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.503, 0.513, 0.523, 0.533, 0.543", \
                  "0.603, 0.613, 0.623, 0.633, 0.643", \
                  "0.703, 0.713, 0.723, 0.733, 0.743", \
                  "0.803, 0.813, 0.823, 0.833, 0.843", \
                  "0.903, 0.913, 0.923, 0.933, 0.943");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("0.504, 0.514, 0.524, 0.534, 0.544", \
                  "0.604, 0.614, 0.624, 0.634, 0.644", \
                  "0.704, 0.714, 0.724, 0.734, 0.744", \
                  "0.804, 0.814, 0.824, 0.834, 0.844", \
                  "0.904, 0.914, 0.924, 0.934, 0.944");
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
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("0.505, 0.515, 0.525, 0.535, 0.545", \
                  "0.605, 0.615, 0.625, 0.635, 0.645", \
                  "0.705, 0.715, 0.725, 0.735, 0.745", \
                  "0.805, 0.815, 0.825, 0.835, 0.845", \
                  "0.905, 0.915, 0.925, 0.935, 0.945");
        }
        fall_power (kite_energy_5x5) {
          values ("0.506, 0.516, 0.526, 0.536, 0.546", \
                  "0.606, 0.616, 0.626, 0.636, 0.646", \
                  "0.706, 0.716, 0.726, 0.736, 0.746", \
                  "0.806, 0.816, 0.826, 0.836, 0.846", \
                  "0.906, 0.916, 0.926, 0.936, 0.946");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("0.507, 0.517, 0.527, 0.537, 0.547", \
                  "0.607, 0.617, 0.627, 0.637, 0.647", \
                  "0.707, 0.717, 0.727, 0.737, 0.747", \
                  "0.807, 0.817, 0.827, 0.837, 0.847", \
                  "0.907, 0.917, 0.927, 0.937, 0.947");
        }
        fall_power (kite_energy_5x5) {
          values ("0.508, 0.518, 0.528, 0.538, 0.548", \
                  "0.608, 0.618, 0.628, 0.638, 0.648", \
                  "0.708, 0.718, 0.728, 0.738, 0.748", \
                  "0.808, 0.818, 0.828, 0.838, 0.848", \
                  "0.908, 0.918, 0.928, 0.938, 0.948");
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
