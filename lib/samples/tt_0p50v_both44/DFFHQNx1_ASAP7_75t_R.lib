library (figard_DFFHQNx1_ASAP7_75t_R_tt_0p50v_both44) {
  comment : "figard corner tt_0p50v_both44: vdd 0.5 V, 25 C, dvthn 44 mV, dvthp 44 mV";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.5);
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
  nom_voltage : 0.5;
  operating_conditions (tt_0p50v_both44) {
    process : 1;
    temperature : 25;
    voltage : 0.5;
  }
  default_operating_conditions : tt_0p50v_both44;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.5;
    vimin : 0;
    vimax : 0.5;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.5;
    vomin : 0;
    vomax : 0.5;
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
      capacitance : 0.4247;
      rise_capacitance : 0.424656;
      rise_capacitance_range (0.424653, 0.424656);
      fall_capacitance : 0.4247;
      fall_capacitance_range (0.424694, 0.4247);
      input_voltage : default_VDD_VSS_input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.484061;
      rise_capacitance : 0.484061;
      rise_capacitance_range (0.375433, 0.484061);
      fall_capacitance : 0.458816;
      fall_capacitance_range (0.360347, 0.458816);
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
            "157.54, 172.35, 196.148, 234.913, 306.091, 446.247, 725.653", \
            "159.802, 174.611, 198.408, 237.174, 308.354, 448.508, 727.914", \
            "164.26, 179.069, 202.865, 241.631, 312.811, 452.964, 732.368", \
            "173.147, 187.957, 211.751, 250.518, 321.697, 461.847, 741.25", \
            "190.995, 205.805, 229.599, 268.366, 339.545, 479.691, 759.091", \
            "226.885, 241.696, 265.488, 304.256, 375.431, 515.572, 794.97", \
            "293.271, 308.086, 331.877, 370.645, 441.815, 581.946, 861.337" \
          );
        }
        rise_transition (delay_template_7x7) {
          values ( \
            "50.4117, 69.744, 103.106, 167.431, 297.928, 566.333, 1111.22", \
            "50.3871, 69.7622, 103.099, 167.429, 297.937, 566.336, 1111.22", \
            "50.4, 69.7624, 103.093, 167.431, 297.937, 566.337, 1111.22", \
            "50.412, 69.7539, 103.102, 167.432, 297.933, 566.336, 1111.22", \
            "50.3861, 69.739, 103.102, 167.424, 297.932, 566.335, 1111.22", \
            "50.393, 69.729, 103.098, 167.424, 297.93, 566.336, 1111.22", \
            "50.3839, 69.7504, 103.101, 167.423, 297.937, 566.34, 1111.22" \
          );
        }
        cell_fall (delay_template_7x7) {
          values ( \
            "159.441, 176.101, 201.013, 235.557, 293.254, 402.224, 620.039", \
            "161.77, 178.427, 203.346, 237.855, 295.551, 404.523, 622.325", \
            "166.322, 182.98, 207.896, 242.398, 300.094, 409.068, 626.843", \
            "175.324, 191.982, 216.893, 251.397, 309.093, 418.073, 635.793", \
            "193.638, 210.291, 235.204, 269.704, 327.402, 436.394, 653.99", \
            "230.432, 247.087, 271.993, 306.499, 364.2, 473.2, 690.483", \
            "297.245, 313.916, 338.831, 373.347, 431.057, 540.073, 755.896" \
          );
        }
        fall_transition (delay_template_7x7) {
          values ( \
            "59.0762, 76.5958, 101.828, 146.954, 236.742, 430.875, 822.411", \
            "59.0799, 76.611, 101.81, 146.958, 236.703, 430.852, 822.409", \
            "59.0713, 76.6004, 101.803, 146.958, 236.679, 430.808, 822.401", \
            "59.0699, 76.5881, 101.821, 146.955, 236.726, 430.714, 822.386", \
            "59.098, 76.6207, 101.812, 146.959, 236.722, 430.523, 822.359", \
            "59.1563, 76.6483, 101.855, 146.961, 236.722, 430.12, 822.3", \
            "59.2559, 76.745, 101.907, 146.987, 236.717, 428.878, 822.154" \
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
