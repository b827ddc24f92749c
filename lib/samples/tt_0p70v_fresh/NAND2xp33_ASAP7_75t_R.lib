library (figard_NAND2xp33_ASAP7_75t_R_tt_0p70v_fresh) {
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
  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.05832;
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
      capacitance : 0.332447;
      rise_capacitance : 0.332447;
      rise_capacitance_range (0.27122, 0.332447);
      fall_capacitance : 0.324382;
      fall_capacitance_range (0.262727, 0.324382);
      input_voltage : default_VDD_VSS_input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.354361;
      rise_capacitance : 0.354361;
      rise_capacitance_range (0.200186, 0.354361);
      fall_capacitance : 0.354357;
      fall_capacitance_range (0.207264, 0.354357);
      input_voltage : default_VDD_VSS_input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      max_capacitance : 23.04;
      output_voltage : default_VDD_VSS_output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2734, 15.7297, 24.5388, 42.028, 77.0212, 146.875, 286.411", \
            "12.8414, 17.319, 26.1638, 43.6835, 78.6856, 148.551, 288.098", \
            "15.9975, 20.484, 29.3409, 46.909, 81.9314, 151.82, 291.389", \
            "22.1212, 26.8922, 35.7504, 53.3479, 88.3961, 158.319, 297.928", \
            "31.2964, 38.0779, 48.6175, 66.2919, 101.259, 171.316, 310.987", \
            "44.3441, 54.1684, 69.3433, 91.79, 127.349, 197.352, 337.094", \
            "63.0167, 76.9963, 98.921, 131.39, 177.948, 249.415, 389.316" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.6916, 26.1872, 45.246, 83.4298, 159.758, 312.384, 617.598", \
            "16.7534, 26.1583, 45.266, 83.4209, 159.761, 312.387, 617.599", \
            "17.9221, 26.8682, 45.3877, 83.4352, 159.754, 312.387, 617.597", \
            "21.809, 29.9591, 47.2841, 83.9304, 159.755, 312.387, 617.598", \
            "30.8747, 38.6521, 54.382, 88.4743, 161.134, 312.387, 617.598", \
            "44.72, 55.6135, 72.5112, 103.482, 170.961, 315.516, 617.598", \
            "64.8132, 80.5389, 104.502, 140.097, 201.775, 336.048, 624.358" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.36599, 11.6322, 18.1256, 31.1137, 57.059, 108.943, 212.706", \
            "9.63606, 12.9101, 19.4254, 32.4201, 58.3719, 110.259, 214.025", \
            "11.7909, 15.1551, 21.6987, 34.7133, 60.6783, 112.573, 216.342", \
            "15.137, 19.2082, 26.2266, 39.2835, 65.2753, 117.186, 220.965", \
            "19.9055, 25.324, 33.9719, 48.3294, 74.4337, 126.383, 230.182", \
            "25.6774, 33.5623, 45.4388, 63.4464, 92.5032, 144.737, 248.595", \
            "31.4454, 43.1496, 60.5102, 85.5488, 122.383, 180.872, 285.354" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0056, 17.6495, 31.0662, 57.8954, 111.599, 219.018, 433.861", \
            "11.1723, 17.7079, 31.0619, 57.8988, 111.597, 219.019, 433.862", \
            "12.1155, 18.4771, 31.4575, 57.9274, 111.597, 219.019, 433.862", \
            "15.0405, 20.8686, 33.1876, 58.9198, 111.764, 219.018, 433.863", \
            "20.4563, 26.9048, 38.8192, 62.9403, 113.984, 219.449, 433.863", \
            "30.4241, 38.0079, 51.2036, 74.9942, 122.668, 224.2, 434.816", \
            "48.2911, 57.7274, 73.4642, 100.03, 147.499, 242.239, 444.663" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "10.4381, 15.0308, 23.9291, 41.4857, 76.5048, 146.376, 285.922", \
            "11.8677, 16.4836, 25.4462, 43.0665, 78.1278, 148.024, 287.587", \
            "14.9005, 19.4735, 28.4958, 46.1973, 81.317, 151.265, 290.867", \
            "20.5828, 25.7643, 34.7412, 52.4901, 87.683, 157.707, 297.375", \
            "28.776, 36.2266, 47.3796, 65.2635, 100.388, 170.602, 310.372", \
            "40.3616, 51.165, 67.2524, 90.4513, 126.31, 196.485, 336.374", \
            "56.9252, 72.2576, 95.5228, 129.132, 176.542, 248.343, 388.444" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "14.761, 24.2537, 43.3429, 81.4656, 157.749, 310.322, 615.477", \
            "14.7306, 24.281, 43.3384, 81.4707, 157.748, 310.324, 615.474", \
            "16.111, 24.902, 43.3572, 81.4613, 157.751, 310.321, 615.475", \
            "20.3575, 28.203, 45.3103, 81.8788, 157.75, 310.321, 615.475", \
            "29.539, 37.3666, 52.638, 86.4732, 159.051, 310.32, 615.475", \
            "42.8374, 54.0905, 71.2926, 101.744, 168.916, 313.373, 615.474", \
            "62.2758, 78.5547, 102.984, 138.845, 200.017, 333.971, 622.153" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.1491, 11.4798, 18.0041, 31.0092, 56.9648, 108.854, 212.62", \
            "9.5556, 12.8938, 19.4569, 32.4825, 58.4522, 110.349, 214.119", \
            "12.3551, 15.7437, 22.3483, 35.3982, 61.3939, 113.306, 217.085", \
            "16.3808, 21.0306, 28.1389, 41.2325, 67.2566, 119.189, 222.98", \
            "21.6784, 28.325, 38.2855, 52.9453, 79.0015, 130.955, 234.761", \
            "28.1719, 37.696, 51.9892, 72.7102, 102.561, 154.548, 258.353", \
            "35.3618, 48.9, 69.3787, 99.1688, 141.497, 201.786, 305.637" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.0045, 17.6353, 31.0671, 57.8933, 111.6, 219.018, 433.862", \
            "11.2787, 17.6729, 31.0609, 57.8993, 111.596, 219.019, 433.862", \
            "12.8421, 18.8875, 31.4783, 57.8957, 111.594, 219.014, 433.864", \
            "17.5248, 22.7234, 34.323, 59.2501, 111.653, 219.018, 433.863", \
            "24.3868, 31.2317, 42.5647, 65.404, 114.84, 219.27, 433.864", \
            "35.6953, 44.5675, 58.8849, 82.2855, 127.761, 226.113, 434.507", \
            "54.0313, 66.1673, 84.9737, 114.361, 161.763, 252.568, 448.695" \
          );
        }
      }
    }
  }
}
