/* Liberty reader case: two supplies, a template and two tables of unequal sides */
library (reader_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (inv) {
    area : 11.2896;
    pin (A) {
      direction : input;
      capacitance : 0.007;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ("0.026, 0.044, 0.2", \
                  "0.317, 0.401, 0.5");
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.2, 0.6");
          index_2 ("0.001, 0.01");
          values ("0.022, 0.036", "-0.012, 0.047", "0.1, 0.2");
        }
      }
    }
  }
}
