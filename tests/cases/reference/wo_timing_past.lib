/* wo side: the median of cell_rise just past 5% */
library (wo_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.1");
  }
  cell (inv_1) {
    area : 5.4432;
    leakage_power () {
      value : 87.992;
      when : "A&!Y";
    }
    leakage_power () {
      value : 36.004;
      when : "!A&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.021002, 0.42004", "0.042004, 0.52505");
        }
        rise_transition (delay_2x2) {
          values ("0.010, 0.500", "0.030, 0.600");
        }
        cell_fall (delay_2x2) {
          values ("0.019002, 0.28503", "0.0475050, 0.38004");
        }
        fall_transition (delay_2x2) {
          values ("0.0101, 0.392", "0.036, 0.35");
        }
      }
    }
  }
}
