/* Made-up scalar tables for the mapping tests, not a characterisation. */
library (figard_DHLx1_ASAP7_75t_R_tt_0p70v_fresh) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("35");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("12");
        }
        fall_constraint (scalar) {
          values ("9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-4");
        }
        fall_constraint (scalar) {
          values ("6");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("40");
        }
        rise_transition (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("38");
        }
        fall_transition (scalar) {
          values ("18");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("30");
        }
        rise_transition (scalar) {
          values ("20");
        }
        cell_fall (scalar) {
          values ("28");
        }
        fall_transition (scalar) {
          values ("18");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
