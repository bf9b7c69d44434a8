library (garbled) {
  time_unit : "1ns";
  cell (og_mux2_2) {
    area : 8.1648
    pin (X) {
      direction : output;
    }
  }
}
