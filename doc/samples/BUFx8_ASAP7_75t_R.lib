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
  lu_table_template (delay_template_11x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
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
      max_transition : 320;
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
        cell_rise (delay_template_11x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "10.1427, 11.2856, 14.7973, 18.1565, 24.249, 36.0148, 59.3478, 105.91, 198.978", \
          "11.183, 12.3322, 15.8425, 19.1938, 25.2898, 37.0589, 60.3929, 106.954, 200.024", \
          "13.0589, 14.2058, 17.711, 21.0606, 27.1563, 38.9313, 62.268, 108.833, 201.903", \
          "13.8507, 14.9977, 18.4973, 21.8451, 27.9417, 39.7195, 63.0585, 109.624, 202.695", \
          "16.7214, 17.8659, 21.3615, 24.7075, 30.805, 42.5871, 65.932, 112.503, 205.576", \
          "22.3011, 23.5719, 27.2752, 30.682, 36.8026, 48.5731, 71.9157, 118.487, 211.562", \
          "30.0593, 31.4801, 35.5981, 39.1473, 45.3243, 57.105, 80.4347, 126.977, 220.039", \
          "34.9558, 36.4508, 40.8621, 44.539, 50.7702, 62.5363, 85.8578, 132.388, 225.429", \
          "40.6304, 42.2027, 46.9835, 50.8445, 57.1666, 68.9228, 92.2008, 138.738, 231.744", \
          "47.1535, 48.7958, 53.9992, 58.1326, 64.6178, 76.3776, 99.6038, 146.096, 239.1", \
          "54.6744, 56.371, 62.0245, 66.5016, 73.2549, 85.0626, 108.234, 154.67, 247.66" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "11.546, 12.671, 16.1319, 19.2699, 24.6725, 34.7331, 54.4369, 93.6761, 172.077", \
          "12.608, 13.7334, 17.194, 20.3319, 25.7379, 35.7985, 55.5025, 94.742, 173.143", \
          "14.5277, 15.65, 19.101, 22.2393, 27.6493, 37.7135, 57.4197, 96.661, 175.063", \
          "15.3379, 16.4606, 19.908, 23.0461, 28.4573, 38.5234, 58.2311, 97.473, 175.875", \
          "18.3596, 19.4744, 22.91, 26.0469, 31.4651, 41.5362, 61.2491, 100.494, 178.898", \
          "24.6917, 25.8923, 29.537, 32.7574, 38.2187, 48.2915, 67.9982, 107.242, 185.647", \
          "33.5333, 34.8613, 38.922, 42.3844, 48.0544, 58.231, 77.9283, 117.117, 195.493", \
          "39.0941, 40.4952, 44.834, 48.4684, 54.2835, 64.5333, 84.2442, 123.413, 201.749", \
          "45.5726, 47.0324, 51.683, 55.5252, 61.5404, 71.8966, 91.6019, 130.776, 209.055", \
          "53.0141, 54.5423, 59.554, 63.6695, 69.9478, 80.4577, 100.172, 139.296, 217.569", \
          "61.59, 63.166, 68.555, 72.998, 79.632, 90.38, 110.126, 149.193, 227.431" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "3.97273, 4.99114, 9.90094, 15.8922, 28.1827, 53.1809, 103.684, 205.043, 407.879", \
          "3.8142, 5.033, 9.89395, 15.9138, 28.1807, 53.1775, 103.683, 205.045, 407.878", \
          "3.83441, 5.0659, 9.8688, 15.9108, 28.1784, 53.1807, 103.682, 205.044, 407.879", \
          "3.83136, 5.06179, 9.88047, 15.9169, 28.1796, 53.1804, 103.682, 205.045, 407.878", \
          "4.08026, 5.19279, 9.97472, 15.9418, 28.2068, 53.1917, 103.684, 205.044, 407.879", \
          "5.03815, 6.08611, 10.7912, 16.5379, 28.5449, 53.3484, 103.729, 205.046, 407.88", \
          "6.62563, 7.7842, 12.2741, 17.7675, 29.3936, 53.8024, 103.935, 205.133, 407.888", \
          "7.63286, 8.81375, 13.368, 18.6839, 30.0518, 54.211, 104.115, 205.21, 407.946", \
          "9.1042, 10.2263, 14.8813, 19.9839, 30.9737, 54.7699, 104.399, 205.322, 408.012", \
          "10.7397, 11.882, 16.7252, 21.6832, 32.2703, 55.5812, 104.814, 205.496, 408.099", \
          "12.7564, 13.8328, 18.8971, 23.8823, 34.0375, 56.7345, 105.428, 205.79, 408.231" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "4.243, 5.206, 9.1028, 13.8362, 23.3061, 42.5369, 81.6109, 160.416, 318.421", \
          "4.299, 5.0927, 9.154, 13.8653, 23.3108, 42.5373, 81.6089, 160.414, 318.422", \
          "4.2778, 5.136, 9.17, 13.8798, 23.3169, 42.5409, 81.6068, 160.415, 318.423", \
          "4.2895, 5.1152, 9.172, 13.8819, 23.3178, 42.5398, 81.6079, 160.415, 318.422", \
          "4.3488, 5.1755, 9.221, 13.9182, 23.3375, 42.549, 81.6082, 160.415, 318.422", \
          "5.4574, 6.2902, 10.033, 14.5503, 23.7515, 42.7605, 81.6819, 160.425, 318.422", \
          "7.2191, 8.1029, 11.851, 16.2138, 25.0917, 43.6348, 82.1289, 160.582, 318.439", \
          "8.5664, 9.3988, 13.142, 17.4182, 26.0989, 44.3601, 82.5374, 160.755, 318.524", \
          "10.2008, 10.9983, 14.755, 18.9316, 27.3715, 45.3148, 83.137, 161.022, 318.635", \
          "12.1173, 12.9383, 16.777, 20.8977, 29.0846, 46.584, 83.926, 161.426, 318.797", \
          "14.454, 15.202, 19.107, 23.294, 31.283, 48.275, 85.023, 162.015, 319.049" \
          );
        }
      }
    }
  }
}
