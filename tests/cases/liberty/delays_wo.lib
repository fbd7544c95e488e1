library (wo_like_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0566, 0.1366, 0.5");
    index_2 ("0.0, 0.02, 0.05");
  }
  cell (cfglatch_1) {
    area : 18.3456;
    pin (D) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.0020;
    }
    pin (CLR) {
      direction : input;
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
            "0.10, 0.20, 0.40", \
            "0.14, 0.24, 0.44", \
            "0.30, 0.40, 0.60" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.08, 0.18, 0.38", \
            "0.12, 0.22, 0.42", \
            "0.28, 0.38, 0.58" \
          );
        }
      }
    }
  }
  cell (cfgmux4_1) {
    area : 25.4016;
    pin (A0) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0";
        cell_rise (delay_3x3) {
          values ( \
            "0.16, 0.24, 0.50", \
            "0.18, 0.26, 0.60", \
            "0.30, 0.40, 0.70" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.14, 0.22, 0.50", \
            "0.16, 0.24, 0.60", \
            "0.30, 0.40, 0.70" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0";
        cell_rise (delay_3x3) {
          values ( \
            "0.15, 0.23, 0.50", \
            "0.17, 0.25, 0.60", \
            "0.30, 0.40, 0.70" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.17, 0.25, 0.50", \
            "0.19, 0.27, 0.60", \
            "0.30, 0.40, 0.70" \
          );
        }
      }
    }
  }
  cell (cfgsff_1) {
    area : 21.168;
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
            "0.20, 0.30, 0.50", \
            "0.24, 0.34, 0.54", \
            "0.40, 0.50, 0.70" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.18, 0.28, 0.48", \
            "0.22, 0.32, 0.52", \
            "0.38, 0.48, 0.68" \
          );
        }
      }
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
  }
  cell (cfgmux2_1) {
    area : 12.7008;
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
    pin (SN) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.10, 0.14, 0.30", \
            "0.12, 0.16, 0.34", \
            "0.20, 0.24, 0.40" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.09, 0.13, 0.30", \
            "0.11, 0.15, 0.34", \
            "0.20, 0.24, 0.40" \
          );
        }
      }
    }
  }
  cell (inv_1) {
    area : 4.2336;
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
            "0.05, 0.09, 0.20", \
            "0.07, 0.11, 0.24", \
            "0.12, 0.16, 0.30" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.04, 0.08, 0.20", \
            "0.06, 0.10, 0.24", \
            "0.12, 0.16, 0.30" \
          );
        }
      }
    }
  }
  cell (buf_1) {
    area : 5.6448;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.08, 0.12, 0.30", \
            "0.10, 0.14, 0.34", \
            "0.20, 0.24, 0.40" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.07, 0.11, 0.30", \
            "0.09, 0.13, 0.34", \
            "0.20, 0.24, 0.40" \
          );
        }
      }
    }
  }
  cell (buf_4) {
    area : 11.2896;
    pin (A) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.06, 0.08, 0.20", \
            "0.08, 0.10, 0.24", \
            "0.12, 0.16, 0.30" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.05, 0.07, 0.20", \
            "0.07, 0.09, 0.24", \
            "0.12, 0.16, 0.30" \
          );
        }
      }
    }
  }
}
