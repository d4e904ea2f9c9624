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
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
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
      capacitance : 0.244259;
      rise_capacitance : 0.244259;
      fall_capacitance : 0.234791;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (A2) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.238502;
      rise_capacitance : 0.237279;
      fall_capacitance : 0.238502;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.248471;
      rise_capacitance : 0.241829;
      fall_capacitance : 0.248471;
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
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.841, 6.88139, 9.8409, 15.6326, 20.449, 27.1241, 36.6219, 50.0468, 69.024, 95.8561, 187.45", \
          "6.625, 7.66389, 10.6725, 16.5122, 21.295, 28.0386, 37.5511, 50.9849, 69.97, 96.8081, 188.412", \
          "7.75068, 8.9566, 12.0039, 17.8956, 22.7051, 29.47, 39.0002, 52.4494, 71.4462, 98.2932, 189.908", \
          "8.1648, 9.4436, 12.5604, 18.4636, 23.2808, 30.0528, 39.591, 53.0451, 72.0464, 98.8964, 190.516", \
          "9.4956, 10.9546, 14.4975, 20.5836, 25.4236, 32.2198, 41.7796, 55.2529, 74.2694, 101.131, 192.767", \
          "11.9749, 13.8284, 18.2135, 25.4539, 30.7457, 37.6825, 47.2884, 60.8035, 79.8547, 106.746, 198.42", \
          "15.201, 17.7123, 23.5066, 32.6488, 39.0984, 47.3431, 57.9728, 71.8558, 90.9844, 117.933, 209.687", \
          "17.187, 20.0971, 26.8212, 37.3147, 44.6058, 53.7861, 65.478, 80.5269, 100.163, 127.179, 219.011", \
          "19.5053, 22.8857, 30.6564, 42.8139, 51.158, 61.5228, 74.563, 91.129, 112.427, 140.195, 232.178", \
          "22.238, 26.137, 35.1388, 49.1867, 58.827, 70.7, 85.457, 103.953, 127.41, 157.542, 250.75", \
          "25.366, 29.9093, 40.334, 56.591, 67.749, 81.487, 98.377, 119.316, 145.524, 178.723, 276.876" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.01124, 5.82533, 8.04431, 12.41, 16.0066, 21.0831, 28.2535, 38.3869, 52.712, 72.9675, 142.113", \
          "5.90153, 6.73368, 8.96877, 13.3507, 16.9544, 22.0354, 29.2092, 39.3461, 53.6739, 73.9303, 143.078", \
          "7.50706, 8.41531, 10.6813, 15.0827, 18.6954, 23.7838, 30.9635, 41.104, 55.4353, 75.6946, 144.845", \
          "8.07234, 9.05899, 11.4094, 15.818, 19.4333, 24.5242, 31.7059, 41.8479, 56.1805, 76.4407, 145.592", \
          "9.82171, 11.0327, 13.9163, 18.5911, 22.2129, 27.3112, 34.4992, 44.6462, 58.9816, 79.2449, 148.4", \
          "12.9654, 14.6163, 18.5084, 24.7156, 29.0203, 34.4033, 41.6078, 51.7621, 66.1025, 86.3683, 155.529", \
          "17.1638, 19.4035, 24.6923, 33.1337, 38.9509, 46.149, 55.0207, 66.0056, 80.3849, 100.654, 169.808", \
          "19.7596, 22.3455, 28.517, 38.3653, 45.1738, 53.556, 63.8693, 76.536, 92.1693, 112.505, 181.656", \
          "22.7665, 25.7614, 32.9067, 44.4248, 52.3548, 62.1641, 74.1838, 88.9127, 106.952, 129.164, 198.43", \
          "26.2208, 29.6957, 37.9794, 51.3727, 60.6682, 72.1001, 86.1636, 103.34, 124.316, 149.959, 222.165", \
          "30.2187, 34.2392, 43.8542, 59.3606, 70.1885, 83.5906, 99.9947, 120.083, 144.559, 174.375, 255.455" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.104, 9.2947, 15.402, 27.6424, 37.777, 52.1064, 72.3811, 101.052, 141.597, 198.941, 394.72", \
          "7.123, 9.3367, 15.4159, 27.6408, 37.7725, 52.11, 72.381, 101.05, 141.598, 198.939, 394.72", \
          "7.8551, 9.9158, 15.7687, 27.7298, 37.7825, 52.1046, 72.3796, 101.052, 141.598, 198.941, 394.72", \
          "8.2234, 10.2451, 16.0173, 27.8842, 37.8674, 52.1114, 72.3775, 101.052, 141.598, 198.94, 394.72", \
          "9.8487, 11.7859, 17.2105, 28.7295, 38.52, 52.5296, 72.5312, 101.054, 141.598, 198.941, 394.721", \
          "13.0379, 15.2855, 21.1285, 31.9794, 41.3089, 54.8063, 74.2505, 102.154, 142.053, 198.993, 394.72", \
          "18.3795, 21.0658, 27.7631, 39.775, 49.0528, 61.7034, 80.2097, 107.058, 145.782, 201.431, 394.885", \
          "22.1541, 25.1504, 32.5052, 45.4368, 55.2416, 68.4052, 86.3519, 112.464, 150.364, 205.053, 396.303", \
          "26.7994, 30.1741, 38.466, 52.6016, 63.106, 77.0971, 95.776, 121.213, 158.089, 211.617, 400.01", \
          "32.437, 36.3198, 45.7731, 61.5504, 73.083, 88.14, 108.007, 134.484, 170.52, 222.62, 407.44", \
          "39.425, 43.9069, 54.699, 72.655, 85.457, 102.008, 123.471, 151.694, 189.229, 240.243, 420.764" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.38705, 8.01104, 12.4557, 21.3698, 28.7584, 39.2115, 54.0045, 74.9204, 104.499, 146.329, 289.136", \
          "6.61935, 8.14346, 12.4817, 21.3561, 28.7543, 39.2147, 54.0007, 74.9184, 104.5, 146.329, 289.135", \
          "7.55934, 9.00421, 13.1035, 21.6409, 28.8653, 39.2208, 54.0045, 74.9206, 104.497, 146.328, 289.136", \
          "8.0628, 9.47325, 13.4949, 21.9098, 29.042, 39.3039, 54.0061, 74.9207, 104.497, 146.328, 289.136", \
          "9.89606, 11.4817, 15.286, 23.2934, 30.1562, 40.0921, 54.4141, 75.0018, 104.5, 146.33, 289.136", \
          "13.1245, 15.0973, 19.8509, 27.9728, 34.4232, 43.7705, 57.3495, 77.0673, 105.563, 146.596, 289.135", \
          "18.4132, 20.8833, 26.8234, 36.7405, 44.0217, 53.4052, 66.2802, 84.8278, 111.807, 151.055, 289.78", \
          "22.1285, 24.9816, 31.6995, 42.7547, 50.7521, 61.0979, 74.4629, 92.6758, 118.854, 156.93, 292.62", \
          "26.7042, 30.0169, 37.7836, 50.2784, 59.186, 70.5751, 85.2541, 104.241, 130.008, 166.978, 299.043", \
          "32.5298, 36.3552, 45.3396, 59.6386, 69.6855, 82.4107, 98.6052, 119.419, 146.348, 182.805, 310.995", \
          "39.8925, 44.3802, 54.7816, 71.3236, 82.7612, 97.1195, 115.24, 138.248, 167.746, 205.889, 331.286" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * B";
        cell_rise (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.276, 6.40639, 9.3972, 11.812, 15.205, 19.9731, 26.6977, 36.197, 49.618, 68.592, 95.4203, 187.005", \
          "6.036, 7.17862, 10.2248, 12.681, 16.0971, 20.8921, 27.6376, 37.1491, 50.5831, 69.5652, 96.3991, 187.991", \
          "7.50758, 8.7441, 11.8089, 14.2729, 17.723, 22.5434, 29.3126, 38.8475, 52.2967, 71.2918, 98.1352, 189.739", \
          "8.0042, 9.3635, 12.4957, 14.9637, 18.4173, 23.2447, 30.0216, 39.5637, 53.0187, 72.0186, 98.8654, 190.474", \
          "9.5454, 11.2021, 14.9899, 17.6026, 21.0604, 25.9042, 32.701, 42.2605, 55.734, 74.7485, 101.607, 193.232", \
          "12.3305, 14.538, 19.5831, 23.0737, 27.3915, 32.7353, 39.5753, 49.1578, 62.654, 81.6913, 108.571, 200.226", \
          "16.0457, 19.0084, 25.7891, 30.4877, 36.291, 43.4209, 52.1773, 62.9461, 76.6037, 95.6624, 122.557, 214.239", \
          "18.3818, 21.7734, 29.6344, 35.0819, 41.8231, 50.1183, 60.2695, 72.7072, 87.9719, 107.278, 134.188, 225.876", \
          "21.1038, 25.0093, 34.0468, 40.379, 48.2118, 57.8464, 69.6698, 84.094, 101.739, 123.363, 150.657, 242.363", \
          "24.2962, 28.7837, 39.168, 46.4611, 55.5577, 66.766, 80.5, 97.314, 117.786, 142.795, 173.414, 265.721", \
          "28.039, 33.2065, 45.159, 53.531, 63.998, 77.01, 92.998, 112.532, 136.406, 165.43, 200.855, 298.763" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.25712, 5.0923, 7.32539, 9.14099, 11.6892, 15.2863, 20.3593, 27.5261, 37.6564, 51.9801, 72.2332, 141.376", \
          "5.08617, 5.95912, 8.23066, 10.0726, 12.6449, 16.252, 21.3382, 28.515, 38.6523, 52.9797, 73.2363, 142.383", \
          "6.46402, 7.51178, 9.90464, 11.7619, 14.3485, 17.9785, 23.0788, 30.2672, 40.4149, 54.7503, 75.0119, 144.166", \
          "6.915, 8.05135, 10.6108, 12.4794, 15.071, 18.7072, 23.8126, 31.0053, 41.1566, 55.4947, 75.7584, 144.915", \
          "8.29038, 9.70618, 12.8959, 15.0873, 17.8032, 21.4539, 26.5742, 33.7799, 43.9408, 58.2877, 78.5585, 147.723", \
          "10.7452, 12.6575, 16.9828, 19.9481, 23.6026, 28.0806, 33.6048, 40.8404, 51.0195, 65.3796, 85.6623, 154.843", \
          "13.989, 16.5718, 22.4571, 26.4923, 31.4698, 37.549, 44.9739, 54.0418, 65.1846, 79.6109, 99.907, 169.101", \
          "15.9721, 18.9664, 25.813, 30.5411, 36.3403, 43.4545, 52.1177, 62.6719, 75.5432, 91.3394, 111.728, 180.93", \
          "18.1972, 21.6958, 29.6484, 35.161, 41.9625, 50.2603, 60.3967, 72.7183, 87.6965, 105.948, 128.327, 197.681", \
          "20.6973, 24.7637, 34.0411, 40.4388, 48.3667, 58.1025, 69.9408, 84.3531, 101.848, 123.083, 148.944, 221.385", \
          "23.4377, 28.1977, 39.0063, 46.4758, 55.6807, 67.0288, 80.9213, 97.7688, 118.229, 143.04, 173.126, 254.607" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.092, 9.30899, 15.4183, 20.466, 27.6354, 37.7686, 52.1091, 72.3798, 101.051, 141.599, 198.939, 394.719", \
          "7.251, 9.33134, 15.409, 20.4808, 27.6424, 37.777, 52.1074, 72.3816, 101.052, 141.597, 198.941, 394.72", \
          "8.30906, 10.2529, 15.9039, 20.733, 27.7312, 37.7716, 52.1077, 72.3774, 101.052, 141.598, 198.94, 394.72", \
          "8.8839, 10.7788, 16.2722, 21.0291, 27.9296, 37.8545, 52.1089, 72.3781, 101.052, 141.598, 198.94, 394.72", \
          "11.1281, 12.9733, 18.0733, 22.5894, 29.1615, 38.7474, 52.5782, 72.4941, 101.05, 141.598, 198.939, 394.72", \
          "14.5093, 17.1598, 23.4414, 27.7448, 33.8376, 42.7721, 55.8271, 74.828, 102.347, 142.004, 198.941, 394.721", \
          "19.7375, 23.1472, 31.1029, 36.7785, 44.0004, 53.1618, 65.4295, 83.2618, 109.247, 147.084, 201.928, 394.746", \
          "23.2686, 27.2105, 36.2626, 42.6598, 50.7792, 61.0794, 74.1955, 91.6097, 116.815, 153.518, 206.956, 396.248", \
          "27.6187, 32.1138, 42.5367, 49.851, 59.0364, 70.6119, 85.2561, 103.924, 128.644, 164.277, 216.135, 401.126", \
          "33.0771, 38.2105, 50.1952, 58.5793, 69.0667, 82.196, 98.663, 119.448, 145.947, 181.012, 231.403, 411.388", \
          "39.966, 45.8579, 59.535, 69.212, 81.268, 96.244, 114.951, 138.34, 167.812, 205.348, 255.074, 429.937" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.2035, 6.82012, 11.2652, 14.9521, 20.1773, 27.5652, 38.0099, 52.7986, 73.7067, 103.277, 145.097, 287.88", \
          "5.41947, 6.91348, 11.2576, 14.9465, 20.1637, 27.5567, 38.0163, 52.7969, 73.7063, 103.277, 145.096, 287.879", \
          "6.52383, 7.90463, 11.9216, 15.3982, 20.4251, 27.6497, 38.0149, 52.7996, 73.7078, 103.275, 145.096, 287.88", \
          "7.08367, 8.40682, 12.3259, 15.7341, 20.6876, 27.8214, 38.0831, 52.7997, 73.7078, 103.275, 145.096, 287.88", \
          "8.59473, 10.2892, 14.1552, 17.3871, 22.0809, 28.9271, 38.8574, 53.1775, 73.7733, 103.278, 145.097, 287.88", \
          "11.6798, 13.7191, 18.6215, 22.2676, 26.831, 33.2251, 42.5439, 56.1008, 75.8075, 104.303, 145.345, 287.879", \
          "16.6297, 19.2369, 25.3739, 29.8029, 35.4679, 42.8013, 52.2336, 65.0568, 83.577, 110.531, 149.772, 288.503", \
          "20.0651, 23.1239, 30.1171, 35.0772, 41.3878, 49.4651, 59.8573, 73.2774, 91.4404, 117.589, 155.641, 291.324", \
          "24.4532, 27.9467, 36.066, 41.6894, 48.7957, 57.8083, 69.2699, 83.9988, 103.045, 128.761, 165.703, 297.733", \
          "30.0468, 34.1014, 43.4407, 49.9561, 58.0656, 68.2133, 81.0347, 97.2968, 118.166, 145.138, 181.547, 309.681", \
          "37.1006, 41.9151, 52.7334, 60.2427, 69.6255, 81.2122, 95.6691, 113.881, 136.948, 166.489, 204.672, 329.987" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * A2";
        cell_rise (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "3.735, 4.29698, 5.79362, 8.7398, 11.166, 14.5835, 19.4114, 26.2322, 35.8727, 49.5038, 68.7781, 96.034", \
          "4.779, 5.34518, 6.8633, 9.8213, 12.2459, 15.6712, 20.5007, 27.3229, 36.9661, 50.5987, 69.8735, 97.13", \
          "6.4381, 7.1371, 8.7828, 11.7647, 14.1977, 17.6287, 22.4633, 29.2895, 38.9364, 52.5711, 71.8482, 99.105", \
          "6.999, 7.7673, 9.5656, 12.584, 15.0195, 18.4542, 23.2912, 30.1193, 39.767, 53.4029, 72.6804, 99.938", \
          "8.7342, 9.714, 11.992, 15.5941, 18.1022, 21.549, 26.3954, 33.2307, 42.8839, 56.5239, 75.8044, 103.064", \
          "11.8519, 13.2257, 16.4519, 21.4752, 24.8937, 29.0802, 34.2329, 41.1015, 50.7748, 64.4279, 83.719, 110.987", \
          "15.9551, 17.8991, 22.4623, 29.581, 34.4033, 40.254, 47.3621, 55.9712, 66.4701, 80.1924, 99.522, 126.814", \
          "18.4795, 20.7442, 26.1438, 34.6278, 40.3687, 47.3546, 55.7721, 65.948, 78.2299, 93.166, 112.573, 139.903", \
          "21.3574, 24.0206, 30.3424, 40.4322, 47.278, 55.5875, 65.6431, 77.7, 92.22, 109.701, 130.913, 158.364", \
          "24.6704, 27.7733, 35.1807, 47.0418, 55.1997, 65.122, 77.078, 91.484, 108.696, 129.366, 154.2, 184.293", \
          "28.487, 32.0999, 40.73, 54.62, 64.226, 76.031, 90.319, 107.446, 128.013, 152.52, 181.89, 217.128" \
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "4.74167, 5.56714, 7.76842, 12.127, 15.7148, 20.7859, 27.9524, 38.082, 52.4041, 72.6564, 101.296, 141.799", \
          "5.53385, 6.35301, 8.59369, 12.9718, 16.5738, 21.653, 28.8249, 38.9591, 53.285, 73.5405, 102.182, 142.686", \
          "6.64293, 7.5753, 9.90699, 14.3133, 17.9315, 23.0229, 30.2047, 40.348, 54.6806, 74.9402, 103.585, 144.091", \
          "7.03855, 8.00726, 10.4399, 14.866, 18.4881, 23.5842, 30.7701, 40.9155, 55.2509, 75.5126, 104.159, 144.666", \
          "8.32006, 9.427, 12.1564, 16.9148, 20.5563, 25.6671, 32.8662, 43.0226, 57.3669, 77.6357, 106.287, 146.798", \
          "10.6877, 12.1532, 15.5894, 21.2444, 25.394, 30.857, 38.1504, 48.3339, 62.6997, 82.9858, 111.651, 152.171", \
          "13.644, 15.7205, 20.4609, 27.8003, 32.9146, 39.4019, 47.7764, 58.7384, 73.3344, 93.6626, 122.357, 162.9", \
          "15.3452, 17.8246, 23.436, 32.0578, 37.9084, 45.2179, 54.4478, 66.323, 81.8416, 102.484, 131.215, 171.78", \
          "17.2278, 20.1721, 26.8254, 36.9814, 43.8333, 52.2111, 62.6249, 75.7324, 92.5576, 114.519, 143.711, 184.324", \
          "19.4045, 22.8588, 30.6924, 42.6376, 50.693, 60.5039, 72.4524, 87.2518, 105.842, 129.666, 160.736, 202.018", \
          "21.953, 25.979, 35.1316, 49.1721, 58.601, 70.1141, 84.1011, 101.095, 122.093, 148.433, 182.151, 226.103" \
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "4.418, 5.51882, 8.6491, 14.9638, 20.217, 27.6422, 38.1562, 53.0151, 74.0284, 103.744, 145.765, 205.188", \
          "4.696, 5.81924, 8.8005, 14.9994, 20.2281, 27.6517, 38.1482, 53.0124, 74.024, 103.744, 145.763, 205.19", \
          "5.9346, 6.9097, 9.7183, 15.5847, 20.6051, 27.8216, 38.1807, 53.0109, 74.0251, 103.743, 145.764, 205.19", \
          "6.5519, 7.4999, 10.2036, 15.9493, 20.9066, 28.0321, 38.2936, 53.0184, 74.0239, 103.744, 145.764, 205.19", \
          "8.4013, 9.5864, 12.3456, 17.7209, 22.4188, 29.2503, 39.1803, 53.5135, 74.1479, 103.744, 145.764, 205.19", \
          "12.0207, 13.6004, 17.2907, 23.2257, 27.5599, 33.8472, 43.1193, 56.6675, 76.3918, 104.943, 146.097, 205.19", \
          "17.5257, 19.6993, 24.7426, 32.6681, 38.1261, 44.9867, 53.7177, 66.2152, 84.5959, 111.531, 150.83, 207.792", \
          "21.1269, 23.7889, 29.7854, 39.0456, 45.388, 53.2312, 63.0132, 75.4127, 93.032, 118.963, 156.987, 212.499", \
          "25.5794, 28.7038, 35.9018, 46.8506, 54.279, 63.3739, 74.5881, 88.511, 106.088, 130.962, 167.569, 221.276", \
          "31.0711, 34.7591, 43.2741, 56.3566, 65.1144, 75.79, 88.799, 104.782, 124.565, 149.466, 184.602, 236.308", \
          "37.874, 42.2649, 52.296, 67.9, 78.32, 90.902, 106.193, 124.745, 147.474, 175.545, 210.813, 260.461" \
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "5.22436, 6.79838, 11.2451, 20.1665, 27.5534, 38.0166, 52.7983, 73.7072, 103.276, 145.095, 204.238, 287.88", \
          "5.34166, 6.90163, 11.2815, 20.1744, 27.565, 38.0107, 52.7963, 73.7047, 103.278, 145.097, 204.239, 287.879", \
          "5.92869, 7.41203, 11.6772, 20.3734, 27.6581, 38.0254, 52.7997, 73.7078, 103.276, 145.096, 204.239, 287.88", \
          "6.29206, 7.74084, 11.9061, 20.5379, 27.7821, 38.1008, 52.803, 73.7066, 103.277, 145.097, 204.239, 287.88", \
          "7.39229, 8.97338, 13.0296, 21.3717, 28.4568, 38.6122, 53.1355, 73.8254, 103.278, 145.097, 204.239, 287.88", \
          "9.96205, 11.6554, 16.1869, 24.4797, 31.1592, 40.8922, 54.9529, 75.1591, 104.101, 145.414, 204.263, 287.88", \
          "14.4944, 16.5637, 21.7355, 30.8655, 37.9147, 47.531, 60.7846, 80.0776, 108.033, 148.293, 206.05, 288.589", \
          "17.9334, 20.2625, 25.8943, 35.6982, 43.0995, 53.0661, 66.6298, 85.3675, 112.573, 152.022, 208.883, 290.512", \
          "22.5197, 25.0582, 31.3387, 41.9843, 49.9116, 60.4112, 74.5067, 93.6612, 120.14, 158.532, 214.236, 294.576", \
          "28.4168, 31.2694, 38.2798, 50.1218, 58.727, 69.9999, 84.8936, 104.839, 131.901, 169.323, 223.534, 302.225", \
          "35.6018, 38.9869, 47.0543, 60.4367, 70.043, 82.3581, 98.3874, 119.504, 147.72, 185.979, 238.878, 315.466" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * !A2";
        cell_rise (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "3.803, 4.37583, 5.8654, 8.825, 11.279, 14.7046, 19.5632, 26.4202, 36.0957, 49.7485, 96.299", \
          "4.843, 5.41301, 6.9385, 9.9096, 12.3478, 15.7953, 20.654, 27.5119, 37.1886, 50.8436, 97.395", \
          "6.51494, 7.211, 8.8483, 11.854, 14.2968, 17.7533, 22.617, 29.4791, 39.1592, 52.8165, 99.37", \
          "7.0914, 7.8481, 9.6387, 12.6725, 15.1214, 18.5788, 23.445, 30.3089, 39.9902, 53.6484, 100.203", \
          "8.869, 9.8316, 12.1082, 15.6915, 18.2033, 21.6741, 26.5498, 33.4211, 43.108, 56.7702, 103.33", \
          "12.0898, 13.4441, 16.643, 21.6438, 25.0543, 29.239, 34.3916, 41.293, 51.0017, 64.6773, 111.253", \
          "16.4074, 18.3177, 22.8232, 29.8943, 34.6978, 40.533, 47.6268, 56.2216, 66.7068, 80.4454, 127.083", \
          "19.0856, 21.3161, 26.6505, 35.0609, 40.7734, 47.7293, 56.1174, 66.2659, 78.5189, 93.426, 140.174", \
          "22.2176, 24.8129, 31.0459, 41.0363, 47.853, 56.0872, 66.0919, 78.099, 92.573, 110.01, 158.638", \
          "25.928, 28.8743, 36.1459, 47.8635, 55.9397, 65.776, 77.653, 91.982, 109.125, 129.737, 184.575", \
          "30.15, 33.61, 42.042, 55.697, 65.242, 76.873, 91.04, 108.063, 128.539, 152.969, 217.46" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.70468, 6.53528, 8.76772, 13.1517, 16.7524, 21.8342, 29.0088, 39.145, 53.4722, 73.7287, 142.876", \
          "6.5074, 7.3432, 9.59956, 14.001, 17.6136, 22.702, 29.8818, 40.0223, 54.3535, 74.6128, 143.763", \
          "7.76523, 8.64892, 10.9238, 15.3496, 18.9748, 24.0741, 31.2632, 41.4123, 55.7493, 76.0126, 145.169", \
          "8.20842, 9.13255, 11.4705, 15.903, 19.5327, 24.6362, 31.8287, 41.9799, 56.3198, 76.5851, 145.744", \
          "9.67359, 10.7071, 13.3147, 17.9623, 21.605, 26.7218, 33.9264, 44.0879, 58.4364, 78.7085, 147.876", \
          "12.5122, 13.8181, 17.0175, 22.4754, 26.5478, 31.9503, 39.2147, 49.4015, 63.7706, 84.0593, 153.25", \
          "16.2796, 18.0899, 22.3927, 29.3496, 34.3146, 40.6817, 48.9623, 59.8515, 74.4086, 94.7378, 163.978", \
          "18.5195, 20.6534, 25.7337, 33.8506, 39.5019, 46.6466, 55.7441, 67.5196, 82.9614, 103.562, 172.858", \
          "21.0199, 23.5588, 29.5434, 39.0982, 45.6824, 53.8374, 64.0739, 77.041, 93.7622, 115.643, 185.404", \
          "23.8685, 26.8483, 33.9133, 45.1324, 52.8696, 62.3923, 74.1022, 88.717, 107.16, 130.876, 203.1", \
          "27.169, 30.6515, 38.9153, 52.1012, 61.1582, 72.334, 86.0195, 102.763, 123.569, 149.757, 227.235" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.778, 6.76005, 9.9322, 16.2343, 21.543, 28.8977, 39.4089, 54.2669, 75.2846, 105.001, 206.458", \
          "6.19, 7.10677, 10.0603, 16.2428, 21.478, 28.9007, 39.4068, 54.2697, 75.284, 105.004, 206.457", \
          "7.25836, 8.2267, 10.9734, 16.8359, 21.8615, 29.0749, 39.4367, 54.2703, 75.284, 105.005, 206.458", \
          "7.8726, 8.7892, 11.4593, 17.1997, 22.1625, 29.2849, 39.5543, 54.2774, 75.2851, 105.005, 206.458", \
          "10.021, 11.0414, 13.6051, 18.9774, 23.6807, 30.5074, 40.443, 54.7749, 75.4105, 105.006, 206.458", \
          "14.1812, 15.5725, 18.9008, 24.546, 28.8173, 35.1177, 44.3828, 57.9274, 77.6538, 106.207, 206.461", \
          "20.4941, 22.3943, 26.9634, 34.4089, 39.6885, 46.3745, 55.0031, 67.484, 85.8637, 112.803, 209.065", \
          "24.6965, 26.9554, 32.3603, 41.0913, 47.186, 54.8185, 64.4137, 76.6968, 94.305, 120.237, 213.775", \
          "29.7751, 32.4789, 38.963, 49.2534, 56.392, 65.2084, 76.1878, 89.925, 107.379, 132.241, 222.555", \
          "36.174, 39.2086, 46.9283, 59.1716, 67.572, 77.927, 90.662, 106.407, 125.989, 150.766, 237.59", \
          "43.788, 47.5357, 56.618, 71.244, 81.26, 93.431, 108.371, 126.635, 149.118, 176.983, 261.752" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.42627, 8.02906, 12.4626, 21.3674, 28.7597, 39.2092, 54.0018, 74.9181, 104.5, 146.33, 289.136", \
          "6.4511, 8.03304, 12.4536, 21.3674, 28.7549, 39.2146, 54.0046, 74.9207, 104.497, 146.328, 289.136", \
          "6.97401, 8.48225, 12.7823, 21.5116, 28.8227, 39.2197, 54.0004, 74.918, 104.5, 146.329, 289.135", \
          "7.24971, 8.72431, 12.988, 21.6711, 28.9316, 39.2849, 54.0054, 74.92, 104.499, 146.328, 289.135", \
          "8.46366, 9.98361, 14.0142, 22.4474, 29.5666, 39.7678, 54.3051, 75.0204, 104.499, 146.328, 289.135", \
          "11.0165, 12.7403, 17.1595, 25.4238, 32.1554, 41.9587, 56.0663, 76.3096, 105.283, 146.624, 289.135", \
          "15.7148, 17.7154, 22.7765, 31.8287, 38.8759, 48.4616, 61.7742, 81.1358, 109.144, 149.45, 289.823", \
          "19.2506, 21.4571, 26.9709, 36.6703, 44.0547, 54.0175, 67.5735, 86.3541, 113.629, 153.138, 291.721", \
          "23.8516, 26.3496, 32.4842, 43.0057, 50.8983, 61.3684, 75.4511, 94.6078, 121.131, 159.595, 295.756", \
          "29.8248, 32.6251, 39.5314, 51.2113, 59.757, 70.9919, 85.8551, 105.786, 132.851, 170.32, 303.36", \
          "37.2797, 40.5403, 48.4209, 61.6423, 71.1623, 83.3976, 99.387, 120.47, 148.679, 186.938, 316.546" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * A2";
        cell_rise (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.209, 4.77055, 6.26772, 9.2131, 11.635, 15.0538, 19.8798, 26.6996, 36.3417, 49.9723, 96.502", \
          "5.259, 5.81409, 7.33, 10.288, 12.7192, 16.1404, 20.9722, 27.7959, 37.4387, 51.0706, 97.603", \
          "7.02876, 7.68, 9.2486, 12.2252, 14.665, 18.0946, 22.9325, 29.7612, 39.408, 53.0433, 99.58", \
          "7.6482, 8.3517, 10.0572, 13.0421, 15.4857, 18.9177, 23.7584, 30.5895, 40.2381, 53.8744, 100.412", \
          "9.5544, 10.4532, 12.6094, 16.0807, 18.5627, 22.007, 26.8575, 33.6966, 43.3516, 56.9929, 103.537", \
          "13.0049, 14.271, 17.3018, 22.1365, 25.4739, 29.5909, 34.6893, 41.5577, 51.235, 64.8925, 111.456", \
          "17.6115, 19.3971, 23.6836, 30.5243, 35.216, 40.9556, 47.9663, 56.4951, 66.9272, 80.6494, 127.278", \
          "20.3995, 22.5127, 27.6075, 35.7576, 41.3499, 48.1933, 56.4898, 66.5631, 78.7599, 93.627, 140.364", \
          "23.6364, 26.1075, 32.0885, 41.8041, 48.462, 56.6042, 66.5063, 78.432, 92.845, 110.236, 158.823", \
          "27.334, 30.2268, 37.2444, 48.6955, 56.6417, 66.357, 78.131, 92.373, 109.445, 130.002, 184.763", \
          "31.596, 34.9667, 43.17, 56.59, 65.971, 77.545, 91.61, 108.54, 128.932, 153.29, 217.681" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.1645, 4.7529, 6.46779, 9.81668, 12.5871, 16.4969, 22.0212, 29.8297, 40.8713, 56.4842, 109.786", \
          "5.00202, 5.66912, 7.37518, 10.7555, 13.5309, 17.4462, 22.9754, 30.7888, 41.8328, 57.4479, 110.752", \
          "6.26646, 7.0475, 8.93565, 12.3439, 15.1335, 19.0604, 24.5987, 32.4177, 43.4669, 59.0853, 112.395", \
          "6.7166, 7.53923, 9.54888, 13.0095, 15.8055, 19.7356, 25.2765, 33.098, 44.1494, 59.7695, 113.081", \
          "8.10331, 9.09947, 11.4968, 15.4432, 18.3167, 22.2592, 27.812, 35.6433, 46.7016, 62.3273, 115.646", \
          "10.5424, 11.946, 15.1901, 20.2944, 23.8685, 28.4001, 34.2227, 42.0805, 53.1578, 68.7983, 122.136", \
          "13.5432, 15.5685, 20.1827, 27.208, 31.9732, 37.8347, 45.1255, 54.2999, 66.0292, 81.7219, 135.106", \
          "15.2766, 17.6995, 23.185, 31.5557, 37.1466, 43.9858, 52.3611, 62.7345, 75.7568, 92.3762, 145.844", \
          "17.194, 20.0721, 26.5909, 36.5252, 43.1758, 51.2048, 60.9767, 72.9074, 87.6396, 106.104, 161.011", \
          "19.4121, 22.7847, 30.4688, 42.1964, 50.0795, 59.6212, 71.0958, 85.0115, 101.969, 122.864, 182.337", \
          "22.0028, 25.9297, 34.9103, 48.7266, 57.9945, 69.2745, 82.8962, 99.2398, 119.012, 143.074, 209.726" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.726, 5.91692, 9.05506, 15.3801, 20.628, 28.0566, 38.5577, 53.4167, 74.4329, 104.151, 205.599", \
          "5.09, 6.11554, 9.1711, 15.3866, 20.615, 28.0486, 38.5634, 53.4217, 74.4363, 104.15, 205.598", \
          "6.20766, 7.1704, 9.98, 15.9027, 20.9445, 28.1845, 38.5808, 53.4224, 74.4361, 104.151, 205.598", \
          "6.7124, 7.7025, 10.4678, 16.2625, 21.2279, 28.38, 38.6834, 53.4235, 74.4363, 104.15, 205.598", \
          "8.6354, 9.7757, 12.5115, 17.9633, 22.6873, 29.5555, 39.5313, 53.8844, 74.5429, 104.15, 205.598", \
          "12.3592, 13.8975, 17.5016, 23.4323, 27.7566, 34.0923, 43.3854, 56.965, 76.7227, 105.306, 205.599", \
          "17.9477, 20.0555, 25.022, 32.8682, 38.3338, 45.1662, 53.9053, 66.4296, 84.8525, 111.829, 208.151", \
          "21.6724, 24.1933, 30.0813, 39.2767, 45.5903, 53.4141, 63.1815, 75.5781, 93.2468, 119.218, 212.83", \
          "26.1515, 29.1895, 36.2046, 47.0691, 54.467, 63.5411, 74.7474, 88.656, 106.241, 131.165, 221.567", \
          "31.638, 35.238, 43.6081, 56.5488, 65.2645, 75.922, 88.925, 104.905, 124.687, 149.608, 236.551", \
          "38.495, 42.7216, 52.581, 68.035, 78.397, 90.966, 106.25, 124.812, 147.557, 175.639, 260.642" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.69378, 5.86492, 9.26564, 16.0309, 21.6558, 29.5965, 40.846, 56.7419, 79.2355, 111.042, 219.636", \
          "4.81031, 6.02331, 9.2968, 16.043, 21.6506, 29.604, 40.8391, 56.7468, 79.2343, 111.041, 219.638", \
          "5.70913, 6.72627, 9.87274, 16.3635, 21.8442, 29.6646, 40.8485, 56.7415, 79.2347, 111.041, 219.637", \
          "6.09239, 7.15932, 10.1979, 16.5995, 22.0301, 29.7876, 40.8969, 56.7418, 79.2354, 111.042, 219.637", \
          "7.46323, 8.70809, 11.7074, 17.8083, 23.0297, 30.5888, 41.4403, 57.0163, 79.2794, 111.04, 219.638", \
          "10.425, 11.822, 15.4541, 21.8695, 26.76, 33.8525, 44.1647, 59.1181, 80.7087, 111.732, 219.638", \
          "15.4253, 17.2037, 21.5913, 29.1318, 34.7489, 42.1689, 52.0521, 66.0858, 86.5437, 116.263, 221.19", \
          "19.1494, 21.1495, 26.0622, 34.3836, 40.4928, 48.4817, 59.0214, 73.0314, 92.823, 121.67, 224.368", \
          "24.044, 26.2616, 31.8132, 41.0842, 47.8389, 56.5649, 67.9306, 82.8631, 102.707, 130.644, 230.587", \
          "30.29, 32.7844, 39.0491, 49.6145, 57.1541, 66.8289, 79.2812, 95.415, 116.588, 144.679, 241.624", \
          "37.8803, 40.868, 48.1592, 60.3009, 68.9433, 79.8027, 93.6455, 111.377, 134.284, 164.274, 259.783" \
          );
        }
      }
    }
  }
}
