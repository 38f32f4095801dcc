library (obcell_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (obc_inv_x1) {
    area : 4.8384;
    pin (A) {
      direction : "input";
      capacitance : 0.00231;
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
}
