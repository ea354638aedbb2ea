library (domains_cells) {
  voltage_map (VDD, 1.2);
  voltage_map (IOVDD, 3.3);
  voltage_map (VSS, 0);

  cell (lsup_x1) {
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (IOVDD) { pg_type : primary_power; voltage_name : IOVDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) { direction : input; related_power_pin : VDD; related_ground_pin : VSS; }
    pin (X) { direction : output; related_power_pin : IOVDD; related_ground_pin : VSS; function : "A"; }
  }

  cell (lsdn_x1) {
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (IOVDD) { pg_type : primary_power; voltage_name : IOVDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (A) { direction : input; related_power_pin : IOVDD; related_ground_pin : VSS; }
    pin (X) { direction : output; related_power_pin : VDD; related_