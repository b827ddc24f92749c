library (figard_DFFHQNx1_ASAP7_75t_R_tt_0p70v_fresh) {
  comment : "figard corner tt_0p70v_fresh: vdd 0.7 V, 25 C, dvthn 0 mV, dvthp 0 mV";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 320;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (tt_0p70v_fresh) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : tt_0p70v_fresh;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.469682;
      rise_capacitance : 0.469682;
      rise_capacitance_range (0.46967, 0.469682);
      fall_capacitance : 0.469637;
      fall_capacitance_range (0.469635, 0.469637);
      input_voltage : default_VDD_VSS_input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.560498;
      rise_capacitance : 0.560498;
      rise_capacitance_range (0.44838, 0.560498);
      fall_capacitance : 0.543434;
      fall_capacitance_range (0.438208, 0.543434);
      input_voltage : default_VDD_VSS_input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 46.08;
      output_voltage : default_VDD_VSS_output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          values ( \
            "48.854, 53.9168, 62.1466, 75.8117, 100.085, 147.021, 240.348", \
            "50.3715, 55.4365, 63.6664, 77.3291, 101.609, 148.541, 241.866", \
            "53.4105, 58.4742, 66.7053, 80.3708, 104.648, 151.577, 244.908", \
            "59.0586, 64.1246, 72.355, 86.0171, 110.295, 157.231, 250.559", \
            "67.8161, 72.8846, 81.1173, 94.7821, 119.059, 165.995, 259.328", \
            "80.1786, 85.2519, 93.4861, 107.148, 131.426, 178.362, 271.699", \
            "97.3148, 102.39, 110.627, 124.302, 148.578, 195.519, 288.859" \
          );
        }
        rise_transition (delay_template_7x7) {
          values ( \
            "18.5677, 25.635, 38.1983, 62.247, 110.991, 210.626, 413.034", \
            "18.5933, 25.5967, 38.1989, 62.2306, 110.997, 210.621, 413.028", \
            "18.6275, 25.6535, 38.1373, 62.239, 110.994, 210.625, 413.034", \
            "18.5842, 25.5982, 38.2006, 62.2351, 110.997, 210.626, 413.039", \
            "18.5788, 25.6296, 38.2079, 62.2519, 111.001, 210.629, 413.039", \
            "18.6232, 25.6142, 38.2131, 62.2416, 111.007, 210.625, 413.04", \
            "18.6137, 25.7062, 38.2211, 62.2924, 111.026, 210.641, 413.037" \
          );
        }
        cell_fall (delay_template_7x7) {
          values ( \
            "48.1273, 53.6432, 62.3531, 75.3426, 96.9393, 136.996, 217.352", \
            "49.6631, 55.1875, 63.8897, 76.8832, 98.479, 138.539, 218.85", \
            "52.7044, 58.2275, 66.9344, 79.9291, 101.529, 141.591, 221.805", \
            "58.4427, 63.9684, 72.6721, 85.6693, 107.273, 147.342, 227.279", \
            "67.4045, 72.9214, 81.623, 94.6228, 116.23, 156.306, 234.889", \
            "80.1153, 85.6272, 94.3334, 107.345, 128.963, 169.05, 247.84", \
            "97.9469, 103.438, 112.129, 125.139, 146.754, 186.851, 265.667" \
          );
        }
        fall_transition (delay_template_7x7) {
          values ( \
            "19.7961, 26.0998, 36.4436, 55.2338, 92.3553, 170.22, 328.562", \
            "19.7247, 26.1702, 36.4481, 55.229, 92.3688, 170.196, 328.552", \
            "19.8365, 26.1908, 36.4951, 55.2507, 92.3736, 170.147, 328.538", \
            "19.7524, 26.2047, 36.4765, 55.2478, 92.3832, 170.036, 328.503", \
            "19.7615, 26.2107, 36.4877, 55.2516, 92.3845, 169.666, 328.41", \
            "19.9184, 26.2957, 36.5821, 55.3218, 92.4155, 168.512, 328.097", \
            "19.9416, 26.3453, 36.6065, 55.3339, 92.4102, 168.891, 327.526" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
