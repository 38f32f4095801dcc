library (obcell_typ_1p20V_25C) {
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.002, 0.012, 0.05");
  }
  cell (obc_inv_x1) {
    area : 4.8384;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ( \
            "0.010, 0.030, 0.090", \
            "0.020, 0.050", \
            "0.060, 0.100, 0.180" \
          );
        }
      }
    }
  }
}
