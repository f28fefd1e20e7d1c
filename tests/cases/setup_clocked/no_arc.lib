/* Own test case for the clocked setup check: no_arc */
library (ilex_try) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (ilex_dfsei_1) {
    pin (D) {
      direction : input;
    }
  }
}
