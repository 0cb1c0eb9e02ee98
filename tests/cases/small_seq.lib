library (small_seq) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 41;
  input_threshold_pct_rise : 40;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 43;
  output_threshold_pct_rise : 42;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 31;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 69;
  slew_upper_threshold_pct_rise : 70;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.72, 2.88, 11.52");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.52;
    }
    pin (D) {
      direction : input;
      capacitance : 0.61;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ( \
            "11.5, 13.25, 19.75", \
            "14.5, 16.5, 23.0", \
            "24.25, 27.0, 34.5" \
          );
        }
      }
    }
  }
}
