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
  lu_table_template (delay_template_14x15) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 391.918, 480, 845.695, 1490");
    index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08");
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
      capacitance : 0.247723;
      rise_capacitance : 0.245716;
      fall_capacitance : 0.247723;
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
        cell_rise (delay_template_14x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 391.918, 480, 845.695, 1490");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08");
          values ( \
          "3.664, 4.51, 5.85289, 7.08569, 8.8227, 11.2503, 14.6805, 19.5119, 26.3351, 35.9789, 49.6117, 68.8865, 96.1431, 134.688, 189.197", \
          "4.84294, 6.03181, 7.6883, 8.9887, 10.7392, 13.1798, 16.6199, 21.4613, 28.293, 37.9441, 51.5817, 70.8603, 98.1192, 136.666, 191.177", \
          "5.24257, 6.5409, 8.3547, 9.7785, 11.5496, 13.9932, 17.4384, 22.2837, 29.1185, 38.7715, 52.4115, 71.6915, 98.9524, 137.499, 192.01", \
          "6.4559, 8.1213, 10.4313, 12.2336, 14.4105, 17.0517, 20.5109, 25.3687, 32.2144, 41.8767, 55.5238, 74.8094, 102.074, 140.625, 195.138", \
          "8.5973, 10.9627, 14.2219, 16.7601, 19.797, 23.4527, 27.8455, 33.1698, 40.0558, 49.7425, 63.4076, 82.7089, 109.985, 148.544, 203.063", \
          "11.433, 14.7031, 19.3129, 22.9091, 27.2103, 32.3712, 38.5175, 45.8802, 54.7102, 65.3916, 79.1437, 98.488, 125.793, 164.372, 218.905", \
          "13.1796, 17.0128, 22.4218, 26.6954, 31.8366, 37.9646, 45.3, 54.0224, 64.4587, 76.9641, 92.084, 111.526, 138.871, 177.474, 232.023", \
          "15.2034, 19.6671, 26.0111, 31.0271, 37.1308, 44.457, 53.1705, 63.583, 75.9499, 90.731, 108.436, 129.833, 157.32, 195.979, 250.561", \
          "17.5393, 22.7392, 30.1436, 36.0279, 43.1909, 51.885, 62.3027, 74.674, 89.437, 106.958, 127.885, 152.942, 183.217, 222.082, 276.742", \
          "20.229, 26.286, 34.912, 41.79, 50.191, 60.39, 72.748, 87.538, 105.082, 125.999, 150.809, 180.429, 215.884, 258.714, 313.67", \
          "21.996, 28.608, 38.045, 45.557, 54.769, 65.962, 79.542, 95.907, 115.387, 138.518, 166.053, 198.732, 237.823, 284.732, 341.905", \
          "23.923, 31.132, 41.451, 49.666, 59.738, 72.03, 86.916, 104.951, 126.559, 152.178, 182.685, 218.88, 262, 313.584, 375.768", \
          "30.356, 39.446, 52.608, 63.161, 76.097, 91.877, 111.15, 134.538, 162.814, 196.926, 237.584, 285.743, 343.081, 411.027, 492.2", \
          "38.619, 50.184, 66.78, 80.195, 96.749, 117.039, 141.777, 171.871, 208.52, 252.811, 306.364, 370.649, 446.935, 537.475, 645.046" \
          );
        }
        cell_fall (delay_template_14x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 391.918, 480, 845.695, 1490");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08");
          values ( \
          "3.33139, 4.11534, 5.23866, 6.28359, 7.74565, 9.78992, 12.6711, 16.7379, 22.4828, 30.6037, 42.0839, 58.3184, 81.276, 113.742, 159.654", \
          "4.35467, 5.44132, 6.94968, 8.13542, 9.61998, 11.6757, 14.5653, 18.6395, 24.3897, 32.5152, 43.999, 60.2353, 83.1946, 115.661, 161.575", \
          "4.69674, 5.88928, 7.54039, 8.83111, 10.4058, 12.4713, 15.3644, 19.4411, 25.1935, 33.3205, 44.8053, 61.0427, 84.0026, 116.47, 162.383", \
          "5.76725, 7.26594, 9.36766, 10.9992, 12.9843, 15.3876, 18.3617, 22.4495, 28.2091, 36.3419, 47.8314, 64.0715, 87.0338, 119.503, 165.417", \
          "7.63297, 9.74727, 12.6892, 14.9727, 17.7341, 21.0442, 25.0469, 29.8879, 35.8506, 44.0023, 55.5026, 71.7508, 94.718, 127.19, 173.108", \
          "10.0769, 13.0274, 17.1398, 20.3687, 24.2413, 28.8801, 34.4527, 41.1221, 49.163, 58.8828, 70.8262, 87.1064, 110.088, 142.569, 188.491", \
          "11.5449, 15.0123, 19.8664, 23.681, 28.2912, 33.8042, 40.3965, 48.3, 57.7528, 69.1414, 82.9026, 99.8003, 122.816, 155.309, 201.236", \
          "13.1564, 17.2435, 22.9809, 27.477, 32.9265, 39.4925, 47.3282, 56.6813, 67.8827, 81.2699, 97.3942, 116.871, 140.776, 173.315, 219.259", \
          "14.921, 19.7384, 26.4942, 31.8111, 38.2355, 45.9958, 55.3298, 66.4537, 79.7085, 95.5757, 114.528, 137.349, 164.91, 198.724, 244.732", \
          "16.8206, 22.4711, 30.4365, 36.6945, 44.2941, 53.447, 64.4769, 77.7259, 93.4977, 112.273, 134.738, 161.56, 193.852, 232.845, 280.676", \
          "17.9854, 24.1738, 32.938, 39.831, 48.1888, 58.2937, 70.4303, 85.0536, 102.539, 123.295, 148.1, 177.703, 213.185, 255.911, 307.729", \
          "19.1898, 25.9485, 35.5718, 43.1675, 52.3582, 63.4898, 76.8863, 92.9791, 112.316, 135.348, 162.705, 195.435, 234.474, 281.431, 338.055", \
          "22.5423, 31.2339, 43.5945, 53.4654, 65.4948, 80.0467, 97.5816, 118.735, 144.079, 174.536, 210.978, 254.234, 305.758, 367.307, 440.868", \
          "25.2985, 36.5093, 52.4346, 65.0574, 80.5881, 99.5439, 122.503, 150.14, 183.404, 223.391, 271.231, 328.691, 397.192, 478.379, 575.382" \
          );
        }
        rise_transition (delay_template_14x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 391.918, 480, 845.695, 1490");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08");
          values ( \
          "3.521, 4.777, 7.34768, 9.8514, 13.4805, 18.6969, 26.1161, 36.6214, 51.4736, 72.4764, 102.182, 144.191, 203.602, 287.624, 406.449", \
          "4.91612, 6.14982, 8.4238, 10.7628, 14.1612, 19.1516, 26.3244, 36.6588, 51.4735, 72.4757, 102.182, 144.191, 203.602, 287.624, 406.449", \
          "5.37333, 6.8421, 8.9722, 11.2571, 14.5706, 19.476, 26.5578, 36.7891, 51.4835, 72.4764, 102.182, 144.191, 203.602, 287.624, 406.448", \
          "6.927, 8.7323, 11.3257, 13.4145, 16.4882, 21.1062, 27.8573, 37.7305, 52.0208, 72.6169, 102.182, 144.191, 203.602, 287.625, 406.449", \
          "9.9546, 12.399, 15.8819, 18.6716, 22.1332, 26.4634, 32.648, 41.8165, 55.2752, 74.9329, 103.429, 144.542, 203.604, 287.624, 406.448", \
          "14.3432, 17.876, 22.7229, 26.5143, 31.1649, 36.8332, 43.8505, 52.6198, 64.9963, 83.2726, 110.125, 149.349, 206.255, 288.401, 406.448", \
          "17.31, 21.4409, 27.2393, 31.7469, 37.2032, 43.7975, 51.8844, 61.8354, 74.2817, 91.7932, 117.629, 155.568, 211.006, 291.442, 407.579", \
          "20.9657, 25.8481, 32.7048, 38.0958, 44.5197, 52.3049, 61.6907, 73.164, 87.277, 104.924, 129.703, 166.217, 219.839, 298.201, 411.915", \
          "25.5579, 31.2693, 39.3361, 45.725, 53.4056, 62.581, 73.659, 87, 103.263, 123.265, 148.261, 183.31, 234.932, 310.731, 421.515", \
          "31.343, 38.039, 47.486, 54.986, 64.112, 75.075, 88.141, 103.861, 122.793, 145.842, 174.159, 209.546, 259.131, 332.113, 439.275", \
          "35.455, 42.758, 53.157, 61.368, 71.395, 83.539, 98.013, 115.324, 136.149, 161.303, 192.019, 229.955, 279.003, 350.261, 455.137", \
          "40.167, 48.21, 59.599, 68.618, 79.603, 92.978, 109.058, 128.154, 151.094, 178.664, 212.139, 253.164, 304.1, 373.828, 476.316", \
          "57.813, 68.221, 82.95, 94.619, 108.886, 126.179, 147.201, 172.634, 202.982, 239.07, 282.414, 334.587, 398.117, 476.287, 575.221", \
          "85.285, 98.527, 117.609, 132.742, 151.153, 173.581, 200.833, 233.752, 273.702, 321.778, 378.811, 446.937, 528.687, 627.482, 748.11" \
          );
        }
        fall_transition (delay_template_14x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 391.918, 480, 845.695, 1490");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08");
          values ( \
          "2.86156, 3.87025, 5.89024, 7.80257, 10.5742, 14.5944, 20.3552, 28.5339, 40.105, 56.4694, 79.6121, 112.346, 158.64, 224.108, 316.695", \
          "3.98899, 5.15728, 6.94407, 8.75438, 11.339, 15.1471, 20.6785, 28.6481, 40.1039, 56.4682, 79.6133, 112.346, 158.64, 224.108, 316.695", \
          "4.4145, 5.68968, 7.4989, 9.2302, 11.7779, 15.5013, 20.9567, 28.8214, 40.1697, 56.4689, 79.613, 112.346, 158.64, 224.108, 316.695", \
          "5.74514, 7.17022, 9.43069, 11.281, 13.6741, 17.1796, 22.3641, 29.913, 40.8968, 56.7763, 79.6409, 112.347, 158.64, 224.108, 316.695", \
          "8.41587, 10.4231, 13.2588, 15.6214, 18.5657, 22.31, 27.1649, 34.1591, 44.4293, 59.4722, 81.3651, 113.052, 158.714, 224.108, 316.696", \
          "12.5526, 15.3387, 19.226, 22.315, 26.1601, 30.9102, 36.8786, 44.4305, 54.1689, 68.1363, 88.618, 118.615, 162.321, 225.617, 316.873", \
          "15.465, 18.7406, 23.3445, 26.9594, 31.3856, 36.851, 43.6081, 52.0705, 62.7605, 76.5593, 96.2999, 125.229, 167.617, 229.388, 318.869", \
          "19.1353, 23.0091, 28.4524, 32.7381, 37.9131, 44.2105, 51.9865, 61.5696, 73.5655, 88.6918, 108.227, 136.128, 177.008, 236.916, 324.237", \
          "23.7428, 28.4172, 34.8422, 39.901, 46.026, 53.4113, 62.367, 73.3907, 86.9833, 103.973, 125.377, 153.016, 192.457, 250.238, 334.921", \
          "29.7228, 35.2726, 42.9424, 48.8777, 56.0753, 64.8235, 75.3347, 88.042, 103.661, 122.92, 146.979, 177.256, 216.36, 272.118, 353.801", \
          "33.9364, 40.1044, 48.61, 55.1966, 63.1156, 72.7215, 84.3272, 98.2376, 115.216, 136.085, 161.932, 194.327, 235.268, 290.216, 370.177", \
          "38.8161, 45.696, 55.1184, 62.417, 71.1676, 81.72, 94.5026, 109.862, 128.344, 151.015, 178.911, 213.668, 257.333, 313.138, 391.575", \
          "57.1611, 66.3438, 79.0325, 88.788, 100.459, 114.422, 131.068, 151.151, 175.387, 204.392, 239.53, 282.681, 335.907, 402.45, 486.299", \
          "86.0605, 97.9478, 114.836, 127.982, 143.677, 162.292, 184.489, 210.92, 242.437, 280.49, 326.251, 381.001, 447.802, 529.829, 631.551" \
          );
        }
      }
    }
  }
}
