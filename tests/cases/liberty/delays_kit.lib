library (kit_like_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.004, 0.016, 0.05");
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pin (D) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0020;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.16, 0.26, 0.45", \
            "0.20, 0.30, 0.50", \
            "0.24, 0.34, 0.55" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.14, 0.22, 0.35", \
            "0.18, 0.26, 0.40", \
            "0.22, 0.30, 0.45" \
          );
        }
      }
    }
  }
  cell (sg13g2_mux4_1) {
    area : 38.1024;
    pin (A0) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.20, 0.28, 0.45", \
            "0.24, 0.32, 0.50", \
            "0.28, 0.36, 0.55" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.22, 0.30, 0.45", \
            "0.26, 0.34, 0.50", \
            "0.30, 0.38, 0.55" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    pin (D) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0020;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.26, 0.36, 0.55", \
            "0.30, 0.40, 0.60", \
            "0.34, 0.44, 0.65" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.24, 0.32, 0.50", \
            "0.28, 0.36, 0.55", \
            "0.32, 0.40, 0.60" \
          );
        }
      }
    }
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    pin (A0) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.10, 0.14, 0.28", \
            "0.12, 0.16, 0.30", \
            "0.16, 0.20, 0.34" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.12, 0.16, 0.30", \
            "0.14, 0.18, 0.32", \
            "0.18, 0.22, 0.36" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.06, 0.10, 0.18", \
            "0.08, 0.12, 0.20", \
            "0.12, 0.16, 0.24" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.05, 0.07, 0.14", \
            "0.06, 0.08, 0.16", \
            "0.10, 0.12, 0.20" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.08, 0.12, 0.28", \
            "0.10, 0.14, 0.30", \
            "0.16, 0.20, 0.34" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.10, 0.14, 0.30", \
            "0.12, 0.16, 0.32", \
            "0.18, 0.22, 0.36" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_4) {
    area : 14.5152;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.06, 0.08, 0.18", \
            "0.09, 0.11, 0.20", \
            "0.12, 0.16, 0.24" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.05, 0.07, 0.14", \
            "0.07, 0.09, 0.16", \
            "0.10, 0.12, 0.20" \
          );
        }
      }
    }
  }
}
