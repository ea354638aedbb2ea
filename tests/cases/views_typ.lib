/* probe library of tests/test_views.py, corner typ */
library (views_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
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
      value : 120;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 300;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 150;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 280;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0022;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0021;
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
          values ("1.001, 1.011, 1.021, 1.031, 1.041", \
                  "1.101, 1.111, 1.121, 1.131, 1.141", \
                  "1.201, 1.211, 1.221, 1.231, 1.241", \
                  "1.301, 1.311, 1.321, 1.331, 1.341", \
                  "1.401, 1.411, 1.421, 1.431, 1.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.002, 1.012, 1.022, 1.032, 1.042", \
                  "1.102, 1.112, 1.122, 1.132, 1.142", \
                  "1.202, 1.212, 1.222, 1.232, 1.242", \
                  "1.302, 1.312, 1.322, 1.332, 1.342", \
                  "1.402, 1.412, 1.422, 1.432, 1.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.003, 1.013, 1.023, 1.033, 1.043", \
                  "1.103, 1.113, 1.123, 1.133, 1.143", \
                  "1.203, 1.213, 1.223, 1.233, 1.243", \
                  "1.303, 1.313, 1.323, 1.333, 1.343", \
                  "1.403, 1.413, 1.423, 1.433, 1.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.004, 1.014, 1.024, 1.034, 1.044", \
                  "1.104, 1.114, 1.124, 1.134, 1.144", \
                  "1.204, 1.214, 1.224, 1.234, 1.244", \
                  "1.304, 1.314, 1.324, 1.334, 1.344", \
                  "1.404, 1.414, 1.424, 1.434, 1.444");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("1.005, 1.015, 1.025, 1.035, 1.045", \
                  "1.105, 1.115, 1.125, 1.135, 1.145", \
                  "1.205, 1.215, 1.225, 1.235, 1.245", \
                  "1.305, 1.315, 1.325, 1.335, 1.345", \
                  "1.405, 1.415, 1.425, 1.435, 1.445");
        }
        fall_power (kite_energy_5x5) {
          values ("1.006, 1.016, 1.026, 1.036, 1.046", \
                  "1.106, 1.116, 1.126, 1.136, 1.146", \
                  "1.206, 1.216, 1.226, 1.236, 1.246", \
                  "1.306, 1.316, 1.326, 1.336, 1.346", \
                  "1.406, 1.416, 1.426, 1.436, 1.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("1.007, 1.017, 1.027, 1.037, 1.047", \
                  "1.107, 1.117, 1.127, 1.137, 1.147", \
                  "1.207, 1.217, 1.227, 1.237, 1.247", \
                  "1.307, 1.317, 1.327, 1.337, 1.347", \
                  "1.407, 1.417, 1.427, 1.437, 1.447");
        }
        fall_power (kite_energy_5x5) {
          values ("1.008, 1.018, 1.028, 1.038, 1.048", \
                  "1.108, 1.118, 1.128, 1.138, 1.148", \
                  "1.208, 1.218, 1.228, 1.238, 1.248", \
                  "1.308, 1.318, 1.328, 1.338, 1.348", \
                  "1.408, 1.418, 1.428, 1.438, 1.448");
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
      value : 120;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 300;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 150;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 280;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0022;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0021;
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
          values ("1.001, 1.011, 1.021, 1.031, 1.041", \
                  "1.101, 1.111, 1.121, 1.131, 1.141", \
                  "1.201, 1.211, 1.221, 1.231, 1.241", \
                  "1.301, 1.311, 1.321, 1.331, 1.341", \
                  "1.401, 1.411, 1.421, 1.431, 1.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.002, 1.012, 1.022, 1.032, 1.042", \
                  "1.102, 1.112, 1.122, 1.132, 1.142", \
                  "1.202, 1.212, 1.222, 1.232, 1.242", \
                  "1.302, 1.312, 1.322, 1.332, 1.342", \
                  "1.402, 1.412, 1.422, 1.432, 1.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.003, 1.013, 1.023, 1.033, 1.043", \
                  "1.103, 1.113, 1.123, 1.133, 1.143", \
                  "1.203, 1.213, 1.223, 1.233, 1.243", \
                  "1.303, 1.313, 1.323, 1.333, 1.343", \
                  "1.403, 1.413, 1.423, 1.433, 1.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.004, 1.014, 1.024, 1.034, 1.044", \
                  "1.104, 1.114, 1.124, 1.134, 1.144", \
                  "1.204, 1.214, 1.224, 1.234, 1.244", \
                  "1.304, 1.314, 1.324, 1.334, 1.344", \
                  "1.404, 1.414, 1.424, 1.434, 1.444");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("1.005, 1.015, 1.025, 1.035, 1.045", \
                  "1.105, 1.115, 1.125, 1.135, 1.145", \
                  "1.205, 1.215, 1.225, 1.235, 1.245", \
                  "1.305, 1.315, 1.325, 1.335, 1.345", \
                  "1.405, 1.415, 1.425, 1.435, 1.445");
        }
        fall_power (kite_energy_5x5) {
          values ("1.006, 1.016, 1.026, 1.036, 1.046", \
                  "1.106, 1.116, 1.126, 1.136, 1.146", \
                  "1.206, 1.216, 1.226, 1.236, 1.246", \
                  "1.306, 1.316, 1.326, 1.336, 1.346", \
                  "1.406, 1.416, 1.426, 1.436, 1.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("1.007, 1.017, 1.027, 1.037, 1.047", \
                  "1.107, 1.117, 1.127, 1.137, 1.147", \
                  "1.207, 1.217, 1.227, 1.237, 1.247", \
                  "1.307, 1.317, 1.327, 1.337, 1.347", \
                  "1.407, 1.417, 1.427, 1.437, 1.447");
        }
        fall_power (kite_energy_5x5) {
          values ("1.008, 1.018, 1.028, 1.038, 1.048", \
                  "1.108, 1.118, 1.128, 1.138, 1.148", \
                  "1.208, 1.218, 1.228, 1.238, 1.248", \
                  "1.308, 1.318, 1.328, 1.338, 1.348", \
                  "1.408, 1.418, 1.428, 1.438, 1.448");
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
      value : 120;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : IOVDD;
      value : 300;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 150;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : IOVDD;
      value : 280;
    }
    pin (A) {
      direction : input;
      related_power_pin : IOVDD;
      related_ground_pin : VSS;
      capacitance : 0.0022;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0021;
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
          values ("1.001, 1.011, 1.021, 1.031, 1.041", \
                  "1.101, 1.111, 1.121, 1.131, 1.141", \
                  "1.201, 1.211, 1.221, 1.231, 1.241", \
                  "1.301, 1.311, 1.321, 1.331, 1.341", \
                  "1.401, 1.411, 1.421, 1.431, 1.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.002, 1.012, 1.022, 1.032, 1.042", \
                  "1.102, 1.112, 1.122, 1.132, 1.142", \
                  "1.202, 1.212, 1.222, 1.232, 1.242", \
                  "1.302, 1.312, 1.322, 1.332, 1.342", \
                  "1.402, 1.412, 1.422, 1.432, 1.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.003, 1.013, 1.023, 1.033, 1.043", \
                  "1.103, 1.113, 1.123, 1.133, 1.143", \
                  "1.203, 1.213, 1.223, 1.233, 1.243", \
                  "1.303, 1.313, 1.323, 1.333, 1.343", \
                  "1.403, 1.413, 1.423, 1.433, 1.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.004, 1.014, 1.024, 1.034, 1.044", \
                  "1.104, 1.114, 1.124, 1.134, 1.144", \
                  "1.204, 1.214, 1.224, 1.234, 1.244", \
                  "1.304, 1.314, 1.324, 1.334, 1.344", \
                  "1.404, 1.414, 1.424, 1.434, 1.444");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("1.005, 1.015, 1.025, 1.035, 1.045", \
                  "1.105, 1.115, 1.125, 1.135, 1.145", \
                  "1.205, 1.215, 1.225, 1.235, 1.245", \
                  "1.305, 1.315, 1.325, 1.335, 1.345", \
                  "1.405, 1.415, 1.425, 1.435, 1.445");
        }
        fall_power (kite_energy_5x5) {
          values ("1.006, 1.016, 1.026, 1.036, 1.046", \
                  "1.106, 1.116, 1.126, 1.136, 1.146", \
                  "1.206, 1.216, 1.226, 1.236, 1.246", \
                  "1.306, 1.316, 1.326, 1.336, 1.346", \
                  "1.406, 1.416, 1.426, 1.436, 1.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("1.007, 1.017, 1.027, 1.037, 1.047", \
                  "1.107, 1.117, 1.127, 1.137, 1.147", \
                  "1.207, 1.217, 1.227, 1.237, 1.247", \
                  "1.307, 1.317, 1.327, 1.337, 1.347", \
                  "1.407, 1.417, 1.427, 1.437, 1.447");
        }
        fall_power (kite_energy_5x5) {
          values ("1.008, 1.018, 1.028, 1.038, 1.048", \
                  "1.108, 1.118, 1.128, 1.138, 1.148", \
                  "1.208, 1.218, 1.228, 1.238, 1.248", \
                  "1.308, 1.318, 1.328, 1.338, 1.348", \
                  "1.408, 1.418, 1.428, 1.438, 1.448");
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
      value : 110;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : IOVDD;
      value : 10;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDD;
      value : 110;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : IOVDD;
      value : 35;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDD;
      value : 140;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : IOVDD;
      value : 12;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDD;
      value : 140;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : IOVDD;
      value : 33;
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
            values ("1.501, 1.511, 1.521, 1.531, 1.541", \
                    "1.601, 1.611, 1.621, 1.631, 1.641", \
                    "1.701, 1.711, 1.721, 1.731, 1.741", \
                    "1.801, 1.811, 1.821, 1.831, 1.841", \
                    "1.901, 1.911, 1.921, 1.931, 1.941");
          }
          cell_fall (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("1.502, 1.512, 1.522, 1.532, 1.542", \
                    "1.602, 1.612, 1.622, 1.632, 1.642", \
                    "1.702, 1.712, 1.722, 1.732, 1.742", \
                    "1.802, 1.812, 1.822, 1.832, 1.842", \
                    "1.902, 1.912, 1.922, 1.932, 1.942");
          }
          rise_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("1.503, 1.513, 1.523, 1.533, 1.543", \
                    "1.603, 1.613, 1.623, 1.633, 1.643", \
                    "1.703, 1.713, 1.723, 1.733, 1.743", \
                    "1.803, 1.813, 1.823, 1.833, 1.843", \
                    "1.903, 1.913, 1.923, 1.933, 1.943");
          }
          fall_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("1.504, 1.514, 1.524, 1.534, 1.544", \
                    "1.604, 1.614, 1.624, 1.634, 1.644", \
                    "1.704, 1.714, 1.724, 1.734, 1.744", \
                    "1.804, 1.814, 1.824, 1.834, 1.844", \
                    "1.904, 1.914, 1.924, 1.934, 1.944");
          }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
          cell_rise (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("1.601, 1.611, 1.621, 1.631, 1.641", \
                    "1.701, 1.711, 1.721, 1.731, 1.741", \
                    "1.801, 1.811, 1.821, 1.831, 1.841", \
                    "1.901, 1.911, 1.921, 1.931, 1.941", \
                    "2.001, 2.011, 2.021, 2.031, 2.041");
          }
          cell_fall (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("1.602, 1.612, 1.622, 1.632, 1.642", \
                    "1.702, 1.712, 1.722, 1.732, 1.742", \
                    "1.802, 1.812, 1.822, 1.832, 1.842", \
                    "1.902, 1.912, 1.922, 1.932, 1.942", \
                    "2.002, 2.012, 2.022, 2.032, 2.042");
          }
          rise_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("1.603, 1.613, 1.623, 1.633, 1.643", \
                    "1.703, 1.713, 1.723, 1.733, 1.743", \
                    "1.803, 1.813, 1.823, 1.833, 1.843", \
                    "1.903, 1.913, 1.923, 1.933, 1.943", \
                    "2.003, 2.013, 2.023, 2.033, 2.043");
          }
          fall_transition (kite_5x5) {
            index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
            index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
            values ("1.604, 1.614, 1.624, 1.634, 1.644", \
                    "1.704, 1.714, 1.724, 1.734, 1.744", \
                    "1.804, 1.814, 1.824, 1.834, 1.844", \
                    "1.904, 1.914, 1.924, 1.934, 1.944", \
                    "2.004, 2.014, 2.024, 2.034, 2.044");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
          rise_power (kite_energy_5x5) {
            values ("1.505, 1.515, 1.525, 1.535, 1.545", \
                    "1.605, 1.615, 1.625, 1.635, 1.645", \
                    "1.705, 1.715, 1.725, 1.735, 1.745", \
                    "1.805, 1.815, 1.825, 1.835, 1.845", \
                    "1.905, 1.915, 1.925, 1.935, 1.945");
          }
          fall_power (kite_energy_5x5) {
            values ("1.506, 1.516, 1.526, 1.536, 1.546", \
                    "1.606, 1.616, 1.626, 1.636, 1.646", \
                    "1.706, 1.716, 1.726, 1.736, 1.746", \
                    "1.806, 1.816, 1.826, 1.836, 1.846", \
                    "1.906, 1.916, 1.926, 1.936, 1.946");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
          rise_power (kite_energy_5x5) {
            values ("1.507, 1.517, 1.527, 1.537, 1.547", \
                    "1.607, 1.617, 1.627, 1.637, 1.647", \
                    "1.707, 1.717, 1.727, 1.737, 1.747", \
                    "1.807, 1.817, 1.827, 1.837, 1.847", \
                    "1.907, 1.917, 1.927, 1.937, 1.947");
          }
          fall_power (kite_energy_5x5) {
            values ("1.508, 1.518, 1.528, 1.538, 1.548", \
                    "1.608, 1.618, 1.628, 1.638, 1.648", \
                    "1.708, 1.718, 1.728, 1.738, 1.748", \
                    "1.808, 1.818, 1.828, 1.838, 1.848", \
                    "1.908, 1.918, 1.928, 1.938, 1.948");
          }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
          rise_power (kite_energy_5x5) {
            values ("1.605, 1.615, 1.625, 1.635, 1.645", \
                    "1.705, 1.715, 1.725, 1.735, 1.745", \
                    "1.805, 1.815, 1.825, 1.835, 1.845", \
                    "1.905, 1.915, 1.925, 1.935, 1.945", \
                    "2.005, 2.015, 2.025, 2.035, 2.045");
          }
          fall_power (kite_energy_5x5) {
            values ("1.606, 1.616, 1.626, 1.636, 1.646", \
                    "1.706, 1.716, 1.726, 1.736, 1.746", \
                    "1.806, 1.816, 1.826, 1.836, 1.846", \
                    "1.906, 1.916, 1.926, 1.936, 1.946", \
                    "2.006, 2.016, 2.026, 2.036, 2.046");
          }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : IOVDD;
          rise_power (kite_energy_5x5) {
            values ("1.607, 1.617, 1.627, 1.637, 1.647", \
                    "1.707, 1.717, 1.727, 1.737, 1.747", \
                    "1.807, 1.817, 1.827, 1.837, 1.847", \
                    "1.907, 1.917, 1.927, 1.937, 1.947", \
                    "2.007, 2.017, 2.027, 2.037, 2.047");
          }
          fall_power (kite_energy_5x5) {
            values ("1.608, 1.618, 1.628, 1.638, 1.648", \
                    "1.708, 1.718, 1.728, 1.738, 1.748", \
                    "1.808, 1.818, 1.828, 1.838, 1.848", \
                    "1.908, 1.918, 1.928, 1.938, 1.948", \
                    "2.008, 2.018, 2.028, 2.038, 2.048");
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
      value : 40;
    }
    leakage_power () {
      related_pg_pin : IOVDD;
      value : 70;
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
      value : 210;
    }
    leakage_power () {
      when : "!A & !ISO_N";
      related_pg_pin : IOVDD;
      value : 1;
    }
    leakage_power () {
      when : "!A & ISO_N";
      related_pg_pin : VDD;
      value : 240;
    }
    leakage_power () {
      when : "!A & ISO_N";
      related_pg_pin : IOVDD;
      value : 2;
    }
    leakage_power () {
      when : "A & !ISO_N";
      related_pg_pin : VDD;
      value : 220;
    }
    leakage_power () {
      when : "A & !ISO_N";
      related_pg_pin : IOVDD;
      value : 3;
    }
    leakage_power () {
      when : "A & ISO_N";
      related_pg_pin : VDD;
      value : 270;
    }
    leakage_power () {
      when : "A & ISO_N";
      related_pg_pin : IOVDD;
      value : 4;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0037;
      rise_capacitance : 0.0037;
      fall_capacitance : 0.0037;
      isolation_cell_data_pin : true;
    }
    pin (ISO_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0029;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0029;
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
          values ("1.001, 1.011, 1.021, 1.031, 1.041", \
                  "1.101, 1.111, 1.121, 1.131, 1.141", \
                  "1.201, 1.211, 1.221, 1.231, 1.241", \
                  "1.301, 1.311, 1.321, 1.331, 1.341", \
                  "1.401, 1.411, 1.421, 1.431, 1.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.002, 1.012, 1.022, 1.032, 1.042", \
                  "1.102, 1.112, 1.122, 1.132, 1.142", \
                  "1.202, 1.212, 1.222, 1.232, 1.242", \
                  "1.302, 1.312, 1.322, 1.332, 1.342", \
                  "1.402, 1.412, 1.422, 1.432, 1.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.003, 1.013, 1.023, 1.033, 1.043", \
                  "1.103, 1.113, 1.123, 1.133, 1.143", \
                  "1.203, 1.213, 1.223, 1.233, 1.243", \
                  "1.303, 1.313, 1.323, 1.333, 1.343", \
                  "1.403, 1.413, 1.423, 1.433, 1.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.004, 1.014, 1.024, 1.034, 1.044", \
                  "1.104, 1.114, 1.124, 1.134, 1.144", \
                  "1.204, 1.214, 1.224, 1.234, 1.244", \
                  "1.304, 1.314, 1.324, 1.334, 1.344", \
                  "1.404, 1.414, 1.424, 1.434, 1.444");
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.501, 1.511, 1.521, 1.531, 1.541", \
                  "1.601, 1.611, 1.621, 1.631, 1.641", \
                  "1.701, 1.711, 1.721, 1.731, 1.741", \
                  "1.801, 1.811, 1.821, 1.831, 1.841", \
                  "1.901, 1.911, 1.921, 1.931, 1.941");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.502, 1.512, 1.522, 1.532, 1.542", \
                  "1.602, 1.612, 1.622, 1.632, 1.642", \
                  "1.702, 1.712, 1.722, 1.732, 1.742", \
                  "1.802, 1.812, 1.822, 1.832, 1.842", \
                  "1.902, 1.912, 1.922, 1.932, 1.942");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.503, 1.513, 1.523, 1.533, 1.543", \
                  "1.603, 1.613, 1.623, 1.633, 1.643", \
                  "1.703, 1.713, 1.723, 1.733, 1.743", \
                  "1.803, 1.813, 1.823, 1.833, 1.843", \
                  "1.903, 1.913, 1.923, 1.933, 1.943");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.504, 1.514, 1.524, 1.534, 1.544", \
                  "1.604, 1.614, 1.624, 1.634, 1.644", \
                  "1.704, 1.714, 1.724, 1.734, 1.744", \
                  "1.804, 1.814, 1.824, 1.834, 1.844", \
                  "1.904, 1.914, 1.924, 1.934, 1.944");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("1.005, 1.015, 1.025, 1.035, 1.045", \
                  "1.105, 1.115, 1.125, 1.135, 1.145", \
                  "1.205, 1.215, 1.225, 1.235, 1.245", \
                  "1.305, 1.315, 1.325, 1.335, 1.345", \
                  "1.405, 1.415, 1.425, 1.435, 1.445");
        }
        fall_power (kite_energy_5x5) {
          values ("1.006, 1.016, 1.026, 1.036, 1.046", \
                  "1.106, 1.116, 1.126, 1.136, 1.146", \
                  "1.206, 1.216, 1.226, 1.236, 1.246", \
                  "1.306, 1.316, 1.326, 1.336, 1.346", \
                  "1.406, 1.416, 1.426, 1.436, 1.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("1.007, 1.017, 1.027, 1.037, 1.047", \
                  "1.107, 1.117, 1.127, 1.137, 1.147", \
                  "1.207, 1.217, 1.227, 1.237, 1.247", \
                  "1.307, 1.317, 1.327, 1.337, 1.347", \
                  "1.407, 1.417, 1.427, 1.437, 1.447");
        }
        fall_power (kite_energy_5x5) {
          values ("1.008, 1.018, 1.028, 1.038, 1.048", \
                  "1.108, 1.118, 1.128, 1.138, 1.148", \
                  "1.208, 1.218, 1.228, 1.238, 1.248", \
                  "1.308, 1.318, 1.328, 1.338, 1.348", \
                  "1.408, 1.418, 1.428, 1.438, 1.448");
        }
      }
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("1.505, 1.515, 1.525, 1.535, 1.545", \
                  "1.605, 1.615, 1.625, 1.635, 1.645", \
                  "1.705, 1.715, 1.725, 1.735, 1.745", \
                  "1.805, 1.815, 1.825, 1.835, 1.845", \
                  "1.905, 1.915, 1.925, 1.935, 1.945");
        }
        fall_power (kite_energy_5x5) {
          values ("1.506, 1.516, 1.526, 1.536, 1.546", \
                  "1.606, 1.616, 1.626, 1.636, 1.646", \
                  "1.706, 1.716, 1.726, 1.736, 1.746", \
                  "1.806, 1.816, 1.826, 1.836, 1.846", \
                  "1.906, 1.916, 1.926, 1.936, 1.946");
        }
      }
      internal_power () {
        related_pin : "ISO_N";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("1.507, 1.517, 1.527, 1.537, 1.547", \
                  "1.607, 1.617, 1.627, 1.637, 1.647", \
                  "1.707, 1.717, 1.727, 1.737, 1.747", \
                  "1.807, 1.817, 1.827, 1.837, 1.847", \
                  "1.907, 1.917, 1.927, 1.937, 1.947");
        }
        fall_power (kite_energy_5x5) {
          values ("1.508, 1.518, 1.528, 1.538, 1.548", \
                  "1.608, 1.618, 1.628, 1.638, 1.648", \
                  "1.708, 1.718, 1.728, 1.738, 1.748", \
                  "1.808, 1.818, 1.828, 1.838, 1.848", \
                  "1.908, 1.918, 1.928, 1.938, 1.948");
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
      value : 210;
    }
    leakage_power () {
      when : "!A & !ISO";
      related_pg_pin : IOVDD;
      value : 1;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : VDD;
      value : 240;
    }
    leakage_power () {
      when : "!A & ISO";
      related_pg_pin : IOVDD;
      value : 2;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : VDD;
      value : 220;
    }
    leakage_power () {
      when : "A & !ISO";
      related_pg_pin : IOVDD;
      value : 3;
    }
    leakage_power () {
      when : "A | ISO";
      related_pg_pin : VDD;
      value : 270;
    }
    leakage_power () {
      when : "A | ISO";
      related_pg_pin : IOVDD;
      value : 4;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0037;
      rise_capacitance : 0.0037;
      fall_capacitance : 0.0037;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0029;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0029;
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
          values ("1.001, 1.011, 1.021, 1.031, 1.041", \
                  "1.101, 1.111, 1.121, 1.131, 1.141", \
                  "1.201, 1.211, 1.221, 1.231, 1.241", \
                  "1.301, 1.311, 1.321, 1.331, 1.341", \
                  "1.401, 1.411, 1.421, 1.431, 1.441");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.002, 1.012, 1.022, 1.032, 1.042", \
                  "1.102, 1.112, 1.122, 1.132, 1.142", \
                  "1.202, 1.212, 1.222, 1.232, 1.242", \
                  "1.302, 1.312, 1.322, 1.332, 1.342", \
                  "1.402, 1.412, 1.422, 1.432, 1.442");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.003, 1.013, 1.023, 1.033, 1.043", \
                  "1.103, 1.113, 1.123, 1.133, 1.143", \
                  "1.203, 1.213, 1.223, 1.233, 1.243", \
                  "1.303, 1.313, 1.323, 1.333, 1.343", \
                  "1.403, 1.413, 1.423, 1.433, 1.443");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.004, 1.014, 1.024, 1.034, 1.044", \
                  "1.104, 1.114, 1.124, 1.134, 1.144", \
                  "1.204, 1.214, 1.224, 1.234, 1.244", \
                  "1.304, 1.314, 1.324, 1.334, 1.344", \
                  "1.404, 1.414, 1.424, 1.434, 1.444");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.501, 1.511, 1.521, 1.531, 1.541", \
                  "1.601, 1.611, 1.621, 1.631, 1.641", \
                  "1.701, 1.711, 1.721, 1.731, 1.741", \
                  "1.801, 1.811, 1.821, 1.831, 1.841", \
                  "1.901, 1.911, 1.921, 1.931, 1.941");
        }
        cell_fall (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.502, 1.512, 1.522, 1.532, 1.542", \
                  "1.602, 1.612, 1.622, 1.632, 1.642", \
                  "1.702, 1.712, 1.722, 1.732, 1.742", \
                  "1.802, 1.812, 1.822, 1.832, 1.842", \
                  "1.902, 1.912, 1.922, 1.932, 1.942");
        }
        rise_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.503, 1.513, 1.523, 1.533, 1.543", \
                  "1.603, 1.613, 1.623, 1.633, 1.643", \
                  "1.703, 1.713, 1.723, 1.733, 1.743", \
                  "1.803, 1.813, 1.823, 1.833, 1.843", \
                  "1.903, 1.913, 1.923, 1.933, 1.943");
        }
        fall_transition (kite_5x5) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2.0");
          index_2 ("0.002, 0.01, 0.03, 0.08, 0.2");
          values ("1.504, 1.514, 1.524, 1.534, 1.544", \
                  "1.604, 1.614, 1.624, 1.634, 1.644", \
                  "1.704, 1.714, 1.724, 1.734, 1.744", \
                  "1.804, 1.814, 1.824, 1.834, 1.844", \
                  "1.904, 1.914, 1.924, 1.934, 1.944");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("1.005, 1.015, 1.025, 1.035, 1.045", \
                  "1.105, 1.115, 1.125, 1.135, 1.145", \
                  "1.205, 1.215, 1.225, 1.235, 1.245", \
                  "1.305, 1.315, 1.325, 1.335, 1.345", \
                  "1.405, 1.415, 1.425, 1.435, 1.445");
        }
        fall_power (kite_energy_5x5) {
          values ("1.006, 1.016, 1.026, 1.036, 1.046", \
                  "1.106, 1.116, 1.126, 1.136, 1.146", \
                  "1.206, 1.216, 1.226, 1.236, 1.246", \
                  "1.306, 1.316, 1.326, 1.336, 1.346", \
                  "1.406, 1.416, 1.426, 1.436, 1.446");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("1.007, 1.017, 1.027, 1.037, 1.047", \
                  "1.107, 1.117, 1.127, 1.137, 1.147", \
                  "1.207, 1.217, 1.227, 1.237, 1.247", \
                  "1.307, 1.317, 1.327, 1.337, 1.347", \
                  "1.407, 1.417, 1.427, 1.437, 1.447");
        }
        fall_power (kite_energy_5x5) {
          values ("1.008, 1.018, 1.028, 1.038, 1.048", \
                  "1.108, 1.118, 1.128, 1.138, 1.148", \
                  "1.208, 1.218, 1.228, 1.238, 1.248", \
                  "1.308, 1.318, 1.328, 1.338, 1.348", \
                  "1.408, 1.418, 1.428, 1.438, 1.448");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : VDD;
        rise_power (kite_energy_5x5) {
          values ("1.505, 1.515, 1.525, 1.535, 1.545", \
                  "1.605, 1.615, 1.625, 1.635, 1.645", \
                  "1.705, 1.715, 1.725, 1.735, 1.745", \
                  "1.805, 1.815, 1.825, 1.835, 1.845", \
                  "1.905, 1.915, 1.925, 1.935, 1.945");
        }
        fall_power (kite_energy_5x5) {
          values ("1.506, 1.516, 1.526, 1.536, 1.546", \
                  "1.606, 1.616, 1.626, 1.636, 1.646", \
                  "1.706, 1.716, 1.726, 1.736, 1.746", \
                  "1.806, 1.816, 1.826, 1.836, 1.846", \
                  "1.906, 1.916, 1.926, 1.936, 1.946");
        }
      }
      internal_power () {
        related_pin : "ISO";
        related_pg_pin : IOVDD;
        rise_power (kite_energy_5x5) {
          values ("1.507, 1.517, 1.527, 1.537, 1.547", \
                  "1.607, 1.617, 1.627, 1.637, 1.647", \
                  "1.707, 1.717, 1.727, 1.737, 1.747", \
                  "1.807, 1.817, 1.827, 1.837, 1.847", \
                  "1.907, 1.917, 1.927, 1.937, 1.947");
        }
        fall_power (kite_energy_5x5) {
          values ("1.508, 1.518, 1.528, 1.538, 1.548", \
                  "1.608, 1.618, 1.628, 1.638, 1.648", \
                  "1.708, 1.718, 1.728, 1.738, 1.748", \
                  "1.808, 1.818, 1.828, 1.838, 1.848", \
                  "1.908, 1.918, 1.928, 1.938, 1.948");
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
