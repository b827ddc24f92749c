library (figard_NAND2xp33_ASAP7_75t_R_tt_0p50v_both44) {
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
      capacitance : 0.297778;
      rise_capacitance : 0.297778;
      rise_capacitance_range (0.237602, 0.297778);
      fall_capacitance : 0.286543;
      fall_capacitance_range (0.225909, 0.286543);
      input_voltage : default_VDD_VSS_input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.321315;
      rise_capacitance : 0.320516;
      rise_capacitance_range (0.193688, 0.320516);
      fall_capacitance : 0.321315;
      fall_capacitance_range (0.196722, 0.321315);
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
            "29.5037, 42.8107, 69.118, 121.56, 226.315, 435.676, 854.243", \
            "31.7321, 45.0132, 71.3502, 123.813, 228.579, 437.946, 856.516", \
            "36.037, 49.3609, 75.7513, 128.253, 233.041, 442.421, 860.999", \
            "44.6838, 58.0653, 84.5263, 137.09, 241.918, 451.323, 869.917", \
            "62.2064, 75.5995, 102.112, 154.753, 259.645, 469.094, 887.717", \
            "97.407, 110.947, 137.456, 190.147, 295.113, 504.63, 923.303", \
            "158.82, 179.204, 208.438, 261.132, 366.094, 575.738, 994.485" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "42.1353, 67.8129, 119.13, 221.689, 426.683, 836.509, 1655.99", \
            "42.1119, 67.8113, 119.138, 221.693, 426.681, 836.509, 1655.99", \
            "42.1154, 67.8133, 119.138, 221.692, 426.682, 836.508, 1655.99", \
            "42.1242, 67.816, 119.137, 221.689, 426.683, 836.508, 1655.99", \
            "43.999, 68.4365, 119.128, 221.693, 426.683, 836.509, 1655.99", \
            "54.3436, 75.9043, 122.584, 221.873, 426.684, 836.509, 1655.99", \
            "84.7384, 102.348, 142.001, 232.06, 427.825, 836.509, 1655.99" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.5447, 32.7418, 53.1074, 93.8206, 175.236, 338.059, 663.7", \
            "24.8579, 35.0715, 55.4501, 96.1711, 177.59, 340.415, 666.057", \
            "29.379, 39.62, 60.0205, 100.754, 182.18, 345.009, 670.654", \
            "37.8116, 48.0855, 68.518, 109.276, 190.716, 353.554, 679.203", \
            "54.015, 64.3207, 84.7947, 125.591, 207.059, 369.912, 695.57", \
            "84.4486, 96.2806, 116.989, 157.854, 239.373, 402.259, 727.935", \
            "137.47, 154.075, 179.931, 222.178, 303.819, 466.783, 792.505" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.6621, 46.9773, 83.592, 156.866, 303.422, 596.54, 1182.78", \
            "28.6518, 46.9431, 83.5961, 156.856, 303.422, 596.542, 1182.79", \
            "28.6238, 46.961, 83.5979, 156.863, 303.423, 596.54, 1182.79", \
            "28.6502, 46.9596, 83.5975, 156.863, 303.423, 596.541, 1182.79", \
            "30.4134, 47.9177, 83.7846, 156.862, 303.42, 596.543, 1182.79", \
            "37.7233, 53.7371, 87.5549, 158.071, 303.422, 596.542, 1182.79", \
            "56.0424, 72.8606, 103.082, 168.114, 307.163, 596.542, 1182.79" \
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
            "28.7229, 42.1128, 68.414, 120.809, 225.501, 434.797, 853.308", \
            "30.8306, 44.2372, 70.6163, 123.06, 227.778, 437.088, 855.607", \
            "34.9083, 48.4243, 74.9275, 127.461, 232.231, 441.571, 860.106", \
            "43.2886, 56.8842, 83.5298, 136.201, 241.064, 450.459, 869.026", \
            "60.5903, 74.1354, 100.856, 153.684, 258.686, 468.177, 886.803", \
            "95.4026, 109.262, 135.91, 188.809, 293.967, 503.603, 922.331", \
            "154.767, 176.531, 206.672, 259.494, 364.67, 574.521, 993.403" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "39.2762, 64.8579, 116.066, 218.474, 423.292, 832.936, 1652.24", \
            "39.2877, 64.8762, 116.067, 218.47, 423.292, 832.935, 1652.23", \
            "39.2811, 64.8755, 116.066, 218.468, 423.293, 832.935, 1652.23", \
            "39.2768, 64.8769, 116.065, 218.471, 423.293, 832.936, 1652.24", \
            "41.0662, 65.3279, 116.06, 218.475, 423.292, 832.937, 1652.23", \
            "51.7824, 72.8614, 119.277, 218.578, 423.293, 832.936, 1652.24", \
            "82.8955, 99.9331, 138.855, 228.536, 424.299, 832.936, 1652.23" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.944, 33.1878, 53.5834, 94.3128, 175.736, 338.563, 664.207", \
            "24.9814, 35.2702, 55.6976, 96.4455, 177.878, 340.711, 666.357", \
            "29.0544, 39.4144, 59.8962, 100.678, 182.131, 344.974, 670.625", \
            "37.2477, 47.691, 68.2544, 109.096, 190.585, 353.447, 679.109", \
            "53.8639, 64.3498, 84.9972, 125.924, 207.472, 370.37, 696.051", \
            "85.148, 97.8676, 118.635, 159.631, 241.257, 404.21, 729.925", \
            "137.042, 156.871, 185.109, 227.252, 308.91, 471.921, 797.68" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.6809, 46.9723, 83.5789, 156.867, 303.42, 596.543, 1182.79", \
            "28.6384, 46.9567, 83.5978, 156.862, 303.423, 596.541, 1182.79", \
            "28.6527, 46.9498, 83.5973, 156.861, 303.423, 596.541, 1182.79", \
            "28.7198, 46.9436, 83.5963, 156.86, 303.423, 596.541, 1182.79", \
            "31.7985, 48.5177, 83.8269, 156.857, 303.422, 596.541, 1182.79", \
            "43.6806, 57.7158, 89.4546, 158.383, 303.421, 596.542, 1182.79", \
            "69.9542, 85.2276, 111.606, 172.496, 308.039, 596.543, 1182.79" \
          );
        }
      }
    }
  }
}
