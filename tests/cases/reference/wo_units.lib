/* wo side: the figures of wo_inside.lib in ps, fF and nW */
library (wo_typ) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1nW";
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
    index_1 ("20, 200");
    index_2 ("1, 100");
  }
  cell (inv_1) {
    area : 5.4432;
    leakage_power () {
      value : 0.087992;
      when : "A&!Y";
    }
    leakage_power () {
      value : 0.036004;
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
          values ("20.998, 419.96", "41.996, 524.95");
        }
        rise_transition (delay_2x2) {
          values ("10, 500", "30, 600");
        }
        cell_fall (delay_2x2) {
          values ("19.002, 285.03", "47.505, 380.04");
        }
        fall_transition (delay_2x2) {
          values ("10.1, 392", "36, 350");
        }
      }
    }
  }
}
