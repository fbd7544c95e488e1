/* Templates and cells of a kit Liberty, cut down to small index lists */
library (nokit_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.06");
    index_2 ("0.06");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.5, 1.0");
    index_2 ("0.1, 0.2");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.06");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.2");
  }
  cell (wide_4) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.2", "0.2, 0.3");
        }
      }
    }
  }
  cell (plain_1) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.1, 0.2", "0.2, 0.3");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.1, 0.2", "0.2, 0.3");
        }
      }
    }
  }
  cell (tie) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (odd_1) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.2", "0.2, 0.3");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.1, 0.2", "0.2, 0.3");
        }
      }
    }
  }
}
