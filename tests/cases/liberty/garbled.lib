/* hand-written test case: a Liberty file whose cell group is never closed */
library (case_garbled) {
  time_unit : "1ns";
  cell (case_inv_1) {
    area : 1;
    pin (Y) {
      direction : output;
    }
}
