/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
   OAI21xp5_ASAP7_75t_R group of zupathcheck_asap7_R_tt.lib. Run it again to change. */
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
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
    index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
    index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  cell (OAI21xp5_ASAP7_75t_R) {
    area : 0.0729;
    cell_footprint : "OAI21";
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
    pin (A1) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.244282;
      rise_capacitance : 0.244282;
      fall_capacitance : 0.235528;
    }
    pin (A2) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.239247;
      rise_capacitance : 0.237827;
      fall_capacitance : 0.239247;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.248619;
      rise_capacitance : 0.241977;
      fall_capacitance : 0.248619;
    }
    pin (Y) {
      direction : output;
      function : "(!B) + (!A1 * !A2)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A2 * B";
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.43542, 10.3772, 12.8804, 16.2354, 21.0223, 27.7676, 37.284, 50.7206, 69.7078, 96.5473, 188.152", \
          "8.5486, 11.5039, 14.0074, 17.3999, 22.2178, 28.9883, 38.5257, 51.9804, 70.9824, 97.8331, 189.453", \
          "8.85708, 11.8066, 14.3122, 17.7062, 22.5289, 29.3063, 38.8483, 52.3076, 71.3124, 98.1659, 189.789", \
          "10.5926, 13.7496, 16.2529, 19.6593, 24.4985, 31.2956, 40.8601, 54.341, 73.3642, 100.232, 191.877", \
          "13.52, 17.5066, 20.4674, 24.2002, 29.0955, 35.913, 45.5033, 59.0149, 78.0676, 104.963, 196.646", \
          "17.5347, 22.9378, 26.7499, 31.4534, 37.4198, 45.0265, 54.8543, 68.4015, 87.4898, 114.419, 206.162", \
          "20.0203, 26.3918, 30.7964, 36.2436, 43.0137, 51.5047, 62.2901, 76.1962, 95.3171, 122.27, 214.05", \
          "22.9299, 30.4225, 35.5962, 41.9192, 49.7225, 59.373, 71.433, 86.7122, 106.384, 133.383, 225.215", \
          "26.3385, 35.117, 41.1555, 48.5776, 57.6653, 68.798, 82.5205, 99.6258, 121.258, 149.079, 241.016", \
          "30.2725, 40.5575, 47.6369, 56.3367, 66.9752, 79.9472, 95.7888, 115.269, 139.507, 170.121, 263.356", \
          "35.5627, 47.9515, 56.4844, 66.9766, 79.8049, 95.4207, 114.391, 137.476, 165.76, 200.817, 301.366" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.3747, 8.61351, 10.4406, 13.0036, 16.6069, 21.6905, 28.8668, 39.0044, 53.3326, 73.5895, 142.738", \
          "7.76632, 10.0267, 11.8611, 14.4348, 18.0501, 23.1419, 30.3247, 40.4676, 54.7999, 75.0608, 144.213", \
          "8.15527, 10.4143, 12.2528, 14.827, 18.4438, 23.5371, 30.7219, 40.8667, 55.2006, 75.4617, 144.615", \
          "10.3755, 12.898, 14.7449, 17.3252, 20.9477, 26.049, 33.2415, 43.3926, 57.7316, 77.9969, 147.156", \
          "14.0663, 17.5796, 20.0191, 23.0485, 26.8072, 31.9134, 39.1089, 49.2645, 63.6087, 83.8794, 153.046", \
          "19.0546, 23.9797, 27.4239, 31.6709, 36.8686, 43.1994, 50.9127, 61.0759, 75.4151, 95.6814, 164.844", \
          "22.1408, 27.9598, 32.0386, 37.0869, 43.2667, 50.7755, 59.86, 70.8756, 85.2305, 105.489, 174.636", \
          "25.7027, 32.5516, 37.372, 43.3573, 50.7024, 59.6319, 70.4152, 83.4049, 99.0971, 119.389, 188.507", \
          "29.811, 37.8473, 43.5238, 50.5937, 59.3005, 69.9139, 82.7445, 98.1719, 116.69, 139.001, 208.164", \
          "34.5569, 43.9654, 50.6308, 58.9479, 69.2252, 81.7995, 97.0494, 115.41, 137.412, 163.755, 236.009", \
          "41.0357, 52.3419, 60.358, 70.3823, 82.7997, 98.0519, 116.634, 139.095, 166.067, 198.314, 283.008" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "9.30105, 15.4166, 20.4751, 27.6326, 37.7716, 52.1082, 72.3791, 101.05, 141.598, 198.94, 394.72", \
          "9.60745, 15.5372, 20.4932, 27.6362, 37.7732, 52.1066, 72.3773, 101.051, 141.599, 198.939, 394.72", \
          "9.75987, 15.6245, 20.567, 27.6537, 37.7767, 52.1095, 72.3822, 101.051, 141.597, 198.941, 394.72", \
          "10.9297, 16.5599, 21.3084, 28.1987, 38.0717, 52.1905, 72.3792, 101.052, 141.599, 198.94, 394.72", \
          "14.4686, 19.791, 24.1214, 30.6127, 40.0198, 53.6331, 73.2494, 101.394, 141.618, 198.94, 394.72", \
          "20.3546, 26.5989, 31.2341, 37.5406, 46.1329, 58.8729, 77.5066, 104.571, 143.65, 199.794, 394.72", \
          "24.6216, 31.4657, 36.5356, 43.2405, 52.1943, 64.3543, 82.3117, 108.589, 146.786, 201.977, 394.909", \
          "29.8732, 37.5786, 43.1577, 50.53, 60.1389, 72.864, 90.1215, 115.469, 152.562, 206.497, 396.612", \
          "36.3012, 45.128, 51.5189, 59.7077, 70.2656, 83.9925, 102.083, 126.56, 162.365, 214.749, 401.14", \
          "44.2192, 54.451, 61.7861, 71.1159, 82.9688, 98.11, 117.689, 143.383, 178.087, 228.686, 410.375", \
          "56.021, 68.2583, 76.9729, 87.9742, 101.8, 119.213, 141.283, 169.597, 206.514, 255.781, 430.922" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.03609, 12.4647, 16.1496, 21.366, 28.759, 39.2117, 53.9988, 74.9175, 104.5, 146.328, 289.136", \
          "8.59756, 12.7688, 16.2933, 21.4318, 28.7611, 39.2112, 54.0043, 74.9197, 104.5, 146.33, 289.136", \
          "8.81922, 12.9232, 16.4262, 21.4858, 28.7691, 39.2147, 54.0007, 74.9191, 104.499, 146.328, 289.136", \
          "10.5118, 14.2884, 17.5865, 22.3899, 29.373, 39.4855, 54.0336, 74.9172, 104.5, 146.328, 289.136", \
          "14.3608, 18.5324, 21.545, 25.9431, 32.3799, 41.831, 55.6409, 75.6935, 104.662, 146.33, 289.135", \
          "20.2119, 25.5577, 29.4179, 34.3838, 40.634, 49.3573, 62.0856, 80.8047, 108.229, 148.146, 289.136", \
          "24.4049, 30.5189, 34.8857, 40.4075, 47.4758, 56.4522, 68.7828, 86.723, 113.11, 151.803, 289.812", \
          "29.6976, 36.7793, 41.7727, 48.0523, 55.9654, 66.0048, 78.8039, 96.2633, 121.575, 158.8, 293.069", \
          "36.349, 44.6568, 50.4525, 57.6677, 66.6774, 77.9717, 92.2368, 110.424, 135.121, 170.863, 300.589", \
          "44.785, 54.5801, 61.3535, 69.7505, 80.1347, 93.0192, 109.087, 129.334, 155.129, 190.078, 314.806", \
          "57.57, 69.5425, 77.7535, 87.8711, 100.286, 115.545, 134.358, 157.704, 186.973, 224.173, 344.588" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * B";
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.80525, 9.85291, 12.3088, 15.7327, 20.5336, 27.2867, 36.8046, 50.2422, 69.2276, 96.064, 187.659", \
          "8.08203, 11.1185, 13.5864, 17.0376, 21.8653, 28.6447, 38.1881, 51.6446, 70.6457, 97.4941, 189.105", \
          "8.44309, 11.4752, 13.9486, 17.3996, 22.2338, 29.0182, 38.5647, 52.0273, 71.032, 97.883, 189.497", \
          "10.5823, 13.8472, 16.3042, 19.7517, 24.5941, 31.3961, 40.9642, 54.4485, 73.4725, 100.339, 191.976", \
          "14.0582, 18.591, 21.6626, 25.4135, 30.239, 37.0335, 46.6083, 60.109, 79.1554, 106.045, 197.718", \
          "18.7411, 25.0611, 29.351, 34.5634, 40.8687, 48.5049, 58.1194, 71.6007, 90.6396, 117.533, 209.232", \
          "21.6433, 29.0696, 34.1407, 40.3172, 47.7843, 56.7768, 67.6253, 81.2167, 100.239, 127.116, 218.803", \
          "25.0161, 33.6943, 39.6626, 46.9652, 55.8179, 66.4762, 79.271, 94.6665, 113.884, 140.74, 232.381", \
          "28.9558, 39.0532, 46.0348, 54.6239, 65.0915, 77.7315, 92.9064, 111.082, 132.909, 160.081, 251.657", \
          "33.566, 45.291, 53.4204, 63.4653, 75.7705, 90.7147, 108.717, 130.282, 156.068, 186.991, 279.019", \
          "39.9725, 53.9346, 63.6215, 75.6171, 90.3805, 108.425, 130.307, 156.641, 188.153, 225.777, 325.845" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.58685, 7.87898, 9.71817, 12.2953, 15.9093, 20.9984, 28.1777, 38.317, 52.6462, 72.9045, 142.053", \
          "6.92541, 9.23538, 11.0938, 13.6858, 17.3231, 22.4298, 29.6236, 39.7749, 54.1144, 74.379, 143.536", \
          "7.30461, 9.60439, 11.4701, 14.0713, 17.7078, 22.8197, 30.0179, 40.1722, 54.5127, 74.7792, 143.939", \
          "9.19556, 12.007, 13.9077, 16.5176, 20.1674, 25.2947, 32.5086, 42.677, 57.0294, 77.3057, 146.477", \
          "12.2721, 16.1993, 18.8455, 22.058, 25.9534, 31.0918, 38.3179, 48.5017, 62.8712, 83.1611, 152.354", \
          "16.384, 21.8962, 25.6286, 30.1492, 35.599, 42.1465, 50.0435, 60.2438, 74.6176, 94.9147, 164.124", \
          "18.8939, 25.4103, 29.8372, 35.2098, 41.6925, 49.4669, 58.7848, 69.9916, 84.3948, 104.689, 173.893", \
          "21.7416, 29.4358, 34.6694, 41.0452, 48.753, 58.0077, 69.0772, 82.3105, 98.2014, 118.55, 187.737", \
          "24.9505, 34.0178, 40.1981, 47.7428, 56.8884, 67.8978, 81.0796, 96.8077, 115.58, 138.096, 207.36", \
          "28.5252, 39.2, 46.489, 55.3983, 66.2191, 79.284, 94.9666, 113.702, 136.022, 162.63, 235.163", \
          "33.1422, 46.0612, 54.8877, 65.6899, 78.8302, 94.7349, 113.891, 136.849, 164.242, 196.84, 282.051" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "9.30218, 15.3991, 20.4789, 27.644, 37.7767, 52.1091, 72.3821, 101.052, 141.597, 198.94, 394.72", \
          "9.8247, 15.5731, 20.5136, 27.6423, 37.7734, 52.1101, 72.3815, 101.049, 141.597, 198.94, 394.72", \
          "10.0448, 15.7272, 20.5986, 27.6414, 37.7764, 52.1048, 72.3803, 101.052, 141.598, 198.94, 394.72", \
          "11.8886, 17.1156, 21.6816, 28.3664, 38.1035, 52.1585, 72.3804, 101.052, 141.598, 198.94, 394.72", \
          "16.4276, 21.537, 25.6772, 31.7993, 40.823, 54.0603, 73.3675, 101.329, 141.597, 198.941, 394.72", \
          "22.4335, 29.609, 34.6509, 40.7464, 49.0543, 61.2538, 79.1906, 105.532, 143.97, 199.692, 394.72", \
          "26.5831, 34.8593, 40.5986, 47.7886, 56.6346, 68.4399, 85.6707, 110.996, 148.187, 202.466, 394.738", \
          "31.701, 41.3075, 47.9288, 56.1671, 66.3921, 79.0721, 95.8358, 120.208, 155.984, 208.513, 396.449", \
          "38.0634, 49.2187, 56.9214, 66.4476, 78.1904, 92.7208, 110.795, 134.591, 169.057, 219.608, 402.207", \
          "46.0417, 58.9889, 67.9485, 79.0157, 92.6308, 109.344, 129.97, 155.635, 189.395, 238.14, 414.497", \
          "58.079, 73.4719, 84.1542, 97.3652, 113.62, 133.529, 157.884, 187.819, 224.987, 272.998, 441.974" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.81657, 11.2637, 14.9555, 20.1704, 27.5633, 38.0141, 52.794, 73.7054, 103.277, 145.095, 287.88", \
          "7.49019, 11.5813, 15.0962, 20.2172, 27.5651, 38.01, 52.7985, 73.7061, 103.278, 145.097, 287.88", \
          "7.68944, 11.7245, 15.2179, 20.2649, 27.5575, 38.0163, 52.797, 73.7069, 103.276, 145.096, 287.879", \
          "9.56737, 13.1805, 16.4348, 21.1888, 28.155, 38.2673, 52.8174, 73.7056, 103.277, 145.095, 287.88", \
          "13.1816, 17.6047, 20.5354, 24.858, 31.231, 40.626, 54.4087, 74.4517, 103.427, 145.097, 287.88", \
          "18.7903, 24.3455, 28.2982, 33.3239, 39.6123, 48.2702, 60.9204, 79.5867, 106.979, 146.885, 287.88", \
          "22.7902, 29.1907, 33.6527, 39.2789, 46.4149, 55.4219, 67.6847, 85.5532, 111.882, 150.542, 288.54", \
          "27.8706, 35.2933, 40.4306, 46.8152, 54.8256, 64.9531, 77.7833, 95.1555, 120.397, 157.564, 291.783", \
          "34.3513, 43.0352, 48.982, 56.3377, 65.4653, 76.8483, 91.1802, 109.398, 134.012, 169.677, 299.304", \
          "42.5487, 52.809, 59.7696, 68.3261, 78.845, 91.842, 107.99, 128.294, 154.103, 188.968, 313.548", \
          "55.002, 67.5909, 76.0638, 86.3767, 98.9526, 114.333, 133.243, 156.653, 185.96, 223.179, 343.404" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * A2";
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.95648, 6.46949, 7.7008, 9.42998, 11.8596, 15.2833, 20.1144, 26.9376, 36.5801, 50.2137, 96.7457", \
          "6.53963, 8.06526, 9.30382, 11.0375, 13.4734, 16.9022, 21.7374, 28.5671, 38.2146, 51.8493, 98.3855", \
          "6.95818, 8.49658, 9.73738, 11.4733, 13.9128, 17.3436, 22.1819, 29.011, 38.6578, 52.2947, 98.8313", \
          "9.14049, 11.1242, 12.4974, 14.247, 16.6923, 20.1296, 24.9736, 31.8102, 41.4637, 55.1032, 101.646", \
          "12.7639, 15.6575, 17.6399, 20.0583, 22.9975, 26.5833, 31.4447, 38.294, 47.9578, 61.6056, 108.16", \
          "17.6349, 21.8679, 24.7876, 28.3469, 32.6352, 37.766, 43.8932, 51.2341, 60.9346, 74.6048, 121.185", \
          "20.6149, 25.7101, 29.2382, 33.5589, 38.7726, 44.9978, 52.3954, 61.1781, 71.6485, 85.3584, 131.971", \
          "24.0256, 30.1062, 34.3554, 39.5771, 45.9008, 53.4731, 62.4553, 73.0668, 85.6116, 100.516, 147.217", \
          "27.9473, 35.1492, 40.2179, 46.4841, 54.1243, 63.3077, 74.2301, 87.1213, 102.287, 120.157, 168.742", \
          "32.4536, 40.9365, 46.9398, 54.4059, 63.5613, 74.6408, 87.886, 103.561, 121.988, 143.6, 199.064", \
          "38.5968, 48.8249, 56.0912, 65.1689, 76.3742, 90.0395, 106.51, 126.133, 149.291, 176.443, 245.435" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.0931, 8.32548, 10.1517, 12.7107, 16.3175, 21.3997, 28.574, 38.711, 53.0391, 73.2955, 142.442", \
          "7.23684, 9.4831, 11.3198, 13.8928, 17.5127, 22.6082, 29.7945, 39.9413, 54.2765, 74.5385, 143.693", \
          "7.52869, 9.78546, 11.6186, 14.2004, 17.8212, 22.9203, 30.1095, 40.2577, 54.594, 74.858, 144.014", \
          "9.08831, 11.6398, 13.5423, 16.1248, 19.7571, 24.8674, 32.0693, 42.2304, 56.5779, 76.8496, 146.017", \
          "11.851, 15.0575, 17.3576, 20.3311, 24.2218, 29.3769, 36.596, 46.7749, 61.1395, 81.4267, 150.617", \
          "15.5465, 20.0415, 23.1141, 26.917, 31.6742, 37.7215, 45.5491, 55.8807, 70.2711, 90.5803, 159.806", \
          "17.731, 23.1374, 26.7978, 31.2627, 36.7401, 43.5388, 52.1371, 63.2284, 77.842, 98.1714, 167.422", \
          "20.1907, 26.6694, 31.0443, 36.3585, 42.7967, 50.6407, 60.3281, 72.5329, 88.2387, 108.905, 178.198", \
          "23.0248, 30.7128, 35.9272, 42.2594, 49.9057, 59.1282, 70.3151, 84.0849, 101.388, 123.617, 193.443", \
          "26.3265, 35.3809, 41.5531, 49.0703, 58.1603, 69.097, 82.248, 98.1586, 117.697, 142.206, 214.98", \
          "30.7708, 41.7301, 49.2212, 58.3723, 69.4666, 82.834, 98.8772, 118.116, 141.307, 169.646, 250.182" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.66825, 8.66394, 11.2612, 14.9641, 20.2243, 27.6495, 38.1515, 53.0134, 74.0247, 103.743, 205.19", \
          "6.36468, 9.25949, 11.6878, 15.2329, 20.3238, 27.6517, 38.1566, 53.0138, 74.0284, 103.744, 205.19", \
          "6.69745, 9.42934, 11.8507, 15.3499, 20.4234, 27.6961, 38.1547, 53.0144, 74.0261, 103.744, 205.19", \
          "8.68715, 11.1826, 13.3596, 16.6307, 21.4009, 28.3761, 38.4898, 53.0857, 74.0288, 103.744, 205.19", \
          "12.8054, 15.8573, 18.0121, 20.9015, 25.1643, 31.5536, 40.9801, 54.7816, 74.8843, 103.947, 205.19", \
          "19.0274, 23.4606, 26.4735, 30.1751, 34.7234, 40.4719, 48.9209, 61.5091, 80.1866, 107.64, 205.682", \
          "23.239, 28.6083, 32.2524, 36.6522, 41.9968, 48.5293, 56.7072, 68.604, 86.3436, 112.678, 207.995", \
          "28.4175, 34.9331, 39.3387, 44.6538, 51.0552, 58.7376, 68.0533, 79.676, 96.4454, 121.464, 213.367", \
          "34.7581, 42.661, 48.0206, 54.4645, 62.1788, 71.3894, 82.4006, 95.6855, 112.16, 135.828, 223.619", \
          "42.6376, 52.1584, 58.6305, 66.4509, 75.8119, 86.9421, 100.142, 115.858, 134.744, 158.097, 241.382", \
          "54.3913, 66.1636, 74.1904, 83.939, 95.6633, 109.615, 126.109, 145.575, 168.628, 196.198, 276.619" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.82003, 11.2616, 14.946, 20.1764, 27.5635, 38.0126, 52.7992, 73.7067, 103.278, 145.097, 287.88", \
          "7.16227, 11.4585, 15.0615, 20.2075, 27.5634, 38.0142, 52.7997, 73.7075, 103.277, 145.097, 287.88", \
          "7.30512, 11.5583, 15.1566, 20.2598, 27.5753, 38.0156, 52.7952, 73.7059, 103.277, 145.095, 287.88", \
          "8.42638, 12.4242, 15.8629, 20.8671, 28.0168, 38.2503, 52.87, 73.7079, 103.277, 145.097, 287.879", \
          "11.1431, 15.359, 18.5679, 23.1889, 29.9517, 39.7873, 53.9765, 74.3535, 103.513, 145.102, 287.879", \
          "16.1562, 20.9047, 24.4996, 29.33, 35.8878, 44.9451, 58.2836, 77.7453, 105.945, 146.576, 287.927", \
          "20.0192, 25.1867, 29.0624, 34.1663, 40.9904, 50.2514, 63.0179, 81.7858, 109.216, 149.022, 288.711", \
          "25.1346, 30.8496, 35.0583, 40.5884, 47.8448, 57.4981, 70.5563, 88.5899, 115.044, 153.739, 291.04", \
          "31.6418, 38.1472, 42.8589, 48.9668, 56.8466, 67.1665, 80.8387, 99.2795, 124.761, 162.084, 296.103", \
          "39.622, 47.3011, 52.7723, 59.6924, 68.4955, 79.7916, 94.4609, 113.833, 139.889, 175.914, 305.758", \
          "51.3352, 60.8479, 67.5135, 75.811, 86.1692, 99.1504, 115.608, 136.794, 164.559, 201.694, 326.536" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * !A2";
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.04134, 6.53847, 9.51494, 11.9723, 15.4062, 20.2671, 27.1262, 36.8035, 50.4584, 97.0106", \
          "6.6038, 8.14183, 11.1274, 13.5789, 17.0268, 21.8912, 28.7549, 38.4376, 52.0951, 98.6501", \
          "7.03329, 8.56145, 11.5571, 14.0214, 17.466, 22.3346, 29.1998, 38.8819, 52.5397, 99.0964", \
          "9.25917, 11.2162, 14.3365, 16.7981, 20.2547, 25.1275, 31.9987, 41.6876, 55.3499, 101.911", \
          "12.9731, 15.8192, 20.1958, 23.1294, 26.7113, 31.5995, 38.4842, 48.1836, 61.8541, 108.426", \
          "18.0277, 22.1893, 28.6107, 32.8811, 37.9885, 44.1005, 51.433, 61.1645, 74.8571, 121.452", \
          "21.169, 26.1639, 33.9368, 39.1127, 45.3074, 52.6783, 61.4351, 71.8853, 85.6135, 132.241", \
          "24.8129, 30.7582, 40.1149, 46.4044, 53.9032, 62.8367, 73.4048, 85.9069, 100.775, 147.489", \
          "29.0573, 36.0719, 47.2415, 54.795, 63.8968, 74.7384, 87.5561, 102.658, 120.473, 169.017", \
          "34.009, 42.207, 55.4323, 64.497, 75.4176, 88.5468, 104.116, 122.453, 143.99, 199.344", \
          "40.8444, 50.6038, 66.5664, 77.6041, 91.0731, 107.383, 126.863, 149.897, 176.946, 245.786" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.07778, 9.33447, 13.7424, 17.3582, 22.4493, 29.6313, 39.7748, 54.1077, 74.3679, 143.52", \
          "8.23269, 10.4999, 14.9296, 18.5571, 23.6601, 30.8535, 41.0058, 55.3455, 75.611, 144.77", \
          "8.53233, 10.8037, 15.2369, 18.8667, 23.9729, 31.1684, 41.3222, 55.6632, 75.9308, 145.092", \
          "10.2735, 12.7211, 17.1663, 20.8056, 25.9226, 33.1306, 43.2962, 57.6475, 77.9226, 147.095", \
          "13.401, 16.38, 21.4791, 25.3018, 30.4352, 37.6597, 47.8425, 62.2103, 82.5002, 151.696", \
          "17.7975, 21.8502, 28.3555, 32.9733, 38.9133, 46.6594, 56.951, 71.3435, 91.655, 160.884", \
          "20.4683, 25.3104, 32.9403, 38.2197, 44.8645, 53.3442, 64.3475, 78.916, 99.2468, 168.5", \
          "23.4945, 29.2852, 38.3487, 44.5267, 52.1533, 61.6732, 73.7517, 89.3645, 109.982, 179.277", \
          "26.9511, 33.8403, 44.6345, 51.9551, 60.8952, 71.8524, 85.4442, 102.615, 124.748, 194.522", \
          "30.9495, 39.0861, 51.9001, 60.6003, 71.1891, 84.0433, 99.7135, 119.067, 143.439, 216.061", \
          "36.3721, 46.2307, 61.8254, 72.45, 85.3936, 101.062, 119.983, 142.914, 171.053, 251.335" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.01782, 9.97056, 16.2299, 21.5382, 28.8946, 39.4093, 54.2694, 75.2846, 105.004, 206.459", \
          "7.78637, 10.5253, 16.4927, 21.6194, 28.9108, 39.4064, 54.2641, 75.284, 105.002, 206.457", \
          "8.01816, 10.7383, 16.6151, 21.6969, 28.9447, 39.4123, 54.2701, 75.2858, 105.004, 206.459", \
          "10.0478, 12.456, 17.8994, 22.6992, 29.6404, 39.7429, 54.3381, 75.2857, 105.003, 206.458", \
          "14.6037, 17.3347, 22.1789, 26.4654, 32.8264, 42.2399, 56.039, 76.1449, 105.208, 206.459", \
          "21.5638, 25.4556, 31.7243, 36.0864, 41.7524, 50.1904, 62.7744, 81.4537, 108.907, 206.954", \
          "26.2755, 31.0087, 38.4872, 43.5964, 49.9051, 57.9944, 69.8752, 87.6144, 113.949, 209.27", \
          "32.0477, 37.7955, 46.8381, 52.9596, 60.3671, 69.4666, 80.9706, 97.7233, 122.737, 214.645", \
          "39.1186, 46.1044, 57.0793, 64.4292, 73.3183, 84.0485, 97.1092, 113.455, 137.11, 224.901", \
          "47.8612, 56.281, 69.5891, 78.5391, 89.2524, 102.105, 117.535, 136.186, 159.4, 242.666", \
          "60.8322, 71.2599, 87.8284, 99.0206, 112.473, 128.536, 147.631, 170.375, 197.692, 277.916" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.01417, 12.4491, 21.3536, 28.7525, 39.2153, 54.0026, 74.9201, 104.498, 146.329, 289.136", \
          "8.28597, 12.5896, 21.3679, 28.7558, 39.2144, 54.001, 74.9191, 104.499, 146.328, 289.136", \
          "8.40449, 12.6881, 21.4325, 28.7643, 39.2105, 54.0042, 74.9197, 104.5, 146.33, 289.136", \
          "9.33693, 13.4496, 21.9517, 29.1444, 39.4178, 54.0503, 74.9186, 104.499, 146.328, 289.136", \
          "12.094, 16.2416, 24.1295, 30.9785, 40.8659, 55.0966, 75.5201, 104.714, 146.331, 289.136", \
          "17.136, 21.8128, 30.2028, 36.7294, 45.8647, 59.2832, 78.8157, 107.084, 147.758, 289.177", \
          "21.0603, 26.1019, 35.0309, 41.8438, 51.0997, 63.9326, 82.7915, 110.297, 150.163, 289.94", \
          "26.1979, 31.8018, 41.4634, 48.6988, 58.3488, 71.4062, 89.5041, 116.05, 154.822, 292.239", \
          "32.8015, 39.1842, 49.893, 57.7297, 68.0246, 81.688, 100.131, 125.679, 163.092, 297.261", \
          "41.0362, 48.5121, 60.7054, 69.4409, 80.6862, 95.3236, 114.686, 140.752, 176.833, 306.857", \
          "53.188, 62.3685, 77.0258, 87.2645, 100.149, 116.536, 137.678, 165.423, 202.56, 327.548" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * A2";
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.42103, 6.93612, 9.89795, 12.3286, 15.7522, 20.5838, 27.4093, 37.0537, 50.686, 97.2195", \
          "7.00338, 8.52096, 11.4959, 13.934, 17.367, 22.206, 29.0359, 38.684, 52.3211, 98.8585", \
          "7.43686, 8.95464, 11.9321, 14.3717, 17.8055, 22.6452, 29.4776, 39.1283, 52.7655, 99.3048", \
          "9.78159, 11.6402, 14.6977, 17.143, 20.5852, 25.4332, 32.2717, 41.9274, 55.5711, 102.117", \
          "13.7135, 16.4164, 20.6331, 23.4945, 27.0329, 31.895, 38.7458, 48.4126, 62.0659, 108.627", \
          "19.0296, 22.9938, 29.1932, 33.3566, 38.3782, 44.4108, 51.6827, 61.3824, 75.0568, 121.644", \
          "22.2959, 27.0786, 34.6003, 39.6579, 45.7456, 53.0221, 61.7052, 72.0987, 85.8086, 132.428", \
          "26.0455, 31.7675, 40.8531, 46.9942, 54.3955, 63.2257, 73.7094, 86.1478, 100.97, 147.671", \
          "30.3405, 37.1476, 48.0492, 55.4715, 64.4534, 75.1908, 87.9184, 102.947, 120.704, 169.198", \
          "35.2846, 43.322, 56.3041, 65.2175, 76.0637, 89.0893, 104.565, 122.816, 144.281, 199.533", \
          "42.0289, 51.7418, 67.5351, 78.4663, 91.8643, 108.077, 127.458, 150.392, 177.348, 246.039" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.35074, 7.07407, 10.4495, 13.2309, 17.1492, 22.679, 30.4943, 41.5398, 57.1563, 110.462", \
          "6.65099, 8.40565, 11.8002, 14.593, 18.5227, 24.0638, 31.8853, 42.9368, 58.5572, 111.869", \
          "6.98446, 8.76113, 12.1676, 14.9595, 18.8901, 24.4322, 32.2566, 43.3092, 58.9308, 112.244", \
          "8.72126, 10.886, 14.4676, 17.2672, 21.2078, 26.7608, 34.5946, 45.6555, 61.2836, 114.606", \
          "11.633, 14.6207, 19.2544, 22.4857, 26.588, 32.158, 40.0065, 51.0814, 66.7217, 120.062", \
          "15.395, 19.7594, 26.2862, 30.6365, 35.9544, 42.5426, 50.8408, 61.9432, 77.6028, 130.972", \
          "17.6058, 22.8877, 30.75, 35.9347, 42.1873, 49.7886, 59.1604, 70.9355, 86.6215, 140.014", \
          "20.0935, 26.4381, 35.9032, 42.1277, 49.5831, 58.5285, 69.3559, 82.6664, 99.3535, 152.804", \
          "22.9534, 30.493, 41.826, 49.2986, 58.2346, 68.8945, 81.6441, 97.0354, 115.914, 170.889", \
          "26.2794, 35.1617, 48.6325, 57.5654, 68.2697, 81.0324, 96.2204, 114.347, 136.188, 196.391", \
          "30.7403, 41.4948, 57.8954, 68.8341, 81.9964, 97.7352, 116.467, 138.714, 165.198, 235.775" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.97075, 9.06655, 15.3836, 20.6223, 28.0536, 38.5628, 53.4203, 74.4362, 104.151, 205.598", \
          "6.71195, 9.50113, 15.5614, 20.7144, 28.0567, 38.5585, 53.4212, 74.4325, 104.152, 205.599", \
          "6.91105, 9.7465, 15.6931, 20.7867, 28.0877, 38.562, 53.4187, 74.4356, 104.15, 205.598", \
          "8.83786, 11.3587, 16.8814, 21.7142, 28.7111, 38.8584, 53.4674, 74.4325, 104.152, 205.599", \
          "12.9674, 16.0396, 21.061, 25.3941, 31.812, 41.2669, 55.114, 75.2403, 104.333, 205.599", \
          "19.2914, 23.6206, 30.2883, 34.8168, 40.6058, 49.0984, 61.7512, 80.4693, 107.968, 206.071", \
          "23.5397, 28.7932, 36.7593, 42.1017, 48.6158, 56.8269, 68.7756, 86.5701, 112.959, 208.354", \
          "28.7437, 35.113, 44.7403, 51.1183, 58.7913, 68.1224, 79.7709, 96.6068, 121.688, 213.687", \
          "35.104, 42.8418, 54.5044, 62.1943, 71.3926, 82.4055, 95.7011, 112.224, 135.966, 223.891", \
          "42.9631, 52.2675, 66.4109, 75.7412, 86.8543, 100.05, 115.793, 134.712, 158.118, 241.579", \
          "54.6182, 66.1289, 83.7218, 95.3938, 109.322, 125.827, 145.321, 168.428, 196.062, 276.677" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.91663, 9.27389, 16.0271, 21.6464, 29.5994, 40.8423, 56.7466, 79.2354, 111.041, 219.637", \
          "6.35394, 9.58792, 16.1386, 21.6718, 29.5966, 40.8458, 56.7433, 79.2361, 111.042, 219.638", \
          "6.55419, 9.70684, 16.2326, 21.7212, 29.6089, 40.8393, 56.7467, 79.2329, 111.039, 219.636", \
          "8.01851, 10.8587, 17.0743, 22.373, 30.0282, 41.0115, 56.7564, 79.2321, 111.04, 219.636", \
          "11.1784, 14.4443, 20.1931, 25.0758, 32.2393, 42.6931, 57.8643, 79.7325, 111.132, 219.636", \
          "16.724, 20.6495, 27.3584, 32.375, 39.0131, 48.6115, 62.7428, 83.4575, 113.606, 219.887", \
          "20.8629, 25.2659, 32.6735, 38.1072, 45.2352, 54.6631, 68.159, 88.047, 117.244, 221.386", \
          "26.2845, 31.2356, 39.5514, 45.5633, 53.3263, 63.43, 76.7859, 95.8096, 123.844, 225.132", \
          "33.1237, 38.848, 48.3527, 55.1225, 63.7528, 74.8134, 89.1537, 108.07, 134.914, 232.632", \
          "41.4821, 48.3657, 59.4852, 67.268, 77.0634, 89.4199, 105.171, 125.523, 152.304, 246.072", \
          "53.7246, 62.3585, 76.0761, 85.4949, 97.1413, 111.595, 129.653, 152.482, 181.789, 273.384" \
          );
        }
      }
    }
  }
}
