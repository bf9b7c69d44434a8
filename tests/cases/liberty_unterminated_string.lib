library (garbled) {
  time_unit : "1ns";
  cell (og_mux2_2) {
    pin (X) {
      direction : output;
      function : "(!S*A0)+(S*A1);
    }
  }
}
