library (obcell_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.002, 0.012, 0.05");
  }
  cell (obc_inv_x1) {
    area : 4.8384;
    cell_leakage_power : 235;
    leakage_power () {
      value : 352;
      when : "A";
    }
    leakage_power () {
      value : 118;
      when : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00224;
      rise_capacitance : 0.00229;
      fall_capacitance : 0.00219;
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
            "0.015, 0.045, 0.135", \
            "0.03, 0.075, 0.165", \
            "0.09, 0.15, 0.27" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.018, 0.06, 0.225", \
            "0.03, 0.069, 0.234", \
            "0.075, 0.105, 0.27" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.012, 0.03, 0.105", \
            "0.024, 0.054, 0.135", \
            "0.075, 0.12, 0.225" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.015, 0.045, 0.165", \
            "0.024, 0.051, 0.171", \
            "0.066, 0.09, 0.21" \
          );
        }
      }
    }
  }
  cell (obc_tie) {
    area : 4.8384;
    cell_leakage_power : 2.1;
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
