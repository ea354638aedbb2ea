/* two-supply probe for the Liberty reader */
library (views_small) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 1.2);
  voltage_map (IOVDD, 3.3);
  lu_table_template (probe_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("2, 10, 30");
  }
  cell (probe_x1) {
    area : 12.5;
    pin (X) {
      direction : output; // closes on the same line
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (probe_2x3) {
          values ("0.11, 0.12, 0.13", \
                  "0.21, 0.22, 0.23");
        }
      }
    }
  }
}
