/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
   MAJx2_ASAP7_75t_R group of zupathcheck_asap7_R_tt.lib. Run it again to change. */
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (MAJx2_ASAP7_75t_R) {
    area : 0.13122;
    cell_footprint : "MAJ";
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
      capacitance : 0.237039;
      rise_capacitance : 0.235358;
      fall_capacitance : 0.237039;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.465646;
      rise_capacitance : 0.455343;
      fall_capacitance : 0.465646;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (C) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.489809;
      rise_capacitance : 0.4863;
      fall_capacitance : 0.489809;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (Y) {
      direction : output;
      function : "(A * B) + (A * C) + (B * C)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 92.16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B * C";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "15.228, 18.5639, 24.6431, 36.4046, 59.7385, 106.306, 199.384", \
          "16.8931, 20.2166, 26.3, 38.0714, 61.4089, 107.979, 201.059", \
          "17.5984, 20.9204, 27.0048, 38.7792, 62.1188, 108.69, 201.77", \
          "20.0959, 23.4266, 29.5151, 41.2941, 64.6423, 111.218, 204.301", \
          "24.7636, 28.1589, 34.3477, 46.1629, 69.5158, 116.097, 209.183", \
          "31.2662, 34.6922, 40.8535, 52.7323, 76.2218, 122.801, 215.887", \
          "40.1307, 43.7098, 49.8916, 61.7021, 85.1406, 131.905, 224.998", \
          "51.8296, 55.8364, 62.1978, 74.004, 97.3958, 144.068, 237.328", \
          "60.162, 64.6147, 71.2717, 83.1441, 106.575, 153.282, 246.495" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "16.8502, 20.0315, 25.5904, 35.7457, 55.4781, 94.734, 173.155", \
          "18.3789, 21.5862, 27.1479, 37.3074, 57.0437, 96.3006, 174.723", \
          "19.0585, 22.2662, 27.8303, 37.9919, 57.7299, 96.9876, 175.41", \
          "21.5705, 24.7849, 30.3595, 40.531, 60.2731, 99.5347, 177.959", \
          "26.5851, 29.9172, 35.6464, 45.8855, 65.6388, 104.905, 183.335", \
          "33.5519, 37.0318, 42.886, 53.2877, 73.2353, 112.504, 190.932", \
          "43.0004, 46.8129, 52.9323, 63.441, 83.3549, 122.825, 201.317", \
          "55.7125, 60.0824, 66.7462, 77.5669, 97.5157, 136.873, 215.496", \
          "65.2136, 70.0286, 77.2027, 88.3835, 108.46, 147.823, 226.381" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.25785, 15.3375, 27.6773, 52.7163, 103.247, 204.617, 407.451", \
          "9.27749, 15.335, 27.6682, 52.7215, 103.25, 204.618, 407.453", \
          "9.28723, 15.3355, 27.6706, 52.7221, 103.25, 204.618, 407.451", \
          "9.43082, 15.4333, 27.722, 52.7291, 103.249, 204.617, 407.452", \
          "9.90646, 15.8911, 28.0748, 52.9656, 103.363, 204.623, 407.453", \
          "10.7699, 16.4578, 28.486, 53.309, 103.628, 204.852, 407.511", \
          "12.4686, 17.7464, 29.2473, 53.6791, 103.917, 205.082, 407.778", \
          "15.3219, 20.2101, 30.9911, 54.6657, 104.349, 205.43, 408.047", \
          "17.7278, 22.5696, 32.808, 55.9014, 105.056, 205.794, 408.368" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.93585, 13.6865, 23.1513, 42.2796, 81.2068, 159.885, 317.85", \
          "8.9768, 13.7083, 23.1531, 42.287, 81.2031, 159.885, 317.849", \
          "8.99256, 13.7221, 23.1602, 42.2881, 81.2025, 159.886, 317.849", \
          "9.05551, 13.7871, 23.198, 42.3022, 81.2136, 159.885, 317.85", \
          "9.88104, 14.5744, 23.7878, 42.6955, 81.393, 159.919, 317.85", \
          "11.1807, 15.6877, 24.7334, 43.4609, 81.9402, 160.266, 317.957", \
          "13.3129, 17.6634, 26.2967, 44.4775, 82.6277, 160.709, 318.319", \
          "16.3719, 20.7538, 28.998, 46.4409, 83.7091, 161.268, 318.693", \
          "18.706, 23.2537, 31.4103, 48.3469, 84.94, 161.865, 319.031" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B * !C";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "14.9526, 18.4098, 24.5708, 36.3477, 59.6702, 106.222, 199.287", \
          "16.5873, 20.0409, 26.2073, 37.996, 61.3222, 107.878, 200.944", \
          "17.2764, 20.7292, 26.8978, 38.6896, 62.0187, 108.576, 201.643", \
          "19.6627, 23.1262, 29.3091, 41.1097, 64.4493, 111.011, 204.08", \
          "24.1236, 27.6777, 33.9766, 45.8334, 69.1804, 115.748, 208.82", \
          "30.4002, 34.053, 40.3666, 52.2894, 75.779, 122.345, 215.416", \
          "38.9353, 42.8652, 49.2989, 61.1934, 84.6223, 131.371, 224.453", \
          "50.1591, 54.6809, 61.5029, 73.4936, 96.8858, 143.538, 236.778", \
          "58.1405, 63.1884, 70.4886, 82.6727, 106.122, 152.808, 245.998" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "17.3107, 20.4104, 25.7822, 35.819, 55.5168, 94.7624, 173.175", \
          "18.8808, 21.9787, 27.3517, 37.3926, 57.0934, 96.3401, 174.754", \
          "19.5628, 22.6593, 28.0331, 38.0761, 57.7788, 97.0262, 175.441", \
          "22.1412, 25.2351, 30.6161, 40.6657, 60.3727, 99.624, 178.04", \
          "27.3868, 30.5837, 36.0855, 46.1729, 65.8815, 105.134, 183.551", \
          "34.6345, 37.9246, 43.4821, 53.6936, 73.5761, 112.816, 191.222", \
          "44.4712, 47.9984, 53.6911, 63.911, 83.7305, 123.174, 201.626", \
          "57.6575, 61.6343, 67.6734, 78.0205, 97.7989, 137.124, 215.71", \
          "67.4799, 71.8485, 78.2586, 88.7973, 108.62, 147.943, 226.465" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.64979, 15.6942, 27.9317, 52.8433, 103.256, 204.568, 407.397", \
          "9.66776, 15.6901, 27.9239, 52.8514, 103.258, 204.567, 407.398", \
          "9.68047, 15.7005, 27.9325, 52.8526, 103.259, 204.569, 407.398", \
          "9.87932, 15.8453, 28.007, 52.8771, 103.265, 204.572, 407.402", \
          "10.5409, 16.4381, 28.4513, 53.1676, 103.408, 204.586, 407.402", \
          "11.6546, 17.2625, 29.0429, 53.6068, 103.709, 204.827, 407.472", \
          "13.7185, 18.9411, 30.1714, 54.2079, 104.093, 205.071, 407.736", \
          "16.8646, 22.0011, 32.5117, 55.6369, 104.736, 205.468, 408.005", \
          "19.3853, 24.6494, 34.807, 57.2795, 105.687, 205.902, 408.334" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.40962, 13.1606, 22.6539, 41.931, 81.0509, 159.889, 317.906", \
          "8.39991, 13.1599, 22.6435, 41.9287, 81.0482, 159.888, 317.905", \
          "8.41578, 13.1714, 22.6481, 41.9314, 81.047, 159.889, 317.906", \
          "8.48016, 13.1992, 22.68, 41.9376, 81.0529, 159.889, 317.906", \
          "9.15014, 13.802, 23.1303, 42.2231, 81.1769, 159.902, 317.906", \
          "10.1696, 14.6441, 23.8172, 42.8275, 81.625, 160.209, 317.993", \
          "12.0284, 16.2157, 24.9746, 43.5082, 82.1245, 160.582, 318.354", \
          "14.8453, 18.9004, 27.1111, 44.9244, 82.8352, 160.987, 318.707", \
          "17.1141, 21.1538, 29.0926, 46.3706, 83.7291, 161.419, 319.012" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * C";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "16.3136, 19.6644, 25.762, 37.5403, 60.8878, 107.47, 200.563", \
          "17.8935, 21.2298, 27.3297, 39.1148, 62.4647, 109.047, 202.141", \
          "18.5743, 21.9085, 28.0078, 39.796, 63.1474, 109.731, 202.825", \
          "21.0741, 24.412, 30.5143, 42.3073, 65.6662, 112.252, 205.347", \
          "25.8504, 29.2584, 35.4643, 47.2919, 70.6605, 117.253, 210.35", \
          "32.5066, 35.9382, 42.1162, 54.023, 77.538, 124.139, 217.239", \
          "41.687, 45.2572, 51.4438, 63.2774, 86.747, 133.556, 226.675", \
          "54.0368, 57.9907, 64.3231, 76.1287, 99.5415, 146.258, 239.571", \
          "63.1116, 67.4639, 74.0412, 85.8855, 109.307, 156.04, 249.309" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "17.602, 20.6818, 26.2452, 36.4111, 56.1575, 95.4305, 173.87", \
          "18.8444, 21.9743, 27.5421, 37.7112, 57.4602, 96.7355, 175.178", \
          "19.3896, 22.5207, 28.0886, 38.2595, 58.0094, 97.2855, 175.729", \
          "21.3554, 24.5068, 30.0878, 40.2661, 60.0195, 99.297, 177.742", \
          "24.9733, 28.3483, 34.21, 44.5414, 64.3114, 103.587, 182.033", \
          "30.3001, 33.8538, 39.8474, 50.4107, 70.5504, 109.855, 188.286", \
          "37.8344, 41.6537, 47.912, 58.6228, 78.715, 118.354, 196.923", \
          "48.2807, 52.5352, 59.2119, 70.2925, 90.4896, 130.006, 208.776", \
          "55.9895, 60.6287, 67.6716, 79.1521, 99.5685, 139.138, 217.836" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.30844, 15.381, 27.723, 52.7726, 103.308, 204.677, 407.511", \
          "9.30903, 15.3712, 27.708, 52.7689, 103.303, 204.674, 407.509", \
          "9.32094, 15.3685, 27.7073, 52.7676, 103.301, 204.672, 407.507", \
          "9.39688, 15.4336, 27.7445, 52.7655, 103.294, 204.664, 407.502", \
          "9.88904, 15.9039, 28.098, 53.0092, 103.404, 204.672, 407.497", \
          "10.7386, 16.464, 28.5158, 53.3588, 103.698, 204.92, 407.561", \
          "12.3429, 17.672, 29.2182, 53.7147, 103.996, 205.182, 407.87", \
          "15.0445, 19.9648, 30.7953, 54.5874, 104.362, 205.521, 408.174", \
          "17.3097, 22.0819, 32.4385, 55.6409, 104.942, 205.808, 408.473" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.8177, 13.6472, 23.1081, 42.2691, 81.1992, 159.883, 317.849", \
          "8.82897, 13.6437, 23.1236, 42.2658, 81.2016, 159.884, 317.85", \
          "8.82934, 13.6576, 23.1121, 42.2673, 81.1998, 159.883, 317.849", \
          "9.0544, 13.8101, 23.2013, 42.3074, 81.2103, 159.886, 317.849", \
          "9.71283, 14.6689, 24.0423, 42.9255, 81.5441, 159.952, 317.853", \
          "10.4547, 15.3762, 24.8297, 43.8259, 82.3149, 160.538, 318.073", \
          "11.9509, 16.7956, 26.0255, 44.7062, 83.0957, 161.178, 318.654", \
          "14.483, 19.2289, 28.2419, 46.4279, 84.1622, 161.835, 319.209", \
          "16.5795, 21.313, 30.2637, 48.1333, 85.4227, 162.517, 319.652" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !C";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "15.5218, 18.9776, 25.1348, 36.9109, 60.2285, 106.779, 199.841", \
          "16.7633, 20.214, 26.3794, 38.1622, 61.4852, 108.038, 201.1", \
          "17.2753, 20.7279, 26.8928, 38.6782, 62.0014, 108.555, 201.619", \
          "19.0174, 22.516, 28.7029, 40.4967, 63.826, 110.382, 203.447", \
          "22.3086, 25.9403, 32.3355, 44.276, 67.619, 114.181, 207.248", \
          "27.2801, 31.0151, 37.443, 49.4835, 73.1139, 119.689, 212.758", \
          "34.0474, 38.0028, 44.5912, 56.6448, 80.206, 127.099, 220.229", \
          "42.8286, 47.1789, 54.1629, 66.4032, 89.9837, 136.78, 230.173", \
          "48.8897, 53.6767, 61.0311, 73.5418, 97.2588, 144.134, 237.475" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "18.5935, 21.7052, 27.087, 37.1353, 56.8482, 96.1099, 174.542", \
          "20.0395, 23.1458, 28.5295, 38.5795, 58.291, 97.5523, 175.983", \
          "20.684, 23.7883, 29.1716, 39.2232, 58.9358, 98.1969, 176.627", \
          "23.1957, 26.2939, 31.6809, 41.7386, 61.4558, 100.718, 179.148", \
          "28.5308, 31.7314, 37.2314, 47.3273, 67.052, 106.317, 184.746", \
          "35.9452, 39.2362, 44.8018, 55.0358, 74.943, 114.21, 192.634", \
          "46.1411, 49.6572, 55.3497, 65.5842, 85.4374, 124.928, 203.415", \
          "60.0332, 63.9707, 69.9756, 80.3163, 100.119, 139.493, 218.14", \
          "70.6065, 74.8969, 81.2274, 91.7253, 111.551, 150.917, 229.506" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.57542, 15.6295, 27.8949, 52.8406, 103.257, 204.569, 407.4", \
          "9.58189, 15.6417, 27.8972, 52.8385, 103.256, 204.57, 407.397", \
          "9.59427, 15.6457, 27.903, 52.8416, 103.257, 204.572, 407.403", \
          "9.93347, 15.9007, 28.044, 52.8875, 103.267, 204.572, 407.402", \
          "10.3676, 16.5022, 28.6321, 53.3471, 103.535, 204.608, 407.403", \
          "11.0715, 17.0187, 29.1363, 53.8823, 103.974, 205.017, 407.552", \
          "12.5233, 18.2775, 30.0455, 54.4246, 104.46, 205.387, 407.967", \
          "15.2005, 20.8137, 32.0323, 55.7877, 105.144, 205.91, 408.371", \
          "17.555, 23.1426, 34.0578, 57.3044, 106.187, 206.426, 408.81" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.45055, 13.196, 22.6747, 41.9726, 81.0968, 159.948, 317.968", \
          "8.43781, 13.1625, 22.6782, 41.9537, 81.0939, 159.939, 317.963", \
          "8.42373, 13.1767, 22.6724, 41.9564, 81.0906, 159.937, 317.96", \
          "8.47988, 13.2138, 22.6935, 41.9641, 81.0875, 159.932, 317.954", \
          "9.13238, 13.7831, 23.1411, 42.2409, 81.2012, 159.949, 317.951", \
          "10.132, 14.6323, 23.8394, 42.8639, 81.6879, 160.28, 318.049", \
          "11.9258, 16.1561, 24.9124, 43.5179, 82.1901, 160.684, 318.46", \
          "14.6596, 18.6825, 26.933, 44.8388, 82.8352, 161.082, 318.851", \
          "16.764, 20.7792, 28.7439, 46.1232, 83.6217, 161.454, 319.15" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "15.4881, 18.824, 24.9121, 36.6905, 60.0415, 106.628, 199.724", \
          "16.7903, 20.1209, 26.2106, 37.9926, 61.344, 107.931, 201.027", \
          "17.3292, 20.6612, 26.7513, 38.5329, 61.8848, 108.471, 201.567", \
          "19.2355, 22.5838, 28.6826, 40.469, 63.825, 110.412, 203.509", \
          "23.1528, 26.556, 32.7198, 44.5429, 67.9086, 114.501, 207.599", \
          "28.9111, 32.408, 38.6089, 50.4633, 73.8902, 120.49, 213.59", \
          "36.8165, 40.5068, 46.8126, 58.6831, 82.0984, 128.759, 221.872", \
          "47.3163, 51.4209, 57.9788, 69.943, 93.3934, 140.054, 233.219", \
          "54.8781, 59.3877, 66.2497, 78.3525, 101.891, 148.631, 241.809" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "17.7632, 20.758, 26.1377, 36.1899, 55.9081, 95.1746, 173.61", \
          "19.1708, 22.1787, 27.5637, 37.6204, 57.3413, 96.6126, 175.051", \
          "19.7524, 22.7595, 28.1446, 38.2031, 57.9259, 97.1981, 175.637", \
          "21.8738, 24.8806, 30.2721, 40.3366, 60.0641, 99.3399, 177.783", \
          "26.2552, 29.3605, 34.85, 44.9611, 64.6995, 103.981, 182.429", \
          "32.5071, 35.7866, 41.417, 51.6321, 71.4515, 110.735, 189.178", \
          "41.1256, 44.7355, 50.6032, 60.945, 80.766, 120.105, 198.555", \
          "53.088, 57.1853, 63.4725, 74.0832, 93.9821, 133.298, 211.771", \
          "62.1514, 66.6285, 73.3075, 84.2025, 104.239, 143.615, 222.09" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.32338, 15.385, 27.7177, 52.7725, 103.305, 204.675, 407.51", \
          "9.32107, 15.371, 27.7081, 52.7661, 103.298, 204.669, 407.505", \
          "9.33049, 15.3852, 27.7094, 52.7644, 103.296, 204.667, 407.504", \
          "9.44031, 15.4747, 27.7675, 52.7799, 103.298, 204.664, 407.501", \
          "9.81165, 15.8202, 28.0144, 52.9429, 103.379, 204.681, 407.503", \
          "10.5622, 16.4011, 28.4327, 53.2117, 103.533, 204.795, 407.552", \
          "12.0299, 17.6018, 29.2466, 53.6757, 103.792, 204.939, 407.678", \
          "14.5767, 19.838, 30.944, 54.7593, 104.377, 205.288, 407.895", \
          "16.6865, 21.8598, 32.6056, 55.9583, 105.146, 205.749, 408.212" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.40544, 13.1708, 22.6479, 41.9333, 81.0456, 159.889, 317.906", \
          "8.41523, 13.1412, 22.6567, 41.9232, 81.0511, 159.887, 317.906", \
          "8.40555, 13.1591, 22.6477, 41.927, 81.0496, 159.888, 317.905", \
          "8.46567, 13.2051, 22.6724, 41.9367, 81.0532, 159.888, 317.906", \
          "9.02824, 13.711, 23.0462, 42.1809, 81.1687, 159.916, 317.913", \
          "9.95132, 14.5702, 23.7754, 42.7243, 81.5007, 160.101, 317.985", \
          "11.5668, 16.0454, 25.0235, 43.5814, 82.0315, 160.381, 318.171", \
          "14.0335, 18.46, 27.1163, 45.1408, 82.9884, 160.892, 318.456", \
          "15.9637, 20.4735, 28.9694, 46.6214, 84.0053, 161.48, 318.796" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "15.4952, 18.8232, 24.899, 36.6613, 59.9954, 106.564, 199.643", \
          "16.8317, 20.1556, 26.2351, 38.0038, 61.3405, 107.912, 200.992", \
          "17.3781, 20.7035, 26.7838, 38.5526, 61.8904, 108.462, 201.542", \
          "19.2987, 22.6409, 28.7306, 40.5051, 63.848, 110.422, 203.503", \
          "23.2216, 26.6257, 32.7837, 44.5971, 67.951, 114.531, 207.616", \
          "28.9601, 32.4622, 38.6645, 50.5122, 73.931, 120.519, 213.606", \
          "36.7672, 40.4779, 46.7944, 58.6632, 82.0705, 128.724, 221.824", \
          "47.054, 51.2082, 57.8043, 69.7782, 93.2201, 139.87, 233.024", \
          "54.472, 59.0554, 65.9844, 78.1117, 101.645, 148.372, 241.536" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "17.8187, 20.8517, 26.2331, 36.291, 56.0178, 95.2941, 173.741", \
          "19.1978, 22.2392, 27.625, 37.6846, 57.4109, 96.6883, 175.135", \
          "19.7713, 22.8124, 28.1984, 38.2595, 57.987, 97.2648, 175.711", \
          "21.8739, 24.9164, 30.3082, 40.3744, 60.1053, 99.3853, 177.833", \
          "26.2533, 29.3941, 34.8783, 44.9877, 64.7282, 104.012, 182.462", \
          "32.5562, 35.8624, 41.4801, 51.689, 71.5053, 110.79, 189.234", \
          "41.3351, 44.9421, 50.785, 61.1129, 80.9332, 120.272, 198.725", \
          "53.5239, 57.5782, 63.8147, 74.3923, 94.2878, 133.614, 212.096", \
          "62.7102, 67.1316, 73.7313, 84.5715, 104.595, 143.982, 222.474" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.28701, 15.3459, 27.6726, 52.721, 103.25, 204.618, 407.453", \
          "9.2835, 15.3329, 27.6702, 52.7225, 103.25, 204.619, 407.453", \
          "9.29824, 15.35, 27.6727, 52.7226, 103.25, 204.618, 407.453", \
          "9.41037, 15.4378, 27.7319, 52.7422, 103.255, 204.619, 407.454", \
          "9.80707, 15.8016, 27.9892, 52.911, 103.342, 204.64, 407.459", \
          "10.5542, 16.4007, 28.4238, 53.1932, 103.503, 204.759, 407.512", \
          "12.067, 17.6513, 29.2707, 53.6771, 103.773, 204.908, 407.642", \
          "14.6874, 19.9941, 31.0605, 54.8135, 104.379, 205.26, 407.858", \
          "16.8429, 22.1176, 32.8087, 56.0793, 105.179, 205.726, 408.173" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.42826, 13.1926, 22.6732, 41.9654, 81.0913, 159.94, 317.962", \
          "8.44953, 13.1713, 22.6845, 41.9564, 81.0892, 159.933, 317.957", \
          "8.44205, 13.1774, 22.677, 41.9535, 81.0871, 159.931, 317.955", \
          "8.49604, 13.2235, 22.6988, 41.9624, 81.0882, 159.929, 317.952", \
          "9.04632, 13.7181, 23.0586, 42.1973, 81.1979, 159.954, 317.956", \
          "9.94344, 14.557, 23.7631, 42.7249, 81.5161, 160.132, 318.025", \
          "11.5076, 15.9905, 24.9688, 43.5458, 82.0245, 160.402, 318.205", \
          "13.9142, 18.3102, 26.9627, 45.0349, 82.9337, 160.899, 318.489", \
          "15.8507, 20.2601, 28.7327, 46.4423, 83.9138, 161.469, 318.828" \
          );
        }
      }
    }
  }
}
