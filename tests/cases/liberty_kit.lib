library (kit_stand_in) {
  /* The units and the table axes differ from ours so that a slip in either shows in the datasheet test. */
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("2, 12, 50");
    index_2 ("20, 100, 400");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 0.063;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          values ( \
            "12, 20, 60", \
            "32, 44, 90", \
            "100, 120, 170" \
          );
        }
        rise_transition (load_by_slew) {
          values ( \
            "14, 22, 70", \
            "40, 52, 100", \
            "110, 120, 180" \
          );
        }
        cell_fall (load_by_slew) {
          values ( \
            "10, 18, 50", \
            "26, 38, 80", \
            "90, 110, 150" \
          );
        }
        fall_transition (load_by_slew) {
          values ( \
            "10, 16, 52", \
            "30, 40, 84", \
            "96, 104, 150" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 2.87;
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_leakage_power : 0.058;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
}
