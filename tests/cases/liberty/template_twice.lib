/* hand-written test case: one name for an lu_table_template and a power_lut_template */
library (case_twice) {
  lu_table_template (table_2) {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.2");
  }
  power_lut_template (table_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2");
  }
}
