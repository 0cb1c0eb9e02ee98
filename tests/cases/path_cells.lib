library (path_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("5");
        }
        fall_constraint (scalar) {
          values ("5");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("40");
        }
        rise_transition (scalar) {
          values ("15");
        }
        cell_fall (scalar) {
          values ("45");
        }
        fall_transition (scalar) {
          values ("16");
        }
      }
    }
  }
  cell (DHLx2_ASAP7_75t_R) {
    area : 0.23328;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "CLK";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.55;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("30");
        }
        rise_transition (scalar) {
          values ("10");
        }
        cell_fall (scalar) {
          values ("32");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("25");
        }
        rise_transition (scalar) {
          values ("9");
        }
        cell_fall (scalar) {
          values ("31");
        }
        fall_transition (scalar) {
          values ("10");
        }
      }
    }
  }
  cell (ICGx2_ASAP7_75t_R) {
    area : 0.27702;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L , \
               L L H : - : H , \
               L H L : - : H , \
               L H H : - : H , \
               H - - : - : N ";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "(ENA) + (!ENA * SE)";
        cell_fall (scalar) {
          values ("23");
        }
        fall_transition (scalar) {
          values ("8");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("20");
        }
        rise_transition (scalar) {
          values ("8");
        }
        cell_fall (scalar) {
          values ("23");
        }
        fall_transition (scalar) {
          values ("8");
        }
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      capacitance : 2.1;
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      capacitance : 0.43;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("10");
        }
        fall_constraint (scalar) {
          values ("10");
        }
      }
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      capacitance : 0.43;
    }
  }
}
