/* hand-written test case: an lu_table_template without a name */
library (case_unnamed) {
  lu_table_template () {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.2");
  }
}
