/* a stray attribute ahead of the library */
delay_model : table_lookup;
library (garbled) {
  time_unit : "1ns";
}
