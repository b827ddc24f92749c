/* Made-up constraint tables for the kit comparison tests, not a characterisation. */
library (figard_DFFHQNx1_ASAP7_75t_R_tt_0p70v_fresh) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (constraint_template_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 20, 80");
    index_2 ("5, 40");
  }
  lu_table_template (mpw_constraint_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 20, 80");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_3) {
          values ("30, 31, 33");
        }
        fall_constraint (mpw_constraint_template_3) {
          values ("25, 26, 28");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x2) {
          values ( \
            "13.0, 12.5", \
            "14.0, 15.0", \
            "20.0, 22.0" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          values ( \
            "8.0, 9.0", \
            "11.0, 12.0", \
            "15.0, 20.01" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x2) {
          values ( \
            "-4.0, -2.0", \
            "-1.0, 1.0", \
            "3.0, 3.5" \
          );
        }
        fall_constraint (constraint_template_3x2) {
          values ( \
            "2.0, 4.0", \
            "6.0, 8.0", \
            "10.0, 12.0" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
}
