library (nokit) {
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0");
    index_2 ("0.01, 0.2");
  }
  lu_table_template (DELAY_2x1) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 1.0");
  }
  cell (cell_a) {
    pin (Y) {
      direction : "output";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        cell_rise (${template}) {
          index_1 ("0.1, 1.0");
          values ("1, 2");
        }
      }
    }
  }
}
