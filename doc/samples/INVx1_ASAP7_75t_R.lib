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
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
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
        cell_rise (delay_template_11x14) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "2.707, 3.502, 4.80199, 6.03902, 7.75392, 10.1821, 13.5964, 18.4223, 25.2409, 34.8795, 48.5089, 67.7818, 95.0371, 188.089", \
          "3.664, 4.50989, 5.85289, 7.08569, 8.8227, 11.2503, 14.6805, 19.5119, 26.3351, 35.9789, 49.6117, 68.8865, 96.1431, 189.197", \
          "4.84294, 6.03181, 7.6883, 8.9887, 10.7392, 13.1798, 16.6199, 21.4613, 28.293, 37.9441, 51.5817, 70.8603, 98.1192, 191.177", \
          "5.24257, 6.5409, 8.3547, 9.7785, 11.5496, 13.9932, 17.4384, 22.2837, 29.1185, 38.7715, 52.4115, 71.6915, 98.9524, 192.01", \
          "6.4559, 8.1213, 10.4313, 12.2336, 14.4105, 17.0517, 20.5109, 25.3687, 32.2144, 41.8767, 55.5238, 74.8094, 102.074, 195.138", \
          "8.5973, 10.9627, 14.2219, 16.7601, 19.797, 23.4527, 27.8455, 33.1698, 40.0558, 49.7425, 63.4076, 82.7089, 109.985, 203.063", \
          "11.433, 14.7031, 19.3129, 22.9091, 27.2103, 32.3712, 38.5175, 45.8802, 54.7102, 65.3916, 79.1437, 98.488, 125.793, 218.905", \
          "13.1796, 17.0128, 22.4218, 26.6954, 31.8366, 37.9646, 45.3, 54.0224, 64.4587, 76.9641, 92.084, 111.526, 138.871, 232.023", \
          "15.2034, 19.6671, 26.0111, 31.0271, 37.1308, 44.457, 53.1705, 63.583, 75.9499, 90.731, 108.436, 129.833, 157.32, 250.561", \
          "17.5393, 22.7392, 30.1436, 36.0279, 43.1909, 51.885, 62.3027, 74.674, 89.437, 106.958, 127.885, 152.942, 183.217, 276.742", \
          "20.229, 26.286, 34.912, 41.79, 50.191, 60.39, 72.748, 87.538, 105.082, 125.999, 150.809, 180.429, 215.884, 313.67" \
          );
        }
        cell_fall (delay_template_11x14) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "2.47046, 3.1393, 4.23205, 5.25861, 6.69792, 8.73477, 11.6117, 15.6734, 21.4164, 29.534, 41.0132, 57.246, 80.2024, 158.579", \
          "3.33139, 4.11534, 5.23866, 6.28359, 7.74565, 9.78992, 12.6711, 16.7379, 22.4828, 30.6037, 42.0839, 58.3184, 81.276, 159.654", \
          "4.35467, 5.44132, 6.94968, 8.13542, 9.61998, 11.6757, 14.5653, 18.6395, 24.3897, 32.5152, 43.999, 60.2353, 83.1946, 161.575", \
          "4.69674, 5.88928, 7.54039, 8.83111, 10.4058, 12.4713, 15.3644, 19.4411, 25.1935, 33.3205, 44.8053, 61.0427, 84.0026, 162.383", \
          "5.76725, 7.26594, 9.36766, 10.9992, 12.9843, 15.3876, 18.3617, 22.4495, 28.2091, 36.3419, 47.8314, 64.0715, 87.0338, 165.417", \
          "7.63297, 9.74727, 12.6892, 14.9727, 17.7341, 21.0442, 25.0469, 29.8879, 35.8506, 44.0023, 55.5026, 71.7508, 94.718, 173.108", \
          "10.0769, 13.0274, 17.1398, 20.3687, 24.2413, 28.8801, 34.4527, 41.1221, 49.163, 58.8828, 70.8262, 87.1064, 110.088, 188.491", \
          "11.5449, 15.0123, 19.8664, 23.681, 28.2912, 33.8042, 40.3965, 48.3, 57.7528, 69.1414, 82.9026, 99.8003, 122.816, 201.236", \
          "13.1564, 17.2435, 22.9809, 27.477, 32.9265, 39.4925, 47.3282, 56.6813, 67.8827, 81.2699, 97.3942, 116.871, 140.776, 219.259", \
          "14.921, 19.7384, 26.4942, 31.8111, 38.2355, 45.9958, 55.3298, 66.4537, 79.7085, 95.5757, 114.528, 137.349, 164.91, 244.732", \
          "16.8206, 22.4711, 30.4365, 36.6945, 44.2941, 53.447, 64.4769, 77.7259, 93.4977, 112.273, 134.738, 161.56, 193.852, 280.676" \
          );
        }
        rise_transition (delay_template_11x14) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "2.892, 4.413, 7.14134, 9.75334, 13.4589, 18.6936, 26.1214, 36.6221, 51.47, 72.4767, 102.178, 144.191, 203.603, 406.448", \
          "3.521, 4.77724, 7.34768, 9.8514, 13.4805, 18.6969, 26.1161, 36.6214, 51.4736, 72.4764, 102.182, 144.191, 203.602, 406.449", \
          "4.91612, 6.14982, 8.4238, 10.7628, 14.1612, 19.1516, 26.3244, 36.6588, 51.4735, 72.4757, 102.182, 144.191, 203.602, 406.449", \
          "5.37333, 6.8421, 8.9722, 11.2571, 14.5706, 19.476, 26.5578, 36.7891, 51.4835, 72.4764, 102.182, 144.191, 203.602, 406.448", \
          "6.927, 8.7323, 11.3257, 13.4145, 16.4882, 21.1062, 27.8573, 37.7305, 52.0208, 72.6169, 102.182, 144.191, 203.602, 406.449", \
          "9.9546, 12.399, 15.8819, 18.6716, 22.1332, 26.4634, 32.648, 41.8165, 55.2752, 74.9329, 103.429, 144.542, 203.604, 406.448", \
          "14.3432, 17.876, 22.7229, 26.5143, 31.1649, 36.8332, 43.8505, 52.6198, 64.9963, 83.2726, 110.125, 149.349, 206.255, 406.448", \
          "17.31, 21.4409, 27.2393, 31.7469, 37.2032, 43.7975, 51.8844, 61.8354, 74.2817, 91.7932, 117.629, 155.568, 211.006, 407.579", \
          "20.9657, 25.8481, 32.7048, 38.0958, 44.5197, 52.3049, 61.6907, 73.164, 87.277, 104.924, 129.703, 166.217, 219.839, 411.915", \
          "25.5579, 31.2693, 39.3361, 45.725, 53.4056, 62.581, 73.659, 87, 103.263, 123.265, 148.261, 183.31, 234.932, 421.515", \
          "31.343, 38.039, 47.486, 54.986, 64.112, 75.075, 88.141, 103.861, 122.793, 145.842, 174.159, 209.546, 259.131, 439.275" \
          );
        }
        fall_transition (delay_template_11x14) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.40694, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "2.23175, 3.49412, 5.568, 7.58313, 10.4906, 14.5728, 20.3469, 28.5276, 40.1013, 56.4673, 79.6126, 112.345, 158.638, 316.696", \
          "2.86156, 3.87025, 5.89024, 7.80257, 10.5742, 14.5944, 20.3552, 28.5339, 40.105, 56.4694, 79.6121, 112.346, 158.64, 316.695", \
          "3.98899, 5.15728, 6.94407, 8.75438, 11.339, 15.1471, 20.6785, 28.6481, 40.1039, 56.4682, 79.6133, 112.346, 158.64, 316.695", \
          "4.4145, 5.68968, 7.4989, 9.2302, 11.7779, 15.5013, 20.9567, 28.8214, 40.1697, 56.4689, 79.613, 112.346, 158.64, 316.695", \
          "5.74514, 7.17022, 9.43069, 11.281, 13.6741, 17.1796, 22.3641, 29.913, 40.8968, 56.7763, 79.6409, 112.347, 158.64, 316.695", \
          "8.41587, 10.4231, 13.2588, 15.6214, 18.5657, 22.31, 27.1649, 34.1591, 44.4293, 59.4722, 81.3651, 113.052, 158.714, 316.696", \
          "12.5526, 15.3387, 19.226, 22.315, 26.1601, 30.9102, 36.8786, 44.4305, 54.1689, 68.1363, 88.618, 118.615, 162.321, 316.873", \
          "15.465, 18.7406, 23.3445, 26.9594, 31.3856, 36.851, 43.6081, 52.0705, 62.7605, 76.5593, 96.2999, 125.229, 167.617, 318.869", \
          "19.1353, 23.0091, 28.4524, 32.7381, 37.9131, 44.2105, 51.9865, 61.5696, 73.5655, 88.6918, 108.227, 136.128, 177.008, 324.237", \
          "23.7428, 28.4172, 34.8422, 39.901, 46.026, 53.4113, 62.367, 73.3907, 86.9833, 103.973, 125.377, 153.016, 192.457, 334.921", \
          "29.7228, 35.2726, 42.9424, 48.8777, 56.0753, 64.8235, 75.3347, 88.042, 103.661, 122.92, 146.979, 177.256, 216.36, 353.801" \
          );
        }
      }
    }
  }
}
