/* Specify writer cases */
library (specify_cells) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3, 1.2");
    index_2 ("0.005, 0.035, 0.13");
  }
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ( \
            "0.04423, 0.11573, 0.25489", \
            "0.08653, 0.26558, 0.35978", \
            "0.16864, 0.40555, 0.50737" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.03679, 0.06410, 0.04721", \
            "0.06979, 0.20499, 0.14935", \
            "0.13409, 0.31822, 0.29378" \
          );
        }
      }
    }
  }
  cell (nand2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("1, 2, 3", "4, 0.5004, 6", "7, 8, 9");
        }
        cell_fall (delay_template) {
          values ("1, 2, 3", "4, 0.4996, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("1, 2, 3", "4, 1.25, 6", "7, 8, 9");
        }
        cell_fall (delay_template) {
          values ("1, 2, 3", "4, -0.0123, 6", "7, 8, 9");
        }
      }
    }
  }
  cell (tiehi) {
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
}
