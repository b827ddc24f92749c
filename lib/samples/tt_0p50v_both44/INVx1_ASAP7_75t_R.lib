library (figard_INVx1_ASAP7_75t_R_tt_0p50v_both44) {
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
      capacitance : 0.547485;
      rise_capacitance : 0.547417;
      rise_capacitance_range (0.547417, 0.547417);
      fall_capacitance : 0.547485;
      fall_capacitance_range (0.547485, 0.547485);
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
            "17.5053, 26.3276, 43.8359, 78.768, 148.575, 288.16, 567.315", \
            "19.6629, 28.5352, 46.083, 81.0332, 150.852, 290.444, 569.602", \
            "23.9662, 32.8893, 50.4918, 85.4815, 155.326, 294.931, 574.096", \
            "32.6686, 41.6144, 59.2771, 94.3272, 164.213, 303.843, 583.021", \
            "50.2811, 59.2069, 76.8877, 112.001, 181.947, 321.618, 600.821", \
            "81.5126, 94.0669, 112.292, 147.422, 217.427, 357.159, 636.403", \
            "132.324, 153.298, 181.016, 218.453, 288.485, 428.273, 707.573" \
          );
        }
        rise_transition (delay_template_7x7) {
          values ( \
            "23.539, 40.5689, 74.7558, 143.119, 279.85, 553.319, 1100.26", \
            "23.5046, 40.5982, 74.7648, 143.115, 279.848, 553.319, 1100.26", \
            "23.514, 40.5963, 74.7643, 143.111, 279.846, 553.319, 1100.26", \
            "24.0675, 40.6116, 74.7635, 143.115, 279.848, 553.318, 1100.26", \
            "28.6217, 43.384, 75.4725, 143.121, 279.85, 553.32, 1100.26", \
            "43.4412, 55.2298, 83.1866, 145.792, 279.849, 553.319, 1100.26", \
            "73.6897, 87.6546, 109.967, 163.596, 286.813, 553.33, 1100.26" \
          );
        }
        cell_fall (delay_template_7x7) {
          values ( \
            "14.1652, 20.949, 34.42, 61.3134, 115.068, 222.56, 437.536", \
            "16.4208, 23.2308, 36.7345, 63.6425, 117.405, 224.902, 439.88", \
            "20.8854, 27.7504, 41.2924, 68.2305, 122.01, 229.515, 444.498", \
            "29.8513, 36.7644, 50.3615, 77.3444, 131.154, 238.676, 453.667", \
            "47.7426, 54.8673, 68.5042, 95.542, 149.396, 256.948, 471.956", \
            "79.0342, 89.8924, 104.911, 131.978, 185.883, 293.477, 508.512", \
            "131.66, 149.73, 173.655, 205.003, 258.92, 366.553, 581.624" \
          );
        }
        fall_transition (delay_template_7x7) {
          values ( \
            "17.0594, 29.4174, 54.1258, 103.583, 202.528, 400.427, 796.235", \
            "17.1057, 29.4115, 54.1016, 103.584, 202.52, 400.428, 796.234", \
            "17.1092, 29.4222, 54.1113, 103.585, 202.525, 400.428, 796.235", \
            "17.821, 29.5861, 54.1274, 103.58, 202.528, 400.425, 796.235", \
            "22.3647, 32.5881, 55.254, 103.586, 202.524, 400.428, 796.235", \
            "35.6416, 44.0962, 63.1928, 107.184, 202.68, 400.427, 796.235", \
            "61.3317, 72.4097, 88.9022, 125.146, 211.42, 401.036, 796.234" \
          );
        }
      }
    }
  }
}
