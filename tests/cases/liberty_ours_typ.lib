library (obcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.002, 0.012, 0.05");
  }
  cell (obc_inv_x1) {
    area : 4.8384;
    cell_leakage_power : 49.9;
    leakage_power () {
      value : 61.2;
      when : "A";
    }
    leakage_power () {
      value : 38.6;
      when : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00231;
      rise_capacitance : 0.00236;
      fall_capacitance : 0.00226;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.01, 0.03, 0.09", \
            "0.02, 0.05, 0.11", \
            "0.06, 0.1, 0.18" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.012, 0.04, 0.15", \
            "0.02, 0.046, 0.156", \
            "0.05, 0.07, 0.18" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.008, 0.02, 0.07", \
            "0.016, 0.036, 0.09", \
            "0.05, 0.08, 0.15" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.01, 0.03, 0.11", \
            "0.016, 0.034, 0.114", \
            "0.044, 0.06, 0.14" \
          );
        }
      }
    }
  }
  cell (obc_tie) {
    area : 4.8384;
    cell_leakage_power : 9.5;
    pin (HI) {
      direction : "output";
      function : "1";
    }
    pin (LO) {
      direction : "output";
      function : "0";
    }
  }
}
