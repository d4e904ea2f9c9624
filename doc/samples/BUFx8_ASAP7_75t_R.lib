/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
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
  lu_table_template (delay_template_12x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
    index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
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
        cell_rise (delay_template_12x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "11.183, 12.3322, 15.8425, 19.1938, 25.2897, 37.0589, 60.3929, 106.955, 200.024", \
          "13.0589, 14.2058, 17.711, 21.0606, 27.1563, 38.9313, 62.268, 108.833, 201.903", \
          "13.8507, 14.9977, 18.4973, 21.8451, 27.9417, 39.7195, 63.0585, 109.624, 202.695", \
          "16.7214, 17.8659, 21.3615, 24.7075, 30.805, 42.5871, 65.932, 112.503, 205.576", \
          "22.3011, 23.5719, 27.2752, 30.682, 36.8026, 48.5731, 71.9157, 118.487, 211.562", \
          "30.0593, 31.4801, 35.5981, 39.1473, 45.3243, 57.105, 80.4347, 126.977, 220.039", \
          "34.9558, 36.4508, 40.8621, 44.539, 50.7702, 62.5363, 85.8578, 132.388, 225.429", \
          "40.6304, 42.2027, 46.9834, 50.8445, 57.1666, 68.9228, 92.2008, 138.739, 231.744", \
          "47.1536, 48.7958, 53.9992, 58.1327, 64.6178, 76.3776, 99.6039, 146.096, 239.1", \
          "54.6744, 56.371, 62.0245, 66.5017, 73.255, 85.0627, 108.234, 154.67, 247.66", \
          "64.899, 66.647, 72.862, 77.8448, 85.0873, 97.0579, 120.179, 166.559, 259.483", \
          "66.5653, 68.3203, 74.6199, 79.6908, 87.0286, 99.0381, 122.155, 168.53, 261.445" \
          );
        }
        cell_fall (delay_template_12x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "12.6086, 13.7334, 17.1937, 20.3318, 25.7379, 35.7985, 55.5025, 94.7421, 173.143", \
          "14.5277, 15.65, 19.1016, 22.2393, 27.6492, 37.7135, 57.4197, 96.6609, 175.063", \
          "15.3379, 16.4606, 19.9087, 23.0461, 28.4573, 38.5234, 58.2311, 97.4731, 175.875", \
          "18.3596, 19.4743, 22.9099, 26.0468, 31.4651, 41.5362, 61.2491, 100.495, 178.899", \
          "24.6917, 25.8923, 29.5367, 32.7574, 38.2187, 48.2915, 67.9982, 107.242, 185.647", \
          "33.5333, 34.8614, 38.9224, 42.3844, 48.0545, 58.231, 77.9283, 117.117, 195.493", \
          "39.0941, 40.4952, 44.8341, 48.4684, 54.2835, 64.5333, 84.2442, 123.413, 201.749", \
          "45.5726, 47.0323, 51.6826, 55.5252, 61.5403, 71.8966, 91.6023, 130.776, 209.055", \
          "53.0142, 54.5423, 59.554, 63.6695, 69.9479, 80.4575, 100.171, 139.295, 217.569", \
          "61.5901, 63.1657, 68.555, 72.9977, 79.6314, 90.3799, 110.125, 149.192, 227.431", \
          "73.4022, 75.033, 80.8631, 85.7298, 92.8778, 104.044, 123.907, 162.912, 241.072", \
          "75.3552, 76.9891, 82.8927, 87.8296, 95.0654, 106.309, 126.198, 165.197, 243.347" \
          );
        }
        rise_transition (delay_template_12x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "3.8142, 5.033, 9.89395, 15.9138, 28.1807, 53.1775, 103.683, 205.045, 407.878", \
          "3.83441, 5.06591, 9.8688, 15.9108, 28.1784, 53.1807, 103.682, 205.044, 407.878", \
          "3.83136, 5.06179, 9.88047, 15.9169, 28.1796, 53.1804, 103.682, 205.045, 407.878", \
          "4.08026, 5.19279, 9.97472, 15.9418, 28.2068, 53.1917, 103.684, 205.044, 407.879", \
          "5.03815, 6.08611, 10.7913, 16.5379, 28.5449, 53.3484, 103.729, 205.046, 407.88", \
          "6.62563, 7.7842, 12.2741, 17.7675, 29.3935, 53.8024, 103.935, 205.133, 407.888", \
          "7.63286, 8.81372, 13.368, 18.6839, 30.0518, 54.2111, 104.115, 205.21, 407.946", \
          "9.10416, 10.2263, 14.8813, 19.9839, 30.9737, 54.7699, 104.399, 205.321, 408.012", \
          "10.7396, 11.882, 16.7252, 21.6833, 32.2703, 55.5812, 104.814, 205.496, 408.099", \
          "12.7564, 13.8328, 18.8971, 23.8822, 34.0375, 56.7345, 105.428, 205.79, 408.231", \
          "15.8253, 16.8327, 22.1531, 27.2242, 36.9059, 58.7458, 106.583, 206.344, 408.522", \
          "16.3182, 17.32, 22.6901, 27.802, 37.4423, 59.1312, 106.819, 206.461, 408.587" \
          );
        }
        fall_transition (delay_template_12x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "4.29861, 5.09276, 9.15356, 13.8653, 23.3108, 42.5373, 81.6089, 160.414, 318.422", \
          "4.27782, 5.13599, 9.16965, 13.8798, 23.3169, 42.5409, 81.6068, 160.415, 318.423", \
          "4.28946, 5.11523, 9.17254, 13.8819, 23.3178, 42.5398, 81.6079, 160.414, 318.423", \
          "4.34878, 5.17549, 9.22149, 13.9182, 23.3375, 42.5489, 81.6082, 160.415, 318.422", \
          "5.45733, 6.29018, 10.0328, 14.5504, 23.7515, 42.7605, 81.682, 160.425, 318.423", \
          "7.21907, 8.10286, 11.8513, 16.2138, 25.0916, 43.6348, 82.1289, 160.582, 318.439", \
          "8.56634, 9.39882, 13.1426, 17.4183, 26.0989, 44.3601, 82.5371, 160.755, 318.524", \
          "10.2007, 10.9984, 14.7549, 18.9316, 27.3715, 45.3148, 83.1368, 161.022, 318.635", \
          "12.1173, 12.9383, 16.7769, 20.8977, 29.0846, 46.5833, 83.9266, 161.426, 318.797", \
          "14.4536, 15.2017, 19.1068, 23.2942, 31.2831, 48.2757, 85.0222, 162.015, 319.049", \
          "17.7327, 18.4435, 22.4358, 26.6745, 34.5092, 50.8948, 86.7962, 163.003, 319.535", \
          "18.2675, 19.0149, 23, 27.2476, 35.0802, 51.3592, 87.1237, 163.19, 319.635" \
          );
        }
      }
    }
  }
}
