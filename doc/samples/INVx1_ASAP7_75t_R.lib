/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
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
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
    index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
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
      capacitance : 0.247849;
      rise_capacitance : 0.245716;
      fall_capacitance : 0.247849;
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "5.85298, 7.08589, 8.8228, 11.2499, 14.6804, 19.5117, 26.3348, 35.9791, 49.6116, 68.8867, 96.1431, 189.197", \
          "7.68763, 8.98812, 10.7387, 13.1796, 16.6191, 21.4606, 28.2921, 37.9438, 51.5812, 70.8598, 98.1191, 191.176", \
          "8.35329, 9.77652, 11.5482, 13.9916, 17.4366, 22.2817, 29.1164, 38.77, 52.4096, 71.6899, 98.9502, 192.009", \
          "10.4315, 12.2338, 14.4105, 17.0514, 20.5108, 25.3684, 32.2139, 41.8768, 55.5235, 74.8095, 102.074, 195.138", \
          "14.2213, 16.7597, 19.7966, 23.4522, 27.8452, 33.1695, 40.0552, 49.7415, 63.4082, 82.7083, 109.984, 203.062", \
          "19.3128, 22.9092, 27.2102, 32.3711, 38.5174, 45.8803, 54.7102, 65.3915, 79.1435, 98.4884, 125.793, 218.906", \
          "22.4218, 26.6953, 31.8364, 37.9645, 45.2999, 54.0223, 64.4586, 76.964, 92.0841, 111.525, 138.87, 232.023", \
          "26.0112, 31.0271, 37.1308, 44.4567, 53.1704, 63.5829, 75.9494, 90.7314, 108.436, 129.833, 157.32, 250.561", \
          "30.1435, 36.0278, 43.1909, 51.8851, 62.3021, 74.6739, 89.4366, 106.958, 127.885, 152.942, 183.217, 276.742", \
          "34.9115, 41.7893, 50.1913, 60.3896, 72.7479, 87.5373, 105.082, 125.999, 150.809, 180.429, 215.884, 313.67", \
          "41.4512, 49.666, 59.7371, 72.0291, 86.9159, 104.951, 126.559, 152.178, 182.685, 218.879, 261.999, 375.768" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "5.23866, 6.2835, 7.7457, 9.78998, 12.6711, 16.7379, 22.4827, 30.6036, 42.0842, 58.3182, 81.2757, 159.654", \
          "6.94893, 8.13483, 9.61941, 11.6751, 14.5646, 18.6389, 24.3889, 32.5145, 43.9985, 60.2346, 83.1939, 161.574", \
          "7.53922, 8.82971, 10.404, 12.4696, 15.3627, 19.4394, 25.1916, 33.3187, 44.8038, 61.0407, 84.0007, 162.382", \
          "9.36808, 10.9996, 12.9843, 15.3876, 18.3617, 22.4495, 28.2089, 36.3417, 47.8315, 64.0716, 87.0338, 165.418", \
          "12.6886, 14.9721, 17.7337, 21.0438, 25.0466, 29.8876, 35.8492, 44.0016, 55.5028, 71.7501, 94.7174, 173.107", \
          "17.1398, 20.3685, 24.2412, 28.8801, 34.4525, 41.1221, 49.163, 58.8828, 70.8262, 87.1063, 110.088, 188.491", \
          "19.8663, 23.6809, 28.2914, 33.8039, 40.3964, 48.2999, 57.7528, 69.1413, 82.9025, 99.8003, 122.815, 201.236", \
          "22.981, 27.477, 32.9266, 39.4923, 47.328, 56.6811, 67.8828, 81.2698, 97.3941, 116.871, 140.776, 219.259", \
          "26.4942, 31.8112, 38.2355, 45.9958, 55.3296, 66.4533, 79.7087, 95.5755, 114.528, 137.349, 164.91, 244.732", \
          "30.4365, 36.6945, 44.2941, 53.447, 64.4769, 77.7257, 93.4977, 112.273, 134.738, 161.561, 193.852, 280.676", \
          "35.5718, 43.1677, 52.3582, 63.4899, 76.8861, 92.9789, 112.317, 135.348, 162.705, 195.436, 234.474, 338.055" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "7.34537, 9.85407, 13.4773, 18.6988, 26.1188, 36.6196, 51.473, 72.4742, 102.182, 144.19, 203.603, 406.448", \
          "8.42493, 10.7643, 14.1647, 19.1461, 26.3264, 36.6564, 51.4723, 72.473, 102.181, 144.19, 203.603, 406.448", \
          "8.97191, 11.2579, 14.5716, 19.4766, 26.5593, 36.787, 51.4827, 72.4743, 102.182, 144.19, 203.603, 406.448", \
          "11.3258, 13.4151, 16.4894, 21.1067, 27.8585, 37.7282, 52.02, 72.6177, 102.182, 144.19, 203.603, 406.448", \
          "15.8832, 18.6719, 22.1426, 26.4718, 32.6484, 41.8175, 55.2801, 74.9345, 103.43, 144.542, 203.603, 406.448", \
          "22.7239, 26.5121, 31.1654, 36.8348, 43.8511, 52.6197, 64.9969, 83.2739, 110.122, 149.351, 206.254, 406.448", \
          "27.2402, 31.7481, 37.2035, 43.7969, 51.8845, 61.836, 74.2817, 91.7946, 117.629, 155.567, 211.007, 407.579", \
          "32.7071, 38.0957, 44.5195, 52.3053, 61.6914, 73.1631, 87.2761, 104.925, 129.704, 166.217, 219.837, 411.915", \
          "39.3344, 45.7251, 53.4031, 62.5819, 73.6597, 87.0008, 103.265, 123.265, 148.261, 183.311, 234.931, 421.516", \
          "47.4869, 54.9846, 64.1131, 75.0726, 88.1406, 103.862, 122.794, 145.842, 174.158, 209.547, 259.13, 439.275", \
          "59.5973, 68.6185, 79.6016, 92.9741, 109.057, 128.154, 151.095, 178.664, 212.139, 253.164, 304.1, 476.316" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08");
          values ( \
          "5.89, 7.80364, 10.5764, 14.5933, 20.3567, 28.5353, 40.104, 56.4679, 79.614, 112.347, 158.639, 316.696", \
          "6.94241, 8.75391, 11.3405, 15.1447, 20.6744, 28.6484, 40.1017, 56.4657, 79.6141, 112.347, 158.638, 316.695", \
          "7.49771, 9.22935, 11.7782, 15.4989, 20.9568, 28.8216, 40.1679, 56.4669, 79.6142, 112.347, 158.638, 316.695", \
          "9.4485, 11.281, 13.6738, 17.1773, 22.3638, 29.9125, 40.8944, 56.7748, 79.6413, 112.346, 158.638, 316.695", \
          "13.2594, 15.6218, 18.5681, 22.3094, 27.1582, 34.1617, 44.4246, 59.468, 81.3691, 113.054, 158.713, 316.695", \
          "19.2259, 22.314, 26.1618, 30.9112, 36.8786, 44.4317, 54.1693, 68.1346, 88.6182, 118.615, 162.32, 316.874", \
          "23.3426, 26.9598, 31.3868, 36.8526, 43.6089, 52.0706, 62.7608, 76.5601, 96.3001, 125.229, 167.617, 318.869", \
          "28.4541, 32.7397, 37.9133, 44.2121, 51.9866, 61.57, 73.5655, 88.6916, 108.228, 136.127, 177.007, 324.237", \
          "34.8398, 39.902, 46.0288, 53.4143, 62.3664, 73.3911, 86.9835, 103.975, 125.377, 153.016, 192.457, 334.92", \
          "42.943, 48.8771, 56.0786, 64.8243, 75.3366, 88.043, 103.663, 122.919, 146.98, 177.256, 216.359, 353.802", \
          "55.1178, 62.416, 71.1691, 81.7222, 94.5033, 109.863, 128.344, 151.016, 178.912, 213.668, 257.333, 391.575" \
          );
        }
      }
    }
  }
}
