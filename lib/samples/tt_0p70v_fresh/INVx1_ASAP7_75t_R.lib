library (figard_INVx1_ASAP7_75t_R_tt_0p70v_fresh) {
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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      capacitance : 0.614987;
      rise_capacitance : 0.614987;
      rise_capacitance_range (0.614987, 0.614987);
      fall_capacitance : 0.614966;
      fall_capacitance_range (0.614966, 0.614966);
      input_voltage : default_VDD_VSS_input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 46.08;
      output_voltage : default_VDD_VSS_output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          values ( \
            "6.69507, 9.69014, 15.5943, 27.3058, 50.6607, 97.3367, 190.665", \
            "8.26764, 11.2587, 17.1952, 28.9394, 52.3172, 99.0027, 192.338", \
            "11.2809, 14.4483, 20.3896, 32.154, 55.5567, 102.268, 195.615", \
            "15.6443, 20.1641, 26.7809, 38.5732, 62.0111, 108.755, 202.123", \
            "21.6478, 28.2836, 37.8477, 51.4469, 74.939, 121.723, 215.125", \
            "29.6288, 39.3325, 53.4224, 73.1752, 100.782, 147.676, 241.132", \
            "40.1819, 53.9734, 74.4886, 103.604, 143.791, 199.444, 293.139" \
          );
        }
        rise_transition (delay_template_7x7) {
          values ( \
            "8.88914, 15.3274, 28.0643, 53.5944, 104.684, 206.9, 411.325", \
            "9.56558, 15.5067, 28.0515, 53.5943, 104.692, 206.897, 411.326", \
            "11.5477, 16.9464, 28.7485, 53.6328, 104.683, 206.9, 411.324", \
            "16.4859, 21.2441, 31.8759, 55.2753, 104.867, 206.9, 411.324", \
            "24.0432, 30.6495, 40.8094, 61.9329, 108.473, 207.357, 411.324", \
            "35.3585, 44.9987, 59.0889, 80.0947, 122.222, 214.929, 412.354", \
            "52.2657, 66.3716, 86.9003, 116.045, 158.667, 242.797, 427.877" \
          );
        }
        cell_fall (delay_template_7x7) {
          values ( \
            "5.95064, 8.48516, 13.4378, 23.2716, 42.9079, 82.1597, 160.657", \
            "7.48031, 10.0467, 15.0096, 24.8696, 44.5212, 83.7817, 162.28", \
            "10.222, 13.1279, 18.1394, 28.0235, 47.6938, 86.9695, 165.476", \
            "14.0792, 18.241, 24.3537, 34.3097, 54.0081, 93.3056, 171.825", \
            "19.3321, 25.3804, 34.1734, 46.7348, 66.6517, 105.974, 184.512", \
            "26.3034, 35.0742, 47.8681, 66.0012, 91.4822, 131.333, 209.896", \
            "35.2994, 47.8295, 66.3554, 92.7733, 129.622, 180.968, 260.693" \
          );
        }
        fall_transition (delay_template_7x7) {
          values ( \
            "6.9199, 11.9579, 21.8662, 41.7197, 81.4985, 161.086, 320.251", \
            "7.77316, 12.1676, 21.8855, 41.7387, 81.5049, 161.086, 320.248", \
            "9.74525, 13.7481, 22.6883, 41.8952, 81.5121, 161.084, 320.25", \
            "13.8388, 17.9961, 26.0459, 43.853, 81.9435, 161.082, 320.25", \
            "20.421, 25.9951, 34.7841, 50.8452, 86.2057, 162.07, 320.248", \
            "30.7499, 38.53, 50.2868, 68.4408, 100.546, 170.973, 322.42", \
            "47.0894, 58.2977, 74.7725, 99.0403, 135.693, 200.037, 340.557" \
          );
        }
      }
    }
  }
}
