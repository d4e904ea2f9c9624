/* Generated on 2026-12-21 by `make samples` (python -m zupathcheck samples) from the header and the
   INVx1_ASAP7_75t_R group of zupathcheck_asap7_R_tt.lib. Run it again to change. */
library (zupathcheck_asap7_R_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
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
  lu_table_template (waveform_template_name) {
  variable_1 : input_net_transition;
  variable_2 : normalized_voltage;
  index_1 ("0, 1000, 2000, 3000, 4000, 5000, 6000");
  index_2 ("0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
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
  normalized_driver_waveform (waveform_template_name) {
  driver_waveform_name : "PreDriver20.5:rise";
  index_1 ("5, 10, 20, 40, 80, 160, 320");
  index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
  values ( \
  "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
  "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
  "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
  "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
  "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
  "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
  "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
  );
  }
  normalized_driver_waveform (waveform_template_name) {
  driver_waveform_name : "PreDriver20.5:fall";
  index_1 ("5, 10, 20, 40, 80, 160, 320");
  index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
  values ( \
  "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
  "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
  "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
  "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
  "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
  "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
  "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
  );
  }
  normalized_driver_waveform (waveform_template_name) {
  index_1 ("5, 10, 20, 40, 80, 160, 320");
  index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
  values ( \
  "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
  "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
  "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
  "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
  "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
  "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
  "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
  );
  }
  lu_table_template (delay_template_11x14) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
    index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_footprint : "INV";
    pg_pin (VDD) {
      direction : input;
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      direction : input;
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.248181;
      rise_capacitance : 0.246193;
      fall_capacitance : 0.248181;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x14) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "2.70741, 3.48608, 4.79875, 6.03138, 7.75241, 10.1767, 13.5944, 18.42, 25.2386, 34.8786, 48.5083, 67.7815, 95.0367, 188.089", \
          "3.66512, 4.51025, 5.84185, 7.08053, 8.81651, 11.2506, 14.6769, 19.5101, 26.3349, 35.9784, 49.6112, 68.8866, 96.1436, 189.197", \
          "4.84113, 6.03132, 7.68832, 8.98758, 10.7334, 13.1793, 16.6172, 21.4606, 28.2939, 37.9441, 51.582, 70.8611, 98.1209, 191.178", \
          "5.24274, 6.54484, 8.35869, 9.78327, 11.5498, 13.9996, 17.4414, 22.2879, 29.1246, 38.7774, 52.4175, 71.6981, 98.959, 192.018", \
          "6.45889, 8.12723, 10.4333, 12.2355, 14.4114, 17.0522, 20.5095, 25.3688, 32.2156, 41.8782, 55.5252, 74.8115, 102.077, 195.141", \
          "8.60461, 10.9686, 14.2268, 16.763, 19.7996, 23.4536, 27.8466, 33.1706, 40.0552, 49.7431, 63.4093, 82.7102, 109.986, 203.064", \
          "11.438, 14.7056, 19.3174, 22.9127, 27.2133, 32.3734, 38.5186, 45.8815, 54.7108, 65.392, 79.1441, 98.4884, 125.794, 218.906", \
          "13.1846, 17.0139, 22.4256, 26.6987, 31.8387, 37.9667, 45.3018, 54.0236, 64.4591, 76.9645, 92.0843, 111.525, 138.87, 232.024", \
          "15.2083, 19.6681, 26.0127, 31.0298, 37.1332, 44.4588, 53.1721, 63.5836, 75.9501, 90.7314, 108.436, 129.833, 157.32, 250.562", \
          "17.5428, 22.7403, 30.1464, 36.0303, 43.193, 51.8869, 62.3037, 74.6744, 89.4373, 106.958, 127.886, 152.942, 183.217, 276.742", \
          "20.2334, 26.2891, 34.912, 41.7904, 50.1927, 60.3909, 72.7487, 87.5387, 105.082, 125.999, 150.81, 180.429, 215.884, 313.671" \
          );
        }
        cell_fall (delay_template_11x14) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "2.47046, 3.11734, 4.21695, 5.24747, 6.69521, 8.73313, 11.6097, 15.6723, 21.4145, 29.5329, 41.0125, 57.2456, 80.2024, 158.579", \
          "3.33207, 4.11601, 5.2411, 6.2829, 7.73926, 9.78576, 12.6678, 16.7359, 22.4817, 30.6026, 42.0842, 58.3189, 81.2766, 159.655", \
          "4.35981, 5.44102, 6.94944, 8.13608, 9.6149, 11.672, 14.5627, 18.638, 24.3896, 32.5146, 43.9993, 60.2364, 83.1958, 161.576", \
          "4.70409, 5.89357, 7.54456, 8.83783, 10.4114, 12.4734, 15.3675, 19.4453, 25.1988, 33.3256, 44.8116, 61.0495, 84.0095, 162.39", \
          "5.76769, 7.27547, 9.3707, 11.0052, 12.9856, 15.389, 18.3617, 22.4498, 28.2105, 36.3432, 47.8332, 64.0741, 87.0365, 165.42", \
          "7.64079, 9.75912, 12.6917, 14.9791, 17.7366, 21.0483, 25.0483, 29.8891, 35.8508, 44.0026, 55.5038, 71.7524, 94.7199, 173.11", \
          "10.0869, 13.0306, 17.1463, 20.3738, 24.2432, 28.884, 34.4548, 41.1246, 49.165, 58.8842, 70.8264, 87.1072, 110.09, 188.492", \
          "11.5476, 15.0143, 19.8699, 23.6858, 28.2953, 33.8073, 40.3989, 48.3025, 57.7544, 69.1428, 82.9036, 99.8003, 122.816, 201.237", \
          "13.1635, 17.2473, 22.9856, 27.4803, 32.9296, 39.495, 47.3308, 56.6821, 67.8843, 81.2712, 97.395, 116.871, 140.776, 219.26", \
          "14.9268, 19.7427, 26.4957, 31.8148, 38.2382, 45.9987, 55.3322, 66.4548, 79.7093, 95.5761, 114.528, 137.349, 164.91, 244.733", \
          "16.8229, 22.4749, 30.44, 36.6977, 44.2966, 53.4488, 64.479, 77.7273, 93.4992, 112.274, 134.739, 161.561, 193.853, 280.676" \
          );
        }
        rise_transition (delay_template_11x14) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "2.83971, 4.34445, 7.09445, 9.72546, 13.436, 18.6888, 26.1146, 36.6163, 51.4685, 72.4737, 102.179, 144.19, 203.602, 406.448", \
          "3.45428, 4.79248, 7.34715, 9.85516, 13.4808, 18.6879, 26.1112, 36.615, 51.4683, 72.473, 102.179, 144.189, 203.602, 406.448", \
          "4.8836, 6.14986, 8.42415, 10.7416, 14.1641, 19.1309, 26.3149, 36.6521, 51.4684, 72.4727, 102.179, 144.189, 203.602, 406.448", \
          "5.36297, 6.81531, 8.98874, 11.2452, 14.5768, 19.4618, 26.5487, 36.7792, 51.477, 72.4728, 102.179, 144.189, 203.602, 406.448", \
          "6.90013, 8.68578, 11.2947, 13.3822, 16.4826, 21.082, 27.8499, 37.7228, 52.0128, 72.6133, 102.179, 144.19, 203.602, 406.448", \
          "9.9218, 12.3898, 15.8739, 18.6589, 22.1243, 26.452, 32.6384, 41.8025, 55.2671, 74.9255, 103.423, 144.54, 203.602, 406.448", \
          "14.31, 17.8347, 22.6919, 26.5056, 31.1373, 36.8174, 43.8333, 52.604, 64.986, 83.2682, 110.118, 149.347, 206.251, 406.448", \
          "17.2647, 21.426, 27.2278, 31.7231, 37.1855, 43.7897, 51.8676, 61.8229, 74.272, 91.7906, 117.624, 155.563, 211.003, 407.577", \
          "20.9463, 25.8079, 32.697, 38.0697, 44.5053, 52.287, 61.6846, 73.1535, 87.2696, 104.916, 129.698, 166.212, 219.835, 411.914", \
          "25.5283, 31.2427, 39.3151, 45.7083, 53.3946, 62.5743, 73.6456, 86.9928, 103.259, 123.258, 148.255, 183.31, 234.929, 421.515", \
          "31.3295, 38.0088, 47.4757, 54.967, 64.1017, 75.0689, 88.1294, 103.854, 122.787, 145.835, 174.154, 209.543, 259.129, 439.274" \
          );
        }
        fall_transition (delay_template_11x14) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "2.21812, 3.40141, 5.53841, 7.5709, 10.4688, 14.5581, 20.3411, 28.5238, 40.0972, 56.4637, 79.6101, 112.344, 158.638, 316.695", \
          "2.87076, 3.86414, 5.82377, 7.76782, 10.5547, 14.571, 20.3426, 28.5249, 40.0955, 56.4623, 79.6095, 112.344, 158.638, 316.695", \
          "3.97828, 5.16534, 6.92634, 8.70645, 11.3131, 15.1301, 20.6615, 28.6375, 40.0951, 56.4623, 79.6096, 112.344, 158.638, 316.695", \
          "4.37738, 5.64502, 7.46944, 9.1995, 11.7478, 15.4868, 20.9347, 28.8114, 40.1615, 56.4625, 79.6093, 112.344, 158.638, 316.695", \
          "5.6745, 7.17555, 9.39124, 11.2582, 13.6395, 17.1634, 22.3342, 29.8996, 40.8874, 56.7705, 79.634, 112.344, 158.638, 316.694", \
          "8.35122, 10.3438, 13.2247, 15.5678, 18.5359, 22.2911, 27.1369, 34.1453, 44.419, 59.4638, 81.3598, 113.05, 158.712, 316.695", \
          "12.4857, 15.2871, 19.1933, 22.2921, 26.1297, 30.8851, 36.8652, 44.4119, 54.159, 68.132, 88.6098, 118.611, 162.317, 316.871", \
          "15.4028, 18.6831, 23.3192, 26.9389, 31.3647, 36.8314, 43.5871, 52.0639, 62.7463, 76.5511, 96.2939, 125.222, 167.613, 318.867", \
          "19.0769, 22.9749, 28.4224, 32.7168, 37.8978, 44.1996, 51.9699, 61.5585, 73.5617, 88.6856, 108.222, 136.123, 177.004, 324.235", \
          "23.7363, 28.3955, 34.8234, 39.8729, 46.0136, 53.3994, 62.3526, 73.3787, 86.972, 103.971, 125.369, 153.012, 192.454, 334.92", \
          "29.6874, 35.2444, 42.9152, 48.8557, 56.069, 64.8168, 75.3215, 88.0307, 103.659, 122.916, 146.975, 177.251, 216.357, 353.801" \
          );
        }
      }
    }
  }
}
