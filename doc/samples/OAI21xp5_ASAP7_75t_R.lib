/* Generated on 2026-12-21 by `make samples` (python -m zupathcheck samples) from the header and the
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
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
    index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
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
      max_transition : 320;
      capacitance : 0.244687;
      rise_capacitance : 0.244687;
      fall_capacitance : 0.236051;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (A2) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.238908;
      rise_capacitance : 0.237684;
      fall_capacitance : 0.238908;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.248915;
      rise_capacitance : 0.242295;
      fall_capacitance : 0.248915;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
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
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.87064, 6.979, 9.93475, 15.7201, 20.4828, 27.2033, 36.6976, 50.117, 69.0893, 95.9162, 187.5", \
          "6.64814, 7.7793, 10.786, 16.6212, 21.4037, 28.1398, 37.6461, 51.0742, 70.053, 96.8846, 188.474", \
          "7.91763, 9.09831, 12.1318, 18.0176, 22.8253, 29.5835, 39.1079, 52.5501, 71.5396, 98.3791, 189.979", \
          "8.34094, 9.6058, 12.6937, 18.5924, 23.4074, 30.1738, 39.7049, 53.1527, 72.1465, 98.9894, 190.593", \
          "9.69777, 11.1318, 14.6451, 20.7099, 25.5493, 32.3399, 41.8935, 55.3605, 74.3697, 101.224, 192.844", \
          "12.2008, 14.032, 18.3775, 25.5888, 30.8705, 37.7958, 47.3978, 60.9077, 79.953, 106.837, 198.496", \
          "15.3863, 17.8941, 23.6612, 32.7803, 39.2192, 47.4527, 58.0727, 71.9473, 91.0735, 118.019, 209.761", \
          "17.31, 20.2304, 26.9501, 37.4331, 44.7169, 53.8892, 65.5735, 80.6147, 100.244, 127.257, 219.081", \
          "19.5597, 22.956, 30.742, 42.9081, 51.2313, 61.6138, 74.6491, 91.2101, 112.501, 140.265, 232.243", \
          "22.2455, 26.1585, 35.1796, 49.2484, 58.8948, 70.7704, 85.5295, 104.023, 127.476, 157.605, 250.808", \
          "25.3673, 29.9124, 40.3454, 56.6195, 67.7775, 81.5345, 98.4298, 119.372, 145.58, 178.778, 276.927" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.00361, 5.82177, 8.04026, 12.4072, 16.0047, 21.0814, 28.252, 38.3862, 52.712, 72.9674, 142.113", \
          "5.89785, 6.72841, 8.96591, 13.3496, 16.9532, 22.0347, 29.2094, 39.3461, 53.6741, 73.9309, 143.078", \
          "7.50752, 8.41602, 10.6781, 15.0813, 18.694, 23.783, 30.9632, 41.1045, 55.4358, 75.6954, 144.846", \
          "8.07714, 9.06324, 11.4119, 15.8217, 19.4371, 24.5286, 31.7108, 41.8536, 56.1863, 76.4468, 145.599", \
          "9.82687, 11.0429, 13.919, 18.5906, 22.2138, 27.3121, 34.5002, 44.6474, 58.9839, 79.2471, 148.403", \
          "12.9719, 14.619, 18.5105, 24.7171, 29.0225, 34.4044, 41.6086, 51.763, 66.1036, 86.3702, 155.53", \
          "17.1742, 19.4098, 24.694, 33.1374, 38.9538, 46.1513, 55.0223, 66.0064, 80.3853, 100.655, 169.81", \
          "19.7664, 22.3526, 28.522, 38.3683, 45.1766, 53.5567, 63.8711, 76.5371, 92.1701, 112.506, 181.657", \
          "22.7681, 25.7621, 32.9102, 44.4278, 52.3572, 62.1661, 74.1854, 88.9138, 106.953, 129.164, 198.431", \
          "26.2261, 29.7009, 37.9812, 51.3746, 60.6695, 72.1017, 86.165, 103.341, 124.317, 149.959, 222.166", \
          "30.2252, 34.2442, 43.8557, 59.3632, 70.1911, 83.5928, 99.9954, 120.084, 144.56, 174.376, 255.455" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.08321, 9.28894, 15.3971, 27.6334, 37.7686, 52.1053, 72.3783, 101.049, 141.596, 198.939, 394.72", \
          "7.1235, 9.30307, 15.3974, 27.6323, 37.7697, 52.1054, 72.3776, 101.049, 141.596, 198.939, 394.72", \
          "7.75986, 9.83212, 15.71, 27.7107, 37.7744, 52.1054, 72.3775, 101.049, 141.596, 198.939, 394.72", \
          "8.12113, 10.1415, 15.9519, 27.8601, 37.8536, 52.1072, 72.3783, 101.049, 141.596, 198.939, 394.72", \
          "9.65339, 11.6095, 17.0968, 28.6737, 38.4791, 52.501, 72.5173, 101.049, 141.596, 198.939, 394.72", \
          "12.7237, 15.0229, 20.9415, 31.8615, 41.2194, 54.7444, 74.2084, 102.124, 142.039, 198.987, 394.72", \
          "18.0386, 20.7341, 27.5298, 39.6039, 48.9049, 61.5928, 80.1236, 106.999, 145.742, 201.407, 394.881", \
          "21.8781, 24.8722, 32.2832, 45.2501, 55.0832, 68.2719, 86.2497, 112.386, 150.311, 205.017, 396.292", \
          "26.6203, 29.996, 38.2843, 52.4345, 62.9812, 76.9681, 95.6657, 121.125, 158.019, 211.569, 399.993", \
          "32.3936, 36.2443, 45.6658, 61.4298, 72.961, 88.0183, 107.895, 134.394, 170.44, 222.561, 407.413", \
          "39.4066, 43.8747, 54.6531, 72.5819, 85.3948, 101.914, 123.379, 151.607, 189.152, 240.178, 420.73" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.38074, 7.99303, 12.4394, 21.3537, 28.7499, 39.2081, 53.9991, 74.9169, 104.497, 146.328, 289.135", \
          "6.5675, 8.11563, 12.4685, 21.3569, 28.7503, 39.2085, 53.998, 74.9162, 104.497, 146.328, 289.135", \
          "7.55925, 8.98627, 13.0967, 21.6288, 28.86, 39.213, 53.9996, 74.917, 104.497, 146.328, 289.135", \
          "8.07316, 9.46215, 13.4833, 21.8949, 29.0368, 39.2958, 54.0011, 74.917, 104.497, 146.328, 289.135", \
          "9.8341, 11.4583, 15.2627, 23.27, 30.1432, 40.0849, 54.4093, 74.999, 104.497, 146.327, 289.135", \
          "13.0937, 15.044, 19.8406, 27.9633, 34.4159, 43.761, 57.344, 77.0626, 105.556, 146.592, 289.135", \
          "18.387, 20.8572, 26.8074, 36.7332, 44.0034, 53.3934, 66.2694, 84.8215, 111.804, 151.054, 289.777", \
          "22.0791, 24.9359, 31.667, 42.7481, 50.745, 61.0842, 74.458, 92.6678, 118.848, 156.927, 292.619", \
          "26.677, 29.9852, 37.759, 50.2622, 59.1733, 70.5662, 85.2442, 104.238, 130.002, 166.974, 299.042", \
          "32.5021, 36.33, 45.3216, 59.6245, 69.6711, 82.3988, 98.6005, 119.415, 146.344, 182.801, 310.994", \
          "39.8764, 44.3684, 54.7608, 71.3161, 82.7518, 97.1095, 115.237, 138.244, 167.742, 205.885, 331.284" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * B";
        cell_rise (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.25296, 6.39294, 9.38997, 11.8096, 15.2008, 19.9711, 26.6971, 36.1953, 49.6175, 68.5918, 95.4201, 187.005", \
          "6.02538, 7.17468, 10.2244, 12.6756, 16.0952, 20.8904, 27.636, 37.1493, 50.5825, 69.5649, 96.3991, 187.992", \
          "7.50756, 8.74545, 11.8029, 14.2743, 17.7204, 22.5412, 29.313, 38.8472, 52.2971, 71.2922, 98.1359, 189.741", \
          "8.00734, 9.36647, 12.4946, 14.9679, 18.419, 23.248, 30.0269, 39.568, 53.0243, 72.0242, 98.8716, 190.481", \
          "9.54698, 11.2039, 14.99, 17.6015, 21.061, 25.9041, 32.7006, 42.2614, 55.735, 74.7498, 101.609, 193.235", \
          "12.3322, 14.5387, 19.584, 23.0752, 27.3924, 32.7356, 39.5757, 49.1583, 62.6549, 81.6923, 108.572, 200.227", \
          "16.0505, 19.0125, 25.7915, 30.4892, 36.2918, 43.4218, 52.1783, 62.9466, 76.6036, 95.6632, 122.558, 214.241", \
          "18.3837, 21.7771, 29.6372, 35.0834, 41.825, 50.1196, 60.2704, 72.7079, 87.9726, 107.278, 134.188, 225.876", \
          "21.1068, 25.0121, 34.0492, 40.3813, 48.2124, 57.8471, 69.6698, 84.0949, 101.739, 123.364, 150.657, 242.363", \
          "24.2979, 28.7862, 39.1695, 46.4614, 55.5581, 66.7667, 80.5001, 97.3143, 117.786, 142.795, 173.414, 265.721", \
          "28.0414, 33.2085, 45.1615, 53.5318, 63.998, 77.01, 92.9982, 112.532, 136.406, 165.43, 200.855, 298.763" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.22907, 5.07689, 7.31548, 9.13492, 11.6874, 15.2827, 20.3571, 27.525, 37.6559, 51.9794, 72.2327, 141.376", \
          "5.08294, 5.94863, 8.23011, 10.0693, 12.6405, 16.2518, 21.3376, 28.514, 38.6516, 52.9796, 73.2365, 142.383", \
          "6.4638, 7.51215, 9.89898, 11.7571, 14.348, 17.9768, 23.0783, 30.2678, 40.4149, 54.7504, 75.0126, 144.166", \
          "6.91796, 8.05554, 10.6163, 12.4797, 15.0762, 18.7106, 23.817, 31.0112, 41.1619, 55.5001, 75.7643, 144.921", \
          "8.29803, 9.70816, 12.897, 15.0882, 17.8026, 21.4534, 26.5742, 33.7807, 43.9426, 58.2894, 78.5603, 147.726", \
          "10.7551, 12.6597, 16.9878, 19.9521, 23.6037, 28.0826, 33.6057, 40.8407, 51.02, 65.3811, 85.6636, 154.845", \
          "13.993, 16.5734, 22.4599, 26.4946, 31.4718, 37.5502, 44.9757, 54.0432, 65.1851, 79.6113, 99.9079, 169.102", \
          "15.973, 18.9686, 25.8166, 30.5447, 36.3433, 43.4561, 52.119, 62.6728, 75.544, 91.3402, 111.729, 180.931", \
          "18.2026, 21.6961, 29.6496, 35.1641, 41.9652, 50.2625, 60.3984, 72.7188, 87.6967, 105.948, 128.328, 197.681", \
          "20.702, 24.7678, 34.044, 40.4403, 48.3682, 58.1043, 69.9424, 84.3543, 101.848, 123.084, 148.945, 221.385", \
          "23.4412, 28.2011, 39.0076, 46.4786, 55.683, 67.0298, 80.9216, 97.7694, 118.23, 143.04, 173.127, 254.607" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.08076, 9.28692, 15.3989, 20.4656, 27.6338, 37.7684, 52.1053, 72.3782, 101.049, 141.596, 198.939, 394.72", \
          "7.21177, 9.33204, 15.3995, 20.4662, 27.6329, 37.7695, 52.1055, 72.3776, 101.049, 141.596, 198.939, 394.72", \
          "8.31572, 10.2307, 15.8808, 20.7367, 27.7294, 37.7712, 52.1039, 72.3783, 101.048, 141.596, 198.939, 394.72", \
          "8.88843, 10.75, 16.2572, 21.0314, 27.9262, 37.8566, 52.1045, 72.3782, 101.048, 141.596, 198.938, 394.72", \
          "11.1089, 12.95, 18.0615, 22.5654, 29.1517, 38.7313, 52.5737, 72.4894, 101.049, 141.596, 198.939, 394.72", \
          "14.4756, 17.12, 23.4245, 27.7285, 33.8291, 42.7671, 55.8209, 74.827, 102.341, 141.999, 198.939, 394.72", \
          "19.7114, 23.1104, 31.0795, 36.7561, 43.9969, 53.1508, 65.4255, 83.2554, 109.241, 147.082, 201.926, 394.745", \
          "23.2362, 27.1737, 36.2365, 42.6545, 50.7716, 61.0757, 74.1867, 91.609, 116.811, 153.514, 206.954, 396.246", \
          "27.5846, 32.0942, 42.515, 49.8337, 59.0311, 70.6023, 85.2471, 103.916, 128.639, 164.274, 216.131, 401.125", \
          "33.0568, 38.1844, 50.1807, 58.5677, 69.0574, 82.1921, 98.6565, 119.441, 145.945, 181.009, 231.401, 411.387", \
          "39.9411, 45.833, 59.5183, 69.1998, 81.2542, 96.2377, 114.944, 138.334, 167.806, 205.344, 255.073, 429.936" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.1808, 6.78568, 11.242, 14.9382, 20.1616, 27.5541, 38.0082, 52.7945, 73.7039, 103.275, 145.095, 287.879", \
          "5.39979, 6.91595, 11.2565, 14.9382, 20.1616, 27.5555, 38.0095, 52.7937, 73.7035, 103.275, 145.095, 287.879", \
          "6.49282, 7.86946, 11.9039, 15.3822, 20.412, 27.639, 38.0071, 52.7946, 73.7039, 103.275, 145.095, 287.879", \
          "7.07044, 8.38167, 12.3085, 15.7215, 20.6771, 27.8135, 38.0766, 52.7945, 73.7038, 103.275, 145.095, 287.879", \
          "8.58844, 10.2784, 14.138, 17.3647, 22.0613, 28.9166, 38.848, 53.1743, 73.7705, 103.274, 145.095, 287.879", \
          "11.6279, 13.6784, 18.6022, 22.2421, 26.8119, 33.2227, 42.5323, 56.0932, 75.8031, 104.297, 145.341, 287.879", \
          "16.5725, 19.214, 25.3644, 29.7766, 35.4485, 42.7829, 52.2185, 65.0472, 83.5695, 110.527, 149.768, 288.501", \
          "20.033, 23.0837, 30.0945, 35.065, 41.3792, 49.4477, 59.8458, 73.2692, 91.4321, 117.585, 155.638, 291.323", \
          "24.4277, 27.9363, 36.0364, 41.6724, 48.7889, 57.7961, 69.2599, 83.9963, 103.037, 128.755, 165.698, 297.731", \
          "30.0146, 34.0884, 43.4198, 49.9473, 58.0492, 68.203, 81.0242, 97.2914, 118.16, 145.135, 181.543, 309.68", \
          "37.0965, 41.8945, 52.7139, 60.2358, 69.6129, 81.2045, 95.6641, 113.876, 136.943, 166.485, 204.67, 329.986" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * A2";
        cell_rise (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "3.7337, 4.29038, 5.79166, 8.73849, 11.1628, 14.5819, 19.4094, 26.2302, 35.8721, 49.5036, 68.7782, 96.0345", \
          "4.77922, 5.34367, 6.85917, 9.81763, 12.2461, 15.6686, 20.4993, 27.3228, 36.9659, 50.5985, 69.874, 97.1312", \
          "6.43813, 7.13639, 8.78384, 11.7616, 14.1978, 17.6269, 22.4628, 29.2905, 38.9366, 52.5716, 71.8488, 99.1072", \
          "6.99937, 7.77154, 9.56987, 12.5866, 15.0262, 18.4582, 23.2959, 30.1255, 39.773, 53.4092, 72.6871, 99.9461", \
          "8.73969, 9.71488, 11.9976, 15.5946, 18.1033, 21.5481, 26.3958, 33.232, 42.8855, 56.5255, 75.8065, 103.068", \
          "11.861, 13.2339, 16.454, 21.4764, 24.8948, 29.0817, 34.2335, 41.1014, 50.7755, 64.4296, 83.7205, 110.989", \
          "15.9667, 17.9082, 22.4651, 29.5815, 34.4054, 40.256, 47.3634, 55.9721, 66.4706, 80.1926, 99.5225, 126.815", \
          "18.4817, 20.7519, 26.1463, 34.6288, 40.371, 47.3563, 55.7734, 65.949, 78.2307, 93.166, 112.573, 139.904", \
          "21.3655, 24.0272, 30.3466, 40.435, 47.2804, 55.5885, 65.6436, 77.7001, 92.2211, 109.701, 130.914, 158.364", \
          "24.6767, 27.7787, 35.184, 47.0442, 55.202, 65.1236, 77.0787, 91.4845, 108.696, 129.366, 154.2, 184.293", \
          "28.4921, 32.1016, 40.7323, 54.6225, 64.2277, 76.0326, 90.3208, 107.447, 128.013, 152.521, 181.89, 217.128" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "4.73565, 5.55745, 7.7661, 12.1227, 15.7137, 20.7849, 27.9512, 38.0808, 52.4034, 72.6561, 101.296, 141.798", \
          "5.51333, 6.34662, 8.58455, 12.9688, 16.5708, 21.6509, 28.8238, 38.9585, 53.2848, 73.5402, 102.182, 142.686", \
          "6.63993, 7.57371, 9.89963, 14.3117, 17.9281, 23.0204, 30.2038, 40.3466, 54.679, 74.9391, 103.584, 144.09", \
          "7.03833, 8.00827, 10.4424, 14.8664, 18.4884, 23.5855, 30.7721, 40.9185, 55.2533, 75.5154, 104.162, 144.669", \
          "8.31653, 9.42773, 12.1537, 16.9151, 20.5544, 25.6656, 32.8659, 43.0232, 57.3671, 77.636, 106.288, 146.799", \
          "10.6842, 12.1544, 15.5898, 21.2444, 25.3942, 30.857, 38.1499, 48.3343, 62.7, 82.9861, 111.651, 152.172", \
          "13.6462, 15.7217, 20.463, 27.8019, 32.9156, 39.4026, 47.7767, 58.7387, 73.3341, 93.6628, 122.358, 162.9", \
          "15.3444, 17.8263, 23.4388, 32.0588, 37.9101, 45.219, 54.4484, 66.3234, 81.8418, 102.484, 131.215, 171.78", \
          "17.2294, 20.1736, 26.8271, 36.9838, 43.8347, 52.2125, 62.6255, 75.7329, 92.5577, 114.519, 143.711, 184.324", \
          "19.4058, 22.8604, 30.6946, 42.6387, 50.6944, 60.5044, 72.4535, 87.2525, 105.842, 129.665, 160.736, 202.019", \
          "21.9547, 25.9803, 35.1333, 49.1741, 58.6028, 70.1154, 84.1022, 101.096, 122.094, 148.433, 182.151, 226.104" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "4.33394, 5.47959, 8.63061, 14.9584, 20.2123, 27.6407, 38.15, 53.0091, 74.0251, 103.742, 145.764, 205.189", \
          "4.70859, 5.76122, 8.77914, 14.9851, 20.212, 27.6417, 38.1491, 53.0108, 74.0249, 103.742, 145.764, 205.189", \
          "5.93377, 6.88838, 9.67349, 15.5637, 20.5863, 27.8095, 38.1789, 53.0109, 74.0251, 103.741, 145.764, 205.189", \
          "6.54715, 7.45698, 10.1718, 15.9351, 20.8865, 28.022, 38.2913, 53.0163, 74.0254, 103.741, 145.764, 205.189", \
          "8.35015, 9.52983, 12.2953, 17.6903, 22.3917, 29.2368, 39.1708, 53.5102, 74.1481, 103.742, 145.764, 205.189", \
          "12.011, 13.5704, 17.2556, 23.2169, 27.5362, 33.8426, 43.1054, 56.6567, 76.3854, 104.937, 146.095, 205.189", \
          "17.4714, 19.6699, 24.7337, 32.6416, 38.1212, 44.9786, 53.7109, 66.2051, 84.5873, 111.527, 150.828, 207.788", \
          "21.1141, 23.7547, 29.7515, 39.0383, 45.3716, 53.225, 63.0078, 75.4021, 93.0245, 118.957, 156.986, 212.498", \
          "25.5451, 28.6762, 35.8724, 46.8387, 54.2653, 63.3595, 74.581, 88.5041, 106.079, 130.956, 167.565, 221.273", \
          "31.032, 34.7261, 43.2604, 56.3468, 65.1004, 75.779, 88.7883, 104.774, 124.558, 149.461, 184.599, 236.305", \
          "37.8593, 42.2362, 52.2855, 67.8861, 78.3107, 90.8999, 106.186, 124.738, 147.468, 175.54, 210.809, 260.459" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "5.18294, 6.78601, 11.2401, 20.1631, 27.5526, 38.0076, 52.7945, 73.7038, 103.275, 145.095, 204.237, 287.879", \
          "5.30394, 6.8588, 11.2527, 20.1633, 27.5529, 38.0074, 52.7946, 73.7038, 103.275, 145.095, 204.237, 287.879", \
          "5.90996, 7.39085, 11.6547, 20.3604, 27.6488, 38.0196, 52.7945, 73.7037, 103.275, 145.094, 204.237, 287.879", \
          "6.27073, 7.69844, 11.8854, 20.523, 27.7728, 38.1007, 52.7974, 73.7031, 103.274, 145.095, 204.237, 287.879", \
          "7.36657, 8.9413, 13.0021, 21.3508, 28.4447, 38.6116, 53.1278, 73.8202, 103.275, 145.094, 204.237, 287.879", \
          "9.90222, 11.644, 16.1561, 24.4657, 31.1444, 40.8863, 54.9486, 75.1558, 104.096, 145.41, 204.261, 287.879", \
          "14.4462, 16.5304, 21.7048, 30.8473, 37.9104, 47.5143, 60.7787, 80.0749, 108.028, 148.288, 206.047, 288.588", \
          "17.9178, 20.2223, 25.8778, 35.6762, 43.0847, 53.0616, 66.6198, 85.3612, 112.566, 152.017, 208.88, 290.51", \
          "22.4939, 25.0362, 31.3174, 41.964, 49.8968, 60.4018, 74.5035, 93.6568, 120.135, 158.528, 214.233, 294.576", \
          "28.3818, 31.251, 38.261, 50.1063, 58.7156, 69.9914, 84.8862, 104.832, 131.896, 169.319, 223.531, 302.224", \
          "35.5714, 38.9578, 47.0347, 60.4243, 70.0399, 82.3468, 98.3801, 119.497, 147.717, 185.975, 238.875, 315.464" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * !A2";
        cell_rise (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "3.79348, 4.35459, 5.86422, 8.8309, 11.2726, 14.7182, 19.5822, 26.4512, 36.1498, 49.8241, 96.3686", \
          "4.84414, 5.41021, 6.93249, 9.91116, 12.3578, 15.8061, 20.6718, 27.5429, 37.2437, 50.9191, 97.4651", \
          "6.52122, 7.21829, 8.85666, 11.8551, 14.3095, 17.7644, 22.6355, 29.5105, 39.2146, 52.8922, 99.4412", \
          "7.10065, 7.85966, 9.65124, 12.6797, 15.1377, 18.5955, 23.4691, 30.3458, 40.0511, 53.7298, 100.28", \
          "8.87922, 9.84383, 12.1147, 15.7015, 18.2147, 21.6845, 26.5685, 33.4529, 43.1631, 56.8462, 103.402", \
          "12.1097, 13.4667, 16.6605, 21.6616, 25.0723, 29.2566, 34.4113, 41.3226, 51.0531, 64.7503, 111.323", \
          "16.4467, 18.3552, 22.8585, 29.9295, 34.7332, 40.5693, 47.6661, 56.2672, 66.7588, 80.5134, 127.149", \
          "19.1423, 21.3743, 26.7033, 35.1124, 40.8274, 47.7861, 56.1798, 66.3342, 78.5899, 93.4941, 140.238", \
          "22.2995, 24.8999, 31.1288, 41.1218, 47.9152, 56.18, 66.1885, 78.1946, 92.6626, 110.088, 158.698", \
          "25.9921, 29.0137, 36.277, 48.0047, 56.0853, 65.9189, 77.7887, 92.1051, 109.23, 129.824, 184.633", \
          "30.3651, 33.8367, 42.2602, 55.9153, 65.4002, 77.068, 91.2117, 108.208, 128.658, 153.065, 217.523" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.70113, 6.53105, 8.76578, 13.1486, 16.7515, 21.8331, 29.0076, 39.144, 53.472, 73.7287, 142.876", \
          "6.49999, 7.33954, 9.59479, 13.999, 17.6111, 22.7004, 29.8809, 40.022, 54.3535, 74.6129, 143.763", \
          "7.7638, 8.64795, 10.9194, 15.3475, 18.972, 24.072, 31.2621, 41.4107, 55.7481, 76.0119, 145.168", \
          "8.20984, 9.13379, 11.47, 15.9045, 19.5336, 24.6378, 31.831, 41.9829, 56.3226, 76.5883, 145.747", \
          "9.67468, 10.7074, 13.3145, 17.9619, 21.6035, 26.7206, 33.9264, 44.0885, 58.4367, 78.7092, 147.877", \
          "12.5142, 13.822, 17.0193, 22.4756, 26.5481, 31.9502, 39.2144, 49.4019, 63.7707, 84.0598, 153.25", \
          "16.2846, 18.0947, 22.396, 29.3517, 34.3159, 40.6822, 48.9626, 59.8518, 74.4086, 94.7379, 163.979", \
          "18.5216, 20.658, 25.7376, 33.8525, 39.5029, 46.6471, 55.7447, 67.5199, 82.9616, 103.562, 172.859", \
          "21.0235, 23.5614, 29.546, 39.1008, 45.6828, 53.8383, 64.0748, 77.0415, 93.7624, 115.644, 185.404", \
          "23.8708, 26.8514, 33.9163, 45.1348, 52.8715, 62.3933, 74.1032, 88.7173, 107.16, 130.876, 203.1", \
          "27.1715, 30.6542, 38.9161, 52.1024, 61.1599, 72.3358, 86.0206, 102.763, 123.57, 149.758, 227.235" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.83264, 6.9491, 10.0577, 16.3501, 21.593, 29.0114, 39.5108, 54.3639, 75.3729, 105.084, 206.525", \
          "6.2062, 7.23476, 10.2109, 16.3798, 21.593, 29.0092, 39.5095, 54.3637, 75.3722, 105.085, 206.524", \
          "7.40478, 8.35499, 11.1049, 16.9585, 21.9667, 29.1773, 39.5387, 54.364, 75.3719, 105.085, 206.525", \
          "8.00531, 8.91112, 11.6032, 17.331, 22.2644, 29.3906, 39.6505, 54.37, 75.3723, 105.085, 206.525", \
          "10.1666, 11.1734, 13.7073, 19.0842, 23.7717, 30.6075, 40.5318, 54.8645, 75.4961, 105.084, 206.525", \
          "14.3806, 15.7263, 19.0354, 24.6455, 28.9112, 35.2099, 44.4658, 58.0101, 77.7337, 106.28, 206.524", \
          "20.7189, 22.5902, 27.1242, 34.5336, 39.7872, 46.4541, 55.0787, 67.5575, 85.9339, 112.869, 209.123", \
          "24.947, 27.2004, 32.5499, 41.2252, 47.2981, 54.9119, 64.4932, 76.7663, 94.373, 120.299, 213.833", \
          "30.0685, 32.7519, 39.1679, 49.4031, 56.4998, 65.313, 76.2826, 89.9973, 107.441, 132.3, 222.608", \
          "36.3435, 39.5182, 47.164, 59.353, 67.7242, 78.0526, 90.7615, 106.489, 126.057, 150.822, 237.64", \
          "44.1419, 47.8811, 56.8835, 71.4475, 81.3886, 93.5686, 108.486, 126.726, 149.191, 177.042, 261.798" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.39359, 7.98169, 12.435, 21.3567, 28.7489, 39.2076, 53.9994, 74.9167, 104.497, 146.327, 289.135", \
          "6.44912, 8.01365, 12.4392, 21.3566, 28.7487, 39.2073, 53.9995, 74.9168, 104.497, 146.327, 289.135", \
          "6.93641, 8.47635, 12.7783, 21.514, 28.8188, 39.2127, 53.9992, 74.9166, 104.497, 146.327, 289.135", \
          "7.23523, 8.72988, 12.9825, 21.6597, 28.9313, 39.278, 54.0008, 74.9166, 104.497, 146.328, 289.135", \
          "8.41168, 9.95364, 13.998, 22.4324, 29.5623, 39.7566, 54.2983, 75.0162, 104.497, 146.327, 289.135", \
          "10.9957, 12.7029, 17.1394, 25.3944, 32.1463, 41.9463, 56.0548, 76.3044, 105.279, 146.623, 289.135", \
          "15.6791, 17.6809, 22.7435, 31.8127, 38.8567, 48.4579, 61.765, 81.1305, 109.14, 149.448, 289.822", \
          "19.2081, 21.4383, 26.9532, 36.6584, 44.0409, 54.0047, 67.5614, 86.3467, 113.625, 153.135, 291.72", \
          "23.8285, 26.3198, 32.4567, 42.9862, 50.8823, 61.3551, 75.4471, 94.6008, 121.124, 159.591, 295.754", \
          "29.7918, 32.5927, 39.5072, 51.1931, 59.7432, 70.982, 85.8448, 105.78, 132.846, 170.314, 303.359", \
          "37.248, 40.5183, 48.4068, 61.6295, 71.1494, 83.3908, 99.3798, 120.465, 148.673, 186.934, 316.544" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * A2";
        cell_rise (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.21562, 4.76851, 6.26503, 9.20955, 11.6331, 15.0517, 19.8788, 26.6993, 36.3406, 49.9716, 96.5023", \
          "5.25785, 5.81764, 7.32907, 10.2875, 12.7166, 16.1398, 20.9713, 27.795, 37.4384, 51.071, 97.604", \
          "7.02541, 7.67958, 9.24936, 12.2255, 14.6632, 18.0941, 22.9319, 29.761, 39.4084, 53.0442, 99.5812", \
          "7.65206, 8.35872, 10.0626, 13.0484, 15.4895, 18.9235, 23.7636, 30.595, 40.244, 53.8813, 100.42", \
          "9.5559, 10.4543, 12.6094, 16.0829, 18.5617, 22.0079, 26.858, 33.6971, 43.3531, 56.9953, 103.54", \
          "13.0137, 14.2844, 17.3089, 22.1405, 25.4748, 29.5912, 34.6893, 41.5586, 51.236, 64.8934, 111.458", \
          "17.6104, 19.4046, 23.6847, 30.5255, 35.219, 40.9577, 47.9678, 56.4958, 66.9277, 80.6497, 127.279", \
          "20.4109, 22.5215, 27.6132, 35.76, 41.3525, 48.1954, 56.4905, 66.5636, 78.7605, 93.6277, 140.365", \
          "23.6377, 26.1095, 32.0933, 41.8056, 48.4623, 56.6052, 66.5075, 78.433, 92.8459, 110.237, 158.824", \
          "27.3364, 30.2313, 37.2453, 48.6971, 56.6432, 66.3577, 78.1316, 92.3741, 109.446, 130.002, 184.763", \
          "31.6039, 34.9676, 43.1744, 56.5931, 65.9719, 77.5476, 91.6121, 108.542, 128.933, 153.291, 217.681" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.12112, 4.74679, 6.45621, 9.81423, 12.5846, 16.4947, 22.0196, 29.829, 40.8706, 56.4838, 109.786", \
          "4.99683, 5.63429, 7.36931, 10.7497, 13.5275, 17.4448, 22.9748, 30.7884, 41.8328, 57.448, 110.753", \
          "6.26371, 7.04914, 8.93478, 12.3428, 15.1317, 19.0586, 24.5972, 32.4172, 43.4666, 59.0857, 112.395", \
          "6.70589, 7.54124, 9.55381, 13.0142, 15.8069, 19.7381, 25.2795, 33.1023, 44.1537, 59.7742, 113.086", \
          "8.08916, 9.10159, 11.4983, 15.4441, 18.3157, 22.2589, 27.8118, 35.6434, 46.7022, 62.3284, 115.647", \
          "10.5347, 11.9461, 15.1904, 20.2958, 23.869, 28.4008, 34.2232, 42.0803, 53.1583, 68.7989, 122.137", \
          "13.5448, 15.5708, 20.1838, 27.2102, 31.9752, 37.8363, 45.1267, 54.3007, 66.0297, 81.722, 135.107", \
          "15.2722, 17.6978, 23.1865, 31.5582, 37.1489, 43.9878, 52.3625, 62.7355, 75.7572, 92.3763, 145.844", \
          "17.1948, 20.0714, 26.5927, 36.5271, 43.178, 51.2067, 60.9783, 72.9082, 87.64, 106.104, 161.011", \
          "19.414, 22.7861, 30.4703, 42.1981, 50.0813, 59.6222, 71.0972, 85.0128, 101.969, 122.865, 182.337", \
          "22.0048, 25.9317, 34.9116, 48.728, 57.9954, 69.276, 82.8966, 99.2409, 119.013, 143.075, 209.726" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.72121, 5.87456, 9.03052, 15.3631, 20.6166, 28.0459, 38.556, 53.4167, 74.4324, 104.15, 205.598", \
          "5.0191, 6.08894, 9.13582, 15.3724, 20.6162, 28.0477, 38.5562, 53.4177, 74.4327, 104.149, 205.598", \
          "6.14358, 7.12289, 9.95792, 15.8991, 20.939, 28.1887, 38.5748, 53.4176, 74.4328, 104.149, 205.598", \
          "6.71794, 7.6646, 10.4266, 16.2505, 21.2207, 28.3813, 38.672, 53.4188, 74.4328, 104.15, 205.598", \
          "8.609, 9.75446, 12.4861, 17.944, 22.6759, 29.5537, 39.514, 53.8788, 74.5385, 104.15, 205.598", \
          "12.3385, 13.8558, 17.4849, 23.4035, 27.7367, 34.0773, 43.3765, 56.9621, 76.7199, 105.3, 205.598", \
          "17.9095, 20.0406, 25.0158, 32.8602, 38.3152, 45.1524, 53.8903, 66.4268, 84.8471, 111.825, 208.148", \
          "21.6266, 24.1764, 30.0484, 39.2622, 45.5704, 53.404, 63.1729, 75.573, 93.2384, 119.213, 212.827", \
          "26.1107, 29.1561, 36.1906, 47.0536, 54.4536, 63.5302, 74.739, 88.6528, 106.237, 131.162, 221.564", \
          "31.6255, 35.2114, 43.5884, 56.5309, 65.2512, 75.9129, 88.9153, 104.902, 124.685, 149.603, 236.549", \
          "38.4657, 42.7051, 52.5652, 68.0244, 78.39, 90.9566, 106.244, 124.805, 147.551, 175.636, 260.64" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.63074, 5.85495, 9.24258, 16.0235, 21.6445, 29.5937, 40.838, 56.7411, 79.2323, 111.039, 219.636", \
          "4.80974, 5.9828, 9.28996, 16.0279, 21.6429, 29.5949, 40.8381, 56.7411, 79.2324, 111.039, 219.636", \
          "5.64737, 6.70846, 9.85262, 16.3515, 21.8298, 29.6604, 40.8418, 56.742, 79.2314, 111.039, 219.636", \
          "6.08681, 7.11993, 10.1771, 16.5926, 22.0134, 29.7881, 40.8906, 56.7421, 79.232, 111.039, 219.636", \
          "7.43726, 8.64715, 11.6975, 17.7793, 23.0133, 30.5739, 41.4378, 57.0101, 79.2761, 111.039, 219.636", \
          "10.3722, 11.8061, 15.4157, 21.8393, 26.7422, 33.8365, 44.1558, 59.1109, 80.7022, 111.729, 219.636", \
          "15.3991, 17.1771, 21.5728, 29.1069, 34.729, 42.1512, 52.0415, 66.0794, 86.5356, 116.257, 221.188", \
          "19.1395, 21.1414, 26.0406, 34.369, 40.4757, 48.4733, 59.0082, 73.0235, 92.8159, 121.664, 224.366", \
          "24.0149, 26.2379, 31.7836, 41.0622, 47.8234, 56.5518, 67.9183, 82.855, 102.701, 130.637, 230.584", \
          "30.2588, 32.7706, 39.0332, 49.6005, 57.138, 66.8182, 79.2698, 95.4093, 116.58, 144.672, 241.621", \
          "37.8511, 40.85, 48.1373, 60.2892, 68.9286, 79.7936, 93.6381, 111.37, 134.277, 164.269, 259.782" \
          );
        }
      }
    }
  }
}
