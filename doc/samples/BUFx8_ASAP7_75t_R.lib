/* Generated on 2026-12-21 by `make samples` (python -m zupathcheck samples) from the header and the
   BUFx8_ASAP7_75t_R group of zupathcheck_asap7_R_tt.lib. Run it again to change. */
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
  lu_table_template (delay_template_13x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
    index_2 ("0.23, 1.151, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08, 65.167, 92.16, 184.32, 368.64");
  }
  cell (BUFx8_ASAP7_75t_R) {
    area : 0.17496;
    cell_footprint : "BUF";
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
      capacitance : 0.331554;
      rise_capacitance : 0.329783;
      fall_capacitance : 0.331554;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (Y) {
      direction : output;
      function : "(A)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 368.64;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_13x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 1.151, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08, 65.167, 92.16, 184.32, 368.64");
          values ( \
          "11.183, 12.3322, 15.8425, 17.2857, 19.1938, 21.7682, 25.2898, 30.1869, 37.0589, 46.7364, 60.3929, 106.954, 200.024", \
          "13.0589, 14.2058, 17.711, 19.1513, 21.0606, 23.6331, 27.1563, 32.0575, 38.9313, 48.6106, 62.268, 108.833, 201.903", \
          "13.8507, 14.9977, 18.4973, 19.9363, 21.8451, 24.4182, 27.9417, 32.8442, 39.7195, 49.3998, 63.0585, 109.624, 202.695", \
          "16.7214, 17.8659, 21.3615, 22.8013, 24.7075, 27.2762, 30.805, 35.7092, 42.5871, 52.2697, 65.932, 112.503, 205.576", \
          "22.3011, 23.5719, 27.2752, 28.7521, 30.682, 33.2685, 36.8026, 41.7011, 48.5731, 58.2537, 71.9157, 118.487, 211.562", \
          "30.0593, 31.4801, 35.5981, 37.1525, 39.1473, 41.772, 45.3243, 50.2294, 57.105, 66.7883, 80.4347, 126.977, 220.039", \
          "34.9558, 36.4508, 40.8621, 42.4889, 44.539, 47.2033, 50.7702, 55.6751, 62.5363, 72.204, 85.8578, 132.388, 225.429", \
          "40.6304, 42.2027, 46.9835, 48.7094, 50.8445, 53.567, 57.1666, 62.0758, 68.9228, 78.5676, 92.2008, 138.738, 231.744", \
          "47.1535, 48.7958, 53.9992, 55.8654, 58.1326, 60.9597, 64.6178, 69.5436, 76.3776, 85.9988, 99.6038, 146.096, 239.1", \
          "54.6744, 56.371, 62.0245, 64.0574, 66.5016, 69.4859, 73.2549, 78.2313, 85.0626, 94.6585, 108.234, 154.67, 247.66", \
          "64.899, 66.647, 72.8621, 75.1404, 77.8448, 81.0973, 85.0874, 90.1896, 97.0579, 106.635, 120.179, 166.559, 259.483", \
          "82.0106, 83.8096, 90.807, 93.4879, 96.6841, 100.475, 104.993, 110.544, 117.643, 127.264, 140.783, 187.166, 280.082", \
          "102.64, 104.48, 112.236, 115.383, 119.185, 123.708, 129.061, 135.424, 143.199, 153.167, 166.772, 213.325, 306.613" \
          );
        }
        cell_fall (delay_template_13x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 1.151, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08, 65.167, 92.16, 184.32, 368.64");
          values ( \
          "12.608, 13.733, 17.194, 18.5661, 20.3319, 22.6463, 25.7379, 29.9558, 35.7985, 43.9805, 55.5025, 94.742, 173.143", \
          "14.5277, 15.65, 19.101, 20.474, 22.2393, 24.5556, 27.6493, 31.8694, 37.7135, 45.897, 57.4197, 96.661, 175.063", \
          "15.3379, 16.4606, 19.908, 21.2803, 23.0461, 25.3628, 28.4573, 32.6783, 38.5234, 46.7076, 58.2311, 97.473, 175.875", \
          "18.3596, 19.4744, 22.91, 24.2809, 26.0469, 28.3654, 31.4651, 35.6879, 41.5362, 49.7235, 61.2491, 100.494, 178.898", \
          "24.6917, 25.8923, 29.537, 30.9487, 32.7574, 35.1053, 38.2187, 42.4449, 48.2915, 56.4747, 67.9982, 107.242, 185.647", \
          "33.5333, 34.8613, 38.922, 40.4588, 42.3844, 44.8436, 48.0544, 52.3479, 58.231, 66.4247, 77.9283, 117.117, 195.493", \
          "39.0941, 40.4952, 44.834, 46.456, 48.4684, 51.0078, 54.2835, 58.626, 64.5333, 72.7321, 84.2442, 123.413, 201.749", \
          "45.5726, 47.0324, 51.683, 53.404, 55.5252, 58.1697, 61.5404, 65.9515, 71.8966, 80.1026, 91.6019, 130.776, 209.055", \
          "53.0141, 54.5423, 59.554, 61.409, 63.6695, 66.4546, 69.9478, 74.455, 80.4577, 88.681, 100.172, 139.296, 217.569", \
          "61.59, 63.166, 68.555, 70.564, 72.998, 75.963, 79.632, 84.284, 90.38, 98.642, 110.126, 149.193, 227.431", \
          "73.403, 75.033, 80.864, 83.07, 85.73, 88.946, 92.878, 97.771, 104.045, 112.402, 123.907, 162.912, 241.072", \
          "93.764, 95.454, 101.945, 104.477, 107.541, 111.225, 115.657, 121.058, 127.781, 136.435, 148.071, 187.081, 265.185", \
          "119.939, 121.687, 128.83, 131.736, 135.28, 139.549, 144.667, 150.818, 158.286, 167.609, 179.678, 219.019, 297.363" \
          );
        }
        rise_transition (delay_template_13x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 1.151, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08, 65.167, 92.16, 184.32, 368.64");
          values ( \
          "3.8142, 5.033, 9.89395, 12.3654, 15.9138, 20.9542, 28.1807, 38.4901, 53.1775, 74.0583, 103.683, 205.045, 407.878", \
          "3.83441, 5.0659, 9.8688, 12.3673, 15.9108, 20.943, 28.1784, 38.4922, 53.1807, 74.0608, 103.682, 205.044, 407.879", \
          "3.83136, 5.06179, 9.88047, 12.3746, 15.9169, 20.9486, 28.1796, 38.4931, 53.1804, 74.0603, 103.682, 205.045, 407.878", \
          "4.08026, 5.19279, 9.97472, 12.4462, 15.9418, 21.004, 28.2068, 38.5116, 53.1917, 74.0651, 103.684, 205.044, 407.879", \
          "5.03815, 6.08611, 10.7912, 13.1645, 16.5379, 21.4495, 28.5449, 38.7434, 53.3484, 74.1538, 103.729, 205.046, 407.88", \
          "6.62563, 7.7842, 12.2741, 14.5237, 17.7675, 22.4838, 29.3936, 39.3879, 53.8024, 74.4651, 103.935, 205.133, 407.888", \
          "7.63286, 8.81375, 13.368, 15.5457, 18.6839, 23.2961, 30.0518, 39.9177, 54.211, 74.751, 104.115, 205.21, 407.946", \
          "9.1042, 10.2263, 14.8813, 16.9786, 19.9839, 24.4024, 30.9737, 40.6521, 54.7699, 75.1596, 104.399, 205.322, 408.012", \
          "10.7397, 11.882, 16.7252, 18.7998, 21.6832, 25.9238, 32.2703, 41.709, 55.5812, 75.7506, 104.814, 205.496, 408.099", \
          "12.7564, 13.8328, 18.8971, 21.011, 23.8823, 27.9412, 34.0375, 43.1723, 56.7345, 76.6266, 105.428, 205.79, 408.231", \
          "15.8252, 16.8327, 22.1531, 24.356, 27.2242, 31.1476, 36.9059, 45.6275, 58.7458, 78.1924, 106.583, 206.344, 408.522", \
          "21.423, 22.3439, 28.0203, 30.496, 33.5877, 37.5615, 42.9924, 51.0622, 63.3928, 82.016, 109.61, 208.014, 409.476", \
          "29.4746, 30.2747, 36.1346, 38.9496, 42.4416, 46.8061, 52.3816, 59.9948, 71.3819, 88.9057, 115.418, 211.844, 411.998" \
          );
        }
        fall_transition (delay_template_13x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 1.151, 5.76, 8.14587, 11.52, 16.2917, 23.04, 32.5835, 46.08, 65.167, 92.16, 184.32, 368.64");
          values ( \
          "4.299, 5.092, 9.154, 11.0953, 13.8653, 17.7687, 23.3108, 31.23, 42.5373, 58.6628, 81.6089, 160.414, 318.422", \
          "4.2778, 5.136, 9.17, 11.0796, 13.8798, 17.7671, 23.3169, 31.2361, 42.5409, 58.6651, 81.6068, 160.415, 318.423", \
          "4.2895, 5.1152, 9.172, 11.0931, 13.8819, 17.7731, 23.3178, 31.2356, 42.5398, 58.6645, 81.6079, 160.415, 318.422", \
          "4.3488, 5.1755, 9.221, 11.1268, 13.9182, 17.7885, 23.3375, 31.2489, 42.549, 58.6692, 81.6082, 160.415, 318.422", \
          "5.4574, 6.2902, 10.033, 11.9245, 14.5503, 18.3445, 23.7515, 31.5636, 42.7605, 58.7991, 81.6819, 160.425, 318.422", \
          "7.2191, 8.1029, 11.851, 13.6924, 16.2138, 19.8615, 25.0917, 32.6834, 43.6348, 59.4444, 82.1289, 160.582, 318.439", \
          "8.5664, 9.3988, 13.142, 14.906, 17.4182, 20.9589, 26.0989, 33.5329, 44.3601, 60.012, 82.5374, 160.755, 318.524", \
          "10.2008, 10.9983, 14.755, 16.515, 18.9316, 22.4052, 27.3715, 34.6635, 45.3148, 60.7893, 83.137, 161.022, 318.635", \
          "12.1173, 12.9383, 16.777, 18.499, 20.8977, 24.2712, 29.0846, 36.1722, 46.584, 61.816, 83.926, 161.426, 318.797", \
          "14.454, 15.202, 19.107, 20.874, 23.294, 26.589, 31.283, 38.139, 48.275, 63.201, 85.023, 162.015, 319.049", \
          "17.733, 18.443, 22.436, 24.264, 26.674, 29.945, 34.509, 41.112, 50.895, 65.409, 86.796, 163.003, 319.536", \
          "23.692, 24.355, 28.445, 30.392, 32.925, 36.257, 40.764, 47.082, 56.329, 70.127, 90.741, 165.428, 320.812", \
          "31.948, 32.565, 36.76, 38.811, 41.52, 45.04, 49.673, 55.953, 64.774, 77.822, 97.472, 170.166, 323.796" \
          );
        }
      }
    }
  }
}
