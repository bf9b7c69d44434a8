library (garbled) {
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.4");
    index_2 ("0.001, 0.01, 0.04");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.4");
  }
  cell (og_clkbuf_8) {
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.05", \
            "0.07, 0.08, 0.09" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.05, 0.06" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.1, 0.2, 0.3, 0.4");
        }
      }
    }
  }
}
