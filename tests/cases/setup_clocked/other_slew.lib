/* Own test case for the clocked setup check: other_slew */
library (ilex_try) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0250, 0.51636, 1.263, 2.5074");
    index_2 ("0.0250, 0.51636, 1.263, 2.5074");
  }
  cell (ilex_dfsei_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.1, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2");
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.02, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2");
        }
      }
    }
  }
}
