/* Generated on 2026-12-21 by `make samples` (python -m zupathcheck samples) from the header and the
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
  lu_table_template (delay_template_11x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
    index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_12x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
    index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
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
      capacitance : 0.237387;
      rise_capacitance : 0.235361;
      fall_capacitance : 0.237387;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.46556;
      rise_capacitance : 0.455349;
      fall_capacitance : 0.46556;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (C) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.489646;
      rise_capacitance : 0.486306;
      fall_capacitance : 0.489646;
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
        cell_rise (delay_template_12x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "11.5717, 12.8294, 15.2278, 16.6659, 18.564, 21.123, 24.6431, 29.5375, 36.4049, 46.08, 59.7385, 106.306, 199.384", \
          "13.2409, 14.5027, 16.8934, 18.3196, 20.2165, 22.7838, 26.3012, 31.1993, 38.0715, 47.7507, 61.4098, 107.979, 201.059", \
          "13.9537, 15.213, 17.5997, 19.023, 20.9215, 23.4882, 27.006, 31.9068, 38.7803, 48.4606, 62.1207, 108.692, 201.772", \
          "16.4168, 17.6942, 20.0961, 21.5302, 23.4271, 25.9899, 29.5156, 34.4185, 41.2949, 50.9781, 64.6427, 111.218, 204.301", \
          "20.9596, 22.295, 24.7639, 26.2238, 28.1591, 30.7666, 34.347, 39.2803, 46.1631, 55.8495, 69.5158, 116.097, 209.183", \
          "27.1732, 28.6737, 31.2661, 32.7511, 34.6925, 37.2946, 40.8535, 45.7973, 52.7323, 62.4985, 76.2218, 122.801, 215.887", \
          "35.4074, 37.1898, 40.1306, 41.7098, 43.7101, 46.3382, 49.8916, 54.8086, 61.702, 71.4216, 85.1406, 131.905, 224.998", \
          "40.4221, 42.3781, 45.5867, 47.2594, 49.334, 52.0042, 55.5723, 60.4881, 67.3716, 77.0728, 90.7705, 137.479, 230.703", \
          "46.1385, 48.2872, 51.8303, 53.6419, 55.8364, 58.5873, 62.1978, 67.1245, 74.0043, 83.7017, 97.3957, 144.068, 237.328", \
          "53.7557, 56.1506, 60.1623, 62.1998, 64.6148, 67.5496, 71.2721, 76.2474, 83.1441, 92.8569, 106.575, 153.282, 246.495", \
          "66.1747, 68.9161, 73.717, 76.1725, 79.0422, 82.4271, 86.5151, 91.7034, 98.6958, 108.477, 122.301, 169.319, 262.736", \
          "80.4998, 83.5908, 89.2826, 92.2664, 95.7601, 99.8359, 104.628, 110.404, 117.737, 127.685, 141.682, 189.382, 283.746" \
          );
        }
        cell_fall (delay_template_12x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "12.837, 14.281, 16.7665, 18.2001, 20.0314, 22.4248, 25.5905, 29.8651, 35.7457, 43.9466, 55.4784, 94.734, 173.155", \
          "14.3149, 15.7303, 18.3254, 19.7538, 21.5865, 23.9807, 27.1482, 31.4262, 37.3083, 45.5119, 57.044, 96.301, 174.723", \
          "15.0045, 16.4178, 19.0068, 20.4348, 22.2675, 24.6627, 27.8316, 32.1103, 37.9935, 46.1982, 57.7312, 96.989, 175.411", \
          "17.5092, 18.93, 21.5199, 22.95, 24.7849, 27.1848, 30.3597, 34.6436, 40.5312, 48.738, 60.2735, 99.535, 177.959", \
          "22.2516, 23.784, 26.527, 28.0149, 29.9174, 32.3948, 35.647, 39.9775, 45.8867, 54.1013, 65.6393, 104.905, 183.336", \
          "28.8054, 30.5068, 33.486, 35.0549, 37.0317, 39.5774, 42.886, 47.2901, 53.2876, 61.6032, 73.2353, 112.504, 190.932", \
          "37.6066, 39.5504, 42.9339, 44.6754, 46.8125, 49.5062, 52.9323, 57.4131, 63.441, 71.7426, 83.3549, 122.825, 201.317", \
          "43.0758, 45.1492, 48.801, 50.6616, 52.9276, 55.7495, 59.2811, 63.8398, 69.9119, 78.2237, 89.821, 129.226, 207.878", \
          "49.513, 51.747, 55.653, 57.654, 60.0817, 63.0667, 66.747, 71.42, 77.567, 85.914, 97.516, 136.873, 215.496", \
          "58.458, 60.879, 65.164, 67.365, 70.03, 73.271, 77.203, 82.087, 88.384, 96.82, 108.461, 147.824, 226.381", \
          "74.195, 76.892, 81.779, 84.329, 87.403, 91.122, 95.566, 100.95, 107.66, 116.385, 128.21, 167.81, 246.489", \
          "94.71, 97.736, 103.298, 106.273, 109.882, 114.242, 119.421, 125.6, 133.082, 142.434, 154.702, 195.003, 274.457" \
          );
        }
        rise_transition (delay_template_12x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.13977, 5.61074, 9.26205, 11.7885, 15.3387, 20.4208, 27.6778, 38.0056, 52.7183, 73.6114, 103.25, 204.618, 407.452", \
          "4.01467, 5.64784, 9.272, 11.7632, 15.3392, 20.421, 27.6709, 38.0154, 52.7197, 73.6161, 103.248, 204.618, 407.452", \
          "3.98044, 5.64214, 9.28313, 11.7683, 15.3394, 20.4251, 27.6688, 38.0157, 52.7208, 73.6164, 103.248, 204.618, 407.451", \
          "4.34157, 5.80118, 9.43234, 11.8932, 15.4337, 20.4892, 27.7229, 38.0328, 52.73, 73.617, 103.252, 204.618, 407.453", \
          "4.86532, 6.35402, 9.90562, 12.3715, 15.8744, 20.9024, 28.0662, 38.3272, 52.9685, 73.7972, 103.362, 204.623, 407.453", \
          "6.03069, 7.45412, 10.7695, 13.0976, 16.4585, 21.3652, 28.4853, 38.7305, 53.3084, 74.0869, 103.626, 204.851, 407.511", \
          "7.7766, 9.3354, 12.4685, 14.59, 17.744, 22.3887, 29.2487, 39.2423, 53.6805, 74.3991, 103.917, 205.083, 407.778", \
          "8.8076, 10.5407, 13.7213, 15.784, 18.7886, 23.269, 29.9562, 39.7655, 54.0515, 74.628, 104.064, 205.22, 407.897", \
          "10.1602, 12.0117, 15.3208, 17.3336, 20.2103, 24.526, 30.9873, 40.5984, 54.6661, 75.0619, 104.349, 205.43, 408.046", \
          "11.9968, 14.0989, 17.734, 19.7953, 22.5702, 26.6354, 32.8075, 42.118, 55.902, 76.0126, 105.057, 205.794, 408.368", \
          "15.6265, 17.9533, 22.1822, 24.4543, 27.3034, 31.1676, 36.8946, 45.678, 58.9311, 78.5532, 107.157, 207.271, 409.46", \
          "20.607, 23.0686, 28.0873, 30.7947, 34.0348, 38.0766, 43.5641, 51.7318, 64.283, 83.266, 111.328, 210.725, 412.553" \
          );
        }
        fall_transition (delay_template_12x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.587, 5.887, 8.8874, 10.9168, 13.6927, 17.6016, 23.1533, 31.0388, 42.2813, 58.3349, 81.2049, 159.886, 317.85", \
          "4.5084, 5.9081, 8.9539, 10.9249, 13.7045, 17.6267, 23.1478, 31.0256, 42.284, 58.3338, 81.2054, 159.885, 317.849", \
          "4.4935, 5.905, 8.9692, 10.9202, 13.72, 17.632, 23.1562, 31.0275, 42.2861, 58.3351, 81.2055, 159.885, 317.849", \
          "4.7476, 6.0911, 9.0409, 11.0596, 13.7825, 17.6831, 23.2009, 31.0742, 42.3055, 58.3484, 81.2129, 159.887, 317.85", \
          "5.5768, 6.9705, 9.8581, 11.8315, 14.5519, 18.383, 23.7962, 31.5663, 42.6949, 58.6295, 81.3943, 159.92, 317.851", \
          "6.9638, 8.353, 11.1621, 13.0732, 15.6888, 19.3907, 24.732, 32.4193, 43.4622, 59.2843, 81.9399, 160.267, 317.956", \
          "8.9523, 10.4057, 13.311, 15.1431, 17.6618, 21.1952, 26.2939, 33.6956, 44.4772, 60.1034, 82.628, 160.709, 318.319", \
          "10.0808, 11.6688, 14.721, 16.5626, 19.037, 22.5095, 27.4887, 34.7192, 45.3064, 60.729, 83.048, 160.975, 318.493", \
          "11.501, 13.165, 16.373, 18.259, 20.752, 24.169, 29.003, 36.074, 46.441, 61.62, 83.709, 161.267, 318.693", \
          "13.495, 15.259, 18.705, 20.704, 23.253, 26.675, 31.408, 38.259, 48.345, 63.201, 84.942, 161.865, 319.03", \
          "17.239, 19.159, 22.96, 25.175, 27.908, 31.461, 36.186, 42.806, 52.485, 66.835, 88.033, 163.824, 320.069", \
          "22.544, 24.539, 28.819, 31.295, 34.368, 38.227, 43.18, 49.806, 59.185, 73.01, 93.602, 168.141, 323.213" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B * !C";
        cell_rise (delay_template_12x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "10.9864, 12.3837, 14.9523, 16.4519, 18.4101, 21.0202, 24.5709, 29.4795, 36.3481, 46.0191, 59.6706, 106.223, 199.287", \
          "12.6466, 14.0269, 16.5878, 18.0815, 20.0411, 22.6562, 26.2072, 31.1221, 37.9962, 47.6709, 61.3236, 107.878, 200.945", \
          "13.352, 14.7239, 17.2779, 18.7712, 20.7304, 23.3453, 26.8988, 31.8152, 38.6908, 48.3669, 62.0205, 108.578, 201.644", \
          "15.662, 17.0744, 19.6631, 21.1621, 23.1263, 25.7498, 29.3097, 34.2303, 41.1099, 50.7915, 64.4498, 111.012, 204.081", \
          "19.9403, 21.4413, 24.124, 25.6651, 27.6782, 30.3508, 33.9773, 38.9431, 45.8354, 55.5188, 69.1806, 115.748, 208.82", \
          "25.8254, 27.514, 30.4003, 32.0024, 34.053, 36.7424, 40.3666, 45.3443, 52.2894, 62.0524, 75.7789, 122.345, 215.416", \
          "33.6303, 35.6083, 38.9351, 40.6932, 42.8653, 45.6369, 49.2989, 54.2783, 61.1934, 70.9106, 84.6222, 131.371, 224.453", \
          "38.4066, 40.5514, 44.1719, 46.0613, 48.354, 51.217, 54.9335, 59.9363, 66.8528, 76.5556, 90.2468, 136.936, 230.147", \
          "43.8534, 46.1779, 50.1586, 52.22, 54.6809, 57.6884, 61.5029, 66.5577, 73.4935, 83.1996, 96.8857, 143.538, 236.778", \
          "51.1348, 53.6837, 58.1408, 60.4484, 63.1881, 66.4622, 70.4886, 75.6734, 82.6727, 92.4097, 106.122, 152.808, 245.998", \
          "63.0055, 65.8949, 71.1204, 73.864, 77.1095, 80.937, 85.4977, 91.0906, 98.3282, 108.198, 122.03, 169.024, 262.417", \
          "76.7869, 80.0003, 86.0714, 89.3385, 93.2233, 97.8038, 103.199, 109.617, 117.488, 127.722, 141.791, 189.464, 283.799" \
          );
        }
        cell_fall (delay_template_12x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "13.68, 14.955, 17.3107, 18.6635, 20.4105, 22.7059, 25.7821, 29.985, 35.8188, 43.9956, 55.5169, 94.762, 173.175", \
          "15.2742, 16.5388, 18.8813, 20.2327, 21.979, 24.2741, 27.3526, 31.5588, 37.3934, 45.5724, 57.0936, 96.341, 174.754", \
          "15.9584, 17.2257, 19.5642, 20.9143, 22.6607, 24.956, 28.0349, 32.2424, 38.0779, 46.2579, 57.78, 97.028, 175.442", \
          "18.536, 19.802, 22.1415, 23.4898, 25.2353, 27.5342, 30.6162, 34.8257, 40.6656, 48.8477, 60.3729, 99.624, 178.04", \
          "23.6028, 24.9486, 27.3872, 28.7854, 30.584, 32.9447, 36.0859, 40.3236, 46.173, 54.3566, 65.8823, 105.134, 183.551", \
          "30.5303, 32.0206, 34.6341, 36.0831, 37.9246, 40.3148, 43.482, 47.7728, 53.6936, 61.9693, 73.576, 112.816, 191.222", \
          "39.7922, 41.5277, 44.4719, 46.0458, 47.9983, 50.47, 53.6911, 58.0028, 63.9111, 72.1472, 83.7309, 123.174, 201.626", \
          "45.5044, 47.3832, 50.569, 52.2411, 54.2886, 56.8428, 60.1221, 64.4663, 70.3847, 78.6077, 90.169, 129.544, 208.156", \
          "52.178, 54.206, 57.658, 59.459, 61.6347, 64.3037, 67.674, 72.076, 78.021, 86.25, 97.799, 137.124, 215.71", \
          "61.415, 63.644, 67.48, 69.472, 71.849, 74.718, 78.259, 82.782, 88.798, 97.058, 108.62, 147.943, 226.465", \
          "77.58, 80.106, 84.564, 86.891, 89.646, 92.923, 96.867, 101.735, 107.992, 116.403, 128.072, 167.606, 246.253", \
          "98.502, 101.349, 106.556, 109.319, 112.595, 116.465, 121.05, 126.559, 133.359, 142.15, 154.086, 194.238, 273.669" \
          );
        }
        rise_transition (delay_template_12x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.40169, 6.03053, 9.65535, 12.1314, 15.6951, 20.732, 27.9335, 38.2035, 52.8424, 73.675, 103.258, 204.569, 407.397", \
          "4.48013, 5.98143, 9.66595, 12.1738, 15.6857, 20.7279, 27.9188, 38.2079, 52.8504, 73.6799, 103.256, 204.567, 407.397", \
          "4.49341, 6.01558, 9.67771, 12.1899, 15.6971, 20.7363, 27.9286, 38.2087, 52.8523, 73.6808, 103.258, 204.568, 407.398", \
          "4.76348, 6.33908, 9.87564, 12.343, 15.8476, 20.8361, 28.0097, 38.2591, 52.8742, 73.6929, 103.264, 204.573, 407.402", \
          "5.58162, 7.04531, 10.5407, 12.9982, 16.4434, 21.373, 28.4559, 38.6214, 53.1685, 73.9099, 103.409, 204.587, 407.403", \
          "6.93802, 8.40788, 11.6544, 13.9661, 17.2604, 22.0717, 29.0413, 39.1566, 53.6081, 74.2675, 103.711, 204.827, 407.472", \
          "8.6527, 10.4004, 13.7156, 15.8463, 18.9434, 23.4969, 30.1685, 39.9725, 54.2083, 74.734, 104.093, 205.07, 407.736", \
          "9.7112, 11.6164, 15.1517, 17.2506, 20.25, 24.6418, 31.1457, 40.7296, 54.7642, 75.0924, 104.32, 205.228, 407.853", \
          "11.0055, 13.0547, 16.8649, 19.046, 22.0013, 26.2174, 32.512, 41.8596, 55.6379, 75.7298, 104.736, 205.468, 408.006", \
          "12.8261, 15.1325, 19.3858, 21.6703, 24.6474, 28.7713, 34.8065, 43.8303, 57.2769, 77.0195, 105.686, 205.901, 408.335", \
          "16.3886, 18.933, 23.88, 26.503, 29.7583, 33.9095, 39.6654, 48.2318, 61.1164, 80.2828, 108.375, 207.591, 409.456", \
          "21.4223, 24.0571, 29.7316, 32.8498, 36.6017, 41.2004, 47.0899, 55.2985, 67.5647, 86.0583, 113.496, 211.539, 412.618" \
          );
        }
        fall_transition (delay_template_12x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.216, 5.455, 8.4118, 10.3656, 13.1635, 17.0566, 22.6526, 30.5938, 41.9331, 58.08, 81.0483, 159.889, 317.906", \
          "4.0747, 5.4285, 8.3921, 10.3975, 13.1535, 17.0926, 22.6481, 30.5977, 41.9242, 58.0756, 81.0503, 159.888, 317.906", \
          "4.1114, 5.447, 8.41, 10.396, 13.1668, 17.0954, 22.6436, 30.5955, 41.9279, 58.0776, 81.0498, 159.889, 317.905", \
          "4.2623, 5.5404, 8.4806, 10.4405, 13.2019, 17.0976, 22.6803, 30.6122, 41.9399, 58.0833, 81.0511, 159.889, 317.906", \
          "4.9467, 6.2633, 9.1498, 11.0484, 13.8194, 17.6313, 23.1334, 30.9906, 42.2303, 58.2923, 81.1731, 159.903, 317.906", \
          "6.2354, 7.4516, 10.167, 12.0485, 14.6426, 18.392, 23.8188, 31.6411, 42.8277, 58.8113, 81.6227, 160.208, 317.993", \
          "8.0787, 9.3461, 12.03, 13.753, 16.2196, 19.773, 24.9757, 32.5256, 43.5086, 59.3635, 82.125, 160.582, 318.353", \
          "9.1794, 10.6027, 13.298, 15.0361, 17.4015, 20.8514, 25.8778, 33.2714, 44.0914, 59.78, 82.386, 160.782, 318.522", \
          "10.568, 12.051, 14.849, 16.537, 18.9, 22.212, 27.11, 34.313, 44.924, 60.414, 82.835, 160.987, 318.707", \
          "12.555, 14.133, 17.11, 18.854, 21.156, 24.389, 29.093, 36.048, 46.373, 61.581, 83.729, 161.419, 319.012", \
          "16.216, 17.915, 21.215, 23.114, 25.521, 28.74, 33.223, 39.822, 49.696, 64.438, 86.12, 162.989, 319.948", \
          "21.401, 23.219, 26.988, 29.091, 31.759, 35.156, 39.674, 46.001, 55.375, 69.536, 90.675, 166.615, 322.873" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * C";
        cell_rise (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "12.6369, 13.9013, 16.3142, 17.757, 19.6644, 22.2318, 25.7619, 30.6651, 37.5405, 47.2225, 60.8875, 107.47, 200.563", \
          "14.224, 15.4923, 17.8938, 19.3262, 21.2297, 23.805, 27.3309, 32.2361, 39.1148, 48.8003, 62.4655, 109.048, 202.142", \
          "14.9094, 16.1769, 18.5756, 20.0043, 21.9094, 24.4835, 28.0091, 32.917, 39.7971, 49.4834, 63.1491, 109.732, 202.826", \
          "17.3984, 18.6737, 21.0738, 22.5106, 24.4121, 26.9815, 30.5144, 35.4247, 42.3076, 51.9964, 65.6662, 112.252, 205.347", \
          "22.0422, 23.3786, 25.8507, 27.3173, 29.2586, 31.8774, 35.4623, 40.3984, 47.2914, 56.9873, 70.661, 117.253, 210.35", \
          "28.4299, 29.9157, 32.5066, 33.9948, 35.9382, 38.546, 42.1162, 47.0727, 54.023, 63.8059, 77.5379, 124.139, 217.239", \
          "37.0043, 38.7736, 41.6876, 43.2582, 45.2571, 47.8833, 51.4437, 56.3705, 63.2774, 73.0107, 86.7471, 133.556, 226.675", \
          "48.4439, 50.5602, 54.0368, 55.8218, 57.9907, 60.7222, 64.3231, 69.2466, 76.1289, 85.8327, 99.5415, 146.258, 239.571", \
          "56.8572, 59.2036, 63.1123, 65.0999, 67.4637, 70.3521, 74.0409, 78.997, 85.8855, 95.5917, 109.308, 156.04, 249.309", \
          "71.3337, 74.0021, 78.6249, 80.9817, 83.7461, 87.0219, 91.0117, 96.1295, 103.081, 112.833, 126.623, 173.575, 266.986", \
          "89.6633, 92.6647, 98.1127, 100.945, 104.263, 108.144, 112.734, 118.322, 125.519, 135.385, 149.312, 196.82, 290.961" \
          );
        }
        cell_fall (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "13.63, 15.04, 17.4412, 18.8586, 20.6816, 23.0769, 26.2455, 30.5257, 36.4113, 44.6193, 56.1574, 95.431, 173.87", \
          "14.6856, 16.1148, 18.7372, 20.1531, 21.9745, 24.3715, 27.5427, 31.824, 37.7117, 45.9207, 57.4608, 96.736, 175.178", \
          "15.2479, 16.6661, 19.2851, 20.6995, 22.5217, 24.9184, 28.09, 32.3728, 38.2609, 46.4708, 58.0108, 97.286, 175.729", \
          "17.1256, 18.5989, 21.2545, 22.6764, 24.5067, 26.9108, 30.0878, 34.3755, 40.2664, 48.4784, 60.0192, 99.297, 177.742", \
          "20.541, 22.0471, 24.878, 26.4015, 28.3485, 30.8853, 34.2102, 38.6029, 44.5411, 52.7682, 64.3111, 103.587, 182.033", \
          "25.7843, 27.3362, 30.2298, 31.8275, 33.8537, 36.4638, 39.8475, 44.3312, 50.4107, 58.8132, 70.5504, 109.854, 188.286", \
          "32.9491, 34.7033, 37.8032, 39.4996, 41.6541, 44.4, 47.912, 52.4939, 58.6228, 67.0182, 78.7149, 118.354, 196.924", \
          "42.674, 44.706, 48.276, 50.187, 52.5352, 55.4727, 59.2117, 64.005, 70.293, 78.776, 90.49, 130.006, 208.777", \
          "49.828, 52.051, 55.989, 58.089, 60.629, 63.75, 67.672, 72.678, 79.153, 87.772, 99.569, 139.138, 217.836", \
          "61.798, 64.318, 68.873, 71.315, 74.247, 77.776, 82.083, 87.483, 94.394, 103.383, 115.472, 155.46, 234.356", \
          "76.293, 79.111, 84.372, 87.219, 90.651, 94.764, 99.706, 105.719, 113.262, 122.942, 135.615, 176.633, 256.592" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.17764, 5.6473, 9.3113, 11.8302, 15.3808, 20.4615, 27.7218, 38.0548, 52.7756, 73.6717, 103.31, 204.677, 407.511", \
          "4.04443, 5.68453, 9.30305, 11.7927, 15.3752, 20.4547, 27.7127, 38.0589, 52.7665, 73.6668, 103.301, 204.674, 407.508", \
          "3.99261, 5.67613, 9.3167, 11.7979, 15.3729, 20.4588, 27.7073, 38.0572, 52.766, 73.665, 103.299, 204.672, 407.507", \
          "4.28197, 5.81819, 9.3992, 11.8943, 15.434, 20.5059, 27.7453, 38.063, 52.7677, 73.6586, 103.296, 204.665, 407.502", \
          "4.8127, 6.3287, 9.88834, 12.3929, 15.8899, 20.911, 28.0874, 38.3632, 53.0087, 73.8388, 103.402, 204.671, 407.496", \
          "5.97717, 7.39443, 10.737, 13.0852, 16.4634, 21.3832, 28.5159, 38.7765, 53.3579, 74.1513, 103.7, 204.922, 407.562", \
          "7.6406, 9.2285, 12.3453, 14.5017, 17.6731, 22.3467, 29.2157, 39.2473, 53.7131, 74.4538, 103.995, 205.182, 407.87", \
          "9.9108, 11.7638, 15.0496, 17.0599, 19.9686, 24.2994, 30.7945, 40.4507, 54.5874, 75.0293, 104.362, 205.521, 408.174", \
          "11.7316, 13.7621, 17.3048, 19.3106, 22.0837, 26.2186, 32.4386, 41.7904, 55.6435, 75.8243, 104.944, 205.808, 408.473", \
          "15.1493, 17.3476, 21.4065, 23.6011, 26.3942, 30.2576, 36.0457, 44.9044, 58.2536, 77.9788, 106.68, 206.994, 409.356", \
          "19.8782, 22.2214, 26.9546, 29.468, 32.5616, 36.4932, 41.9523, 50.1951, 62.8892, 82.0178, 110.206, 209.838, 411.861" \
          );
        }
        fall_transition (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.43, 5.79, 8.8347, 10.8694, 13.6443, 17.5748, 23.1114, 31.0101, 42.2645, 58.3233, 81.2006, 159.884, 317.848", \
          "4.4199, 5.7774, 8.8125, 10.8794, 13.647, 17.5771, 23.1267, 31.0203, 42.2685, 58.3262, 81.2002, 159.884, 317.85", \
          "4.388, 5.8208, 8.8398, 10.8862, 13.6542, 17.5795, 23.1159, 31.014, 42.266, 58.3241, 81.2005, 159.884, 317.85", \
          "4.6711, 6.0863, 9.0725, 11.0411, 13.8075, 17.7037, 23.1968, 31.062, 42.3039, 58.3449, 81.212, 159.887, 317.849", \
          "4.9529, 6.4082, 9.7205, 11.7947, 14.6798, 18.5791, 24.0307, 31.7959, 42.921, 58.8269, 81.546, 159.951, 317.852", \
          "5.7295, 7.1716, 10.4605, 12.5474, 15.3772, 19.2995, 24.8289, 32.6655, 43.8264, 59.6817, 82.3128, 160.536, 318.073", \
          "7.3422, 8.7553, 11.9544, 14.0145, 16.7956, 20.6386, 26.0222, 33.718, 44.7074, 60.4793, 83.0953, 161.178, 318.653", \
          "9.666, 11.295, 14.484, 16.48, 19.2281, 22.982, 28.241, 35.69, 46.425, 61.893, 84.162, 161.836, 319.208", \
          "11.559, 13.252, 16.582, 18.611, 21.317, 25.082, 30.264, 37.588, 48.132, 63.385, 85.422, 162.517, 319.652", \
          "15, 16.838, 20.547, 22.681, 25.467, 29.215, 34.375, 41.585, 51.878, 66.818, 88.499, 164.772, 320.91", \
          "19.731, 21.637, 25.757, 28.163, 31.201, 35.118, 40.358, 47.622, 57.818, 72.484, 93.849, 169.554, 324.695" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !C";
        cell_rise (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "11.589, 12.9561, 15.5219, 17.018, 18.9772, 21.5884, 25.1342, 30.0427, 36.9107, 46.5802, 60.2289, 106.779, 199.841", \
          "12.8425, 14.2083, 16.7634, 18.2546, 20.2138, 22.8297, 26.3802, 31.2911, 38.1619, 47.8349, 61.4857, 108.037, 201.101", \
          "13.3679, 14.7256, 17.2764, 18.7699, 20.7287, 23.3423, 26.8934, 31.8067, 38.679, 48.3517, 62.0027, 108.556, 201.62", \
          "14.9108, 16.3603, 19.0174, 20.5401, 22.516, 25.1377, 28.7028, 33.6211, 40.4968, 50.1715, 63.8258, 110.382, 203.447", \
          "18.0953, 19.5685, 22.3089, 23.8903, 25.9407, 28.6603, 32.336, 37.364, 44.2757, 53.9615, 67.6195, 114.181, 207.249", \
          "22.8906, 24.4271, 27.2801, 28.9175, 31.0151, 33.7615, 37.443, 42.4799, 49.4833, 59.3113, 73.1139, 119.689, 212.758", \
          "29.1529, 30.9478, 34.0473, 35.7858, 38.0029, 40.8468, 44.5908, 49.6542, 56.6447, 66.4287, 80.2061, 127.099, 220.229", \
          "36.965, 39.1311, 42.829, 44.7762, 47.1789, 50.2356, 54.1629, 59.3465, 66.4032, 76.2118, 89.984, 136.78, 230.173", \
          "42.2996, 44.71, 48.8898, 51.063, 53.6767, 56.9062, 61.0311, 66.3757, 73.5419, 83.4267, 97.2589, 144.134, 237.475", \
          "50.351, 53.1047, 58.0553, 60.6541, 63.7384, 67.4203, 71.9268, 77.6724, 85.1444, 95.2458, 109.281, 156.609, 250.237", \
          "58.2732, 61.3491, 67.1205, 70.2175, 73.9046, 78.2713, 83.4674, 89.8077, 97.8918, 108.45, 122.845, 171.093, 265.904" \
          );
        }
        cell_fall (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "14.95, 16.235, 18.5933, 19.9515, 21.7051, 24.0053, 27.0866, 31.2958, 37.1349, 45.3197, 56.8481, 96.11, 174.542", \
          "16.4178, 17.6874, 20.0401, 21.3965, 23.1462, 25.4475, 28.5302, 32.7402, 38.5802, 46.7643, 58.2919, 97.553, 175.983", \
          "17.0703, 18.3381, 20.6854, 22.04, 23.7896, 26.0899, 29.1733, 33.3844, 39.2248, 47.4097, 58.9371, 98.198, 176.628", \
          "19.5846, 20.8529, 23.1958, 24.5459, 26.2942, 28.5958, 31.6811, 35.8943, 41.7387, 49.9255, 61.456, 100.718, 179.148", \
          "24.741, 26.0827, 28.5313, 29.929, 31.7316, 34.0959, 37.2312, 41.4702, 47.3269, 55.5191, 67.0524, 106.317, 184.747", \
          "31.8465, 33.3379, 35.945, 37.392, 39.2361, 41.6288, 44.8018, 49.1017, 55.0357, 63.3279, 74.9429, 114.21, 192.634", \
          "41.4805, 43.2094, 46.1409, 47.7136, 49.6573, 52.1274, 55.3497, 59.6652, 65.584, 73.8357, 85.4379, 124.928, 203.415", \
          "54.593, 56.612, 60.033, 61.816, 63.9704, 66.6197, 69.9757, 74.371, 80.317, 88.553, 100.119, 139.493, 218.14", \
          "64.631, 66.839, 70.607, 72.561, 74.898, 77.724, 81.228, 85.725, 91.726, 99.983, 111.552, 150.917, 229.507", \
          "82.807, 85.292, 89.619, 91.869, 94.539, 97.722, 101.574, 106.361, 112.558, 120.931, 132.576, 172.088, 250.774", \
          "107.686, 110.471, 115.49, 118.127, 121.252, 124.947, 129.352, 134.676, 141.314, 149.983, 161.836, 201.849, 281.153" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.31389, 5.83055, 9.57387, 12.0912, 15.6251, 20.6843, 27.8898, 38.1885, 52.8401, 73.6748, 103.255, 204.568, 407.399", \
          "4.28511, 5.84418, 9.5778, 12.0755, 15.6458, 20.685, 27.9015, 38.1911, 52.836, 73.6732, 103.254, 204.571, 407.397", \
          "4.32327, 5.84578, 9.59303, 12.1154, 15.6423, 20.6938, 27.8991, 38.1903, 52.8414, 73.6751, 103.256, 204.571, 407.403", \
          "4.46197, 6.24756, 9.92789, 12.3889, 15.8995, 20.8877, 28.0432, 38.2729, 52.8899, 73.6992, 103.268, 204.572, 407.403", \
          "4.72572, 6.5263, 10.3681, 12.8977, 16.4866, 21.5093, 28.6208, 38.8115, 53.3478, 74.0707, 103.534, 204.607, 407.403", \
          "5.50772, 7.28411, 11.0704, 13.5195, 17.0153, 22.0075, 29.1366, 39.3525, 53.8824, 74.5496, 103.973, 205.016, 407.552", \
          "7.0805, 8.8055, 12.5211, 14.8983, 18.2786, 23.0903, 30.0466, 40.0489, 54.4254, 75.031, 104.459, 205.387, 407.967", \
          "9.4063, 11.4346, 15.2054, 17.5783, 20.8134, 25.4119, 32.0351, 41.7285, 55.7866, 76.0668, 105.143, 205.91, 408.371", \
          "11.2648, 13.4911, 17.5557, 19.9214, 23.1382, 27.6172, 34.06, 43.5048, 57.3031, 77.3479, 106.188, 206.426, 408.809", \
          "14.6472, 17.1014, 21.8134, 24.3759, 27.675, 32.1495, 38.3912, 47.4673, 60.8614, 80.492, 108.968, 208.408, 410.156", \
          "19.2516, 21.8602, 27.2809, 30.2533, 33.9221, 38.5688, 44.8737, 53.7077, 66.6687, 85.8335, 113.915, 212.821, 413.848" \
          );
        }
        fall_transition (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.226, 5.504, 8.4464, 10.4127, 13.1931, 17.1089, 22.6714, 30.6227, 41.9705, 58.1244, 81.0994, 159.947, 317.969", \
          "4.1704, 5.491, 8.4434, 10.4238, 13.1677, 17.1069, 22.6815, 30.6295, 41.9585, 58.1149, 81.0939, 159.941, 317.962", \
          "4.1309, 5.4548, 8.4319, 10.4265, 13.1697, 17.1146, 22.6772, 30.6273, 41.9532, 58.1118, 81.0917, 159.938, 317.961", \
          "4.2521, 5.5386, 8.4789, 10.4377, 13.2159, 17.1056, 22.6928, 30.6288, 41.9657, 58.1141, 81.0847, 159.932, 317.954", \
          "5.0216, 6.2695, 9.1312, 11.0516, 13.7889, 17.6432, 23.1367, 30.992, 42.2429, 58.3151, 81.1986, 159.947, 317.952", \
          "6.1028, 7.3657, 10.135, 12.0004, 14.6341, 18.3998, 23.8392, 31.6511, 42.8629, 58.8619, 81.6892, 160.28, 318.049", \
          "8.0057, 9.3068, 11.92, 13.699, 16.152, 19.731, 24.918, 32.5102, 43.517, 59.4011, 82.19, 160.685, 318.459", \
          "10.417, 11.853, 14.655, 16.338, 18.6803, 22.047, 26.928, 34.178, 44.838, 60.372, 82.836, 161.081, 318.851", \
          "12.315, 13.857, 16.757, 18.477, 20.781, 24.015, 28.745, 35.743, 46.12, 61.4, 83.621, 161.453, 319.15", \
          "15.739, 17.362, 20.534, 22.365, 24.728, 27.912, 32.429, 39.077, 49.039, 63.881, 85.67, 162.771, 319.937", \
          "20.605, 22.347, 25.856, 27.883, 30.404, 33.703, 38.144, 44.488, 53.965, 68.265, 89.552, 165.802, 322.36" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * B";
        cell_rise (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "11.812, 13.0775, 15.4883, 16.9219, 18.8238, 21.388, 24.9117, 29.8141, 36.6904, 46.3748, 60.0411, 106.628, 199.724", \
          "13.121, 14.3892, 16.7904, 18.2186, 20.1207, 22.6895, 26.2103, 31.1146, 37.9925, 47.6782, 61.3447, 107.93, 201.027", \
          "13.6671, 14.9282, 17.3303, 18.7609, 20.6621, 23.2276, 26.7521, 31.6562, 38.5339, 48.2192, 61.8855, 108.472, 201.568", \
          "15.5203, 16.8078, 19.2357, 20.678, 22.5839, 25.1507, 28.6826, 33.5893, 40.4692, 50.1559, 63.8248, 110.412, 203.509", \
          "19.2791, 20.6458, 23.153, 24.6214, 26.5565, 29.1618, 32.7202, 37.6516, 44.5424, 54.2366, 67.9096, 114.501, 207.6", \
          "24.758, 26.2483, 28.9111, 30.4302, 32.4078, 35.0391, 38.6089, 43.551, 50.4633, 60.187, 73.8901, 120.49, 213.59", \
          "32.0871, 33.8441, 36.8165, 38.4419, 40.5066, 43.2018, 46.8131, 51.7704, 58.6829, 68.3998, 82.0984, 128.759, 221.872", \
          "41.6609, 43.7835, 47.3161, 49.1631, 51.4208, 54.2647, 57.9789, 62.998, 69.9431, 79.6797, 93.3934, 140.054, 233.219", \
          "48.5442, 50.9022, 54.8783, 56.9284, 59.3876, 62.4059, 66.2499, 71.3537, 78.3527, 88.1316, 101.891, 148.63, 241.809", \
          "59.7974, 62.5256, 67.2534, 69.6858, 72.5621, 75.99, 80.1801, 85.5252, 92.6819, 102.587, 116.49, 163.583, 257.011", \
          "72.9414, 76.029, 81.5977, 84.5109, 87.9425, 91.9855, 96.7923, 102.66, 110.174, 120.323, 134.473, 182.321, 276.688" \
          );
        }
        cell_fall (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "14.143, 15.416, 17.6841, 19.0215, 20.7578, 23.056, 26.1373, 30.3486, 36.1897, 44.3772, 55.9079, 95.175, 173.609", \
          "15.4378, 16.7193, 19.1106, 20.4462, 22.1789, 24.4803, 27.5642, 31.7769, 37.6209, 45.8095, 57.3421, 96.613, 175.051", \
          "16.0263, 17.3065, 19.6924, 21.027, 22.7606, 25.0611, 28.1461, 32.3602, 38.2046, 46.3942, 57.9269, 97.199, 175.638", \
          "18.1326, 19.4204, 21.811, 23.1457, 24.8802, 27.1838, 30.2721, 34.4894, 40.3366, 48.5287, 60.0637, 99.339, 177.782", \
          "22.2931, 23.6794, 26.1917, 27.5763, 29.3608, 31.7163, 34.8514, 39.0992, 44.962, 53.1606, 64.7002, 103.982, 182.43", \
          "28.2249, 29.7492, 32.4531, 33.9189, 35.7866, 38.2175, 41.4169, 45.7213, 51.6321, 59.8728, 71.4515, 110.735, 189.178", \
          "36.3427, 38.0819, 41.1008, 42.7213, 44.7352, 47.2947, 50.6032, 54.989, 60.9452, 69.1968, 80.7659, 120.105, 198.555", \
          "47.563, 49.591, 53.086, 54.936, 57.1852, 59.9677, 63.4727, 68.017, 74.084, 82.394, 93.983, 133.298, 211.771", \
          "56.072, 58.297, 62.152, 64.183, 66.629, 69.611, 73.308, 78.014, 84.203, 92.598, 104.24, 143.615, 222.091", \
          "71.052, 73.582, 78.033, 80.381, 83.189, 86.559, 90.649, 95.722, 102.219, 110.852, 122.681, 162.366, 241.048", \
          "90.642, 93.503, 98.659, 101.404, 104.679, 108.591, 113.276, 118.956, 126.012, 135.108, 147.318, 187.774, 267.31" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.14505, 5.63387, 9.32304, 11.8256, 15.3826, 20.4623, 27.7147, 38.0564, 52.7739, 73.6697, 103.305, 204.674, 407.51", \
          "4.01329, 5.66737, 9.31698, 11.796, 15.3686, 20.4596, 27.7042, 38.0559, 52.7649, 73.6625, 103.296, 204.669, 407.504", \
          "4.12166, 5.62931, 9.32929, 11.8265, 15.3826, 20.4609, 27.707, 38.0504, 52.7653, 73.6607, 103.296, 204.666, 407.504", \
          "4.25189, 5.83521, 9.43984, 11.9296, 15.4732, 20.5296, 27.7667, 38.0784, 52.7823, 73.6673, 103.299, 204.664, 407.501", \
          "4.70204, 6.2571, 9.81333, 12.3216, 15.8375, 20.8354, 28.0215, 38.293, 52.9366, 73.785, 103.378, 204.681, 407.502", \
          "5.53425, 7.07083, 10.5587, 12.9573, 16.4018, 21.3289, 28.433, 38.6235, 53.2121, 73.9879, 103.533, 204.794, 407.552", \
          "6.9888, 8.6336, 12.0354, 14.3158, 17.6006, 22.3378, 29.2482, 39.2636, 53.6748, 74.3371, 103.792, 204.941, 407.678", \
          "9.0987, 11.0203, 14.5759, 16.7614, 19.8359, 24.3275, 30.9428, 40.6368, 54.7599, 75.1412, 104.377, 205.288, 407.895", \
          "10.7592, 12.9026, 16.685, 18.8732, 21.8582, 26.2062, 32.6049, 42.076, 55.9576, 76.1164, 105.145, 205.748, 408.212", \
          "13.827, 16.208, 20.5677, 22.9471, 26.0003, 30.1677, 36.2442, 45.3073, 58.7853, 78.5491, 107.216, 207.268, 409.338", \
          "17.9204, 20.5305, 25.6227, 28.3488, 31.6888, 35.984, 41.8652, 50.5201, 63.5054, 82.8144, 111.095, 210.61, 412.328" \
          );
        }
        fall_transition (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.118, 5.444, 8.4091, 10.3812, 13.1671, 17.0874, 22.6442, 30.5896, 41.9306, 58.0792, 81.0489, 159.888, 317.906", \
          "4.1403, 5.4561, 8.4171, 10.3998, 13.1457, 17.0845, 22.6595, 30.6025, 41.9281, 58.077, 81.0507, 159.89, 317.905", \
          "4.0784, 5.4283, 8.4019, 10.4025, 13.1531, 17.0948, 22.6528, 30.6006, 41.9221, 58.0754, 81.051, 159.889, 317.905", \
          "4.204, 5.471, 8.4608, 10.4553, 13.2005, 17.1287, 22.6768, 30.617, 41.9323, 58.0818, 81.0543, 159.89, 317.906", \
          "4.7401, 6.0034, 9.0258, 10.9615, 13.7124, 17.5614, 23.0613, 30.9314, 42.1829, 58.2618, 81.1684, 159.918, 317.913", \
          "5.6808, 7.0653, 9.9627, 11.8925, 14.5696, 18.3662, 23.7752, 31.5705, 42.725, 58.6926, 81.4991, 160.1, 317.985", \
          "7.1886, 8.6266, 11.5668, 13.4345, 16.0419, 19.7423, 25.0253, 32.6125, 43.582, 59.3731, 82.0317, 160.382, 318.169", \
          "9.379, 10.945, 14.036, 15.909, 18.457, 22.0231, 27.118, 34.457, 45.141, 60.633, 82.987, 160.892, 318.456", \
          "11.052, 12.741, 15.957, 17.878, 20.469, 23.987, 28.969, 36.149, 46.621, 61.888, 84.004, 161.48, 318.796", \
          "14.175, 15.972, 19.549, 21.614, 24.266, 27.779, 32.662, 39.642, 49.814, 64.733, 86.478, 163.222, 319.91", \
          "18.429, 20.421, 24.39, 26.656, 29.516, 33.231, 38.161, 45.019, 54.926, 69.487, 90.877, 166.92, 322.927" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !B";
        cell_rise (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "11.8305, 13.0908, 15.4953, 16.9255, 18.823, 21.3816, 24.8987, 29.7932, 36.6613, 46.337, 59.995, 106.564, 199.643", \
          "13.1734, 14.4371, 16.8317, 18.2566, 20.1553, 22.72, 26.2347, 31.1327, 38.0037, 47.6822, 61.3411, 107.911, 200.992", \
          "13.7247, 14.9822, 17.3792, 18.8063, 20.7043, 23.2661, 26.7846, 31.6825, 38.5536, 48.2319, 61.891, 108.463, 201.543", \
          "15.5901, 16.8734, 19.2988, 20.7376, 22.6408, 25.2047, 28.7305, 33.6315, 40.5053, 50.1856, 63.8477, 110.422, 203.503", \
          "19.349, 20.7149, 23.2218, 24.6908, 26.6261, 29.2282, 32.7841, 37.7117, 44.5971, 54.2849, 67.9518, 114.531, 207.616", \
          "24.7932, 26.2885, 28.9601, 30.482, 32.462, 35.0948, 38.6646, 43.6032, 50.5123, 60.232, 73.931, 120.519, 213.606", \
          "31.9979, 33.7696, 36.7672, 38.4034, 40.4777, 43.1799, 46.795, 51.7527, 58.663, 68.3761, 82.0705, 128.724, 221.824", \
          "41.3203, 43.4645, 47.0536, 48.9256, 51.2081, 54.0733, 57.8042, 62.831, 69.778, 79.5118, 93.2203, 139.87, 233.024", \
          "48.0452, 50.4315, 54.4719, 56.5569, 59.0555, 62.1106, 65.9843, 71.1048, 78.1114, 87.891, 101.645, 148.372, 241.536", \
          "59.0991, 61.855, 66.6606, 69.1441, 72.0764, 75.5668, 79.8154, 85.204, 92.3831, 102.295, 116.196, 163.279, 256.69", \
          "72.0363, 75.1552, 80.8075, 83.7767, 87.2829, 91.4107, 96.308, 102.26, 109.834, 120.01, 134.164, 182.006, 276.359" \
          );
        }
        cell_fall (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "14.193, 15.467, 17.766, 19.1102, 20.8516, 23.1503, 26.2333, 30.4471, 36.2914, 44.4826, 56.0175, 95.294, 173.74", \
          "15.4991, 16.7793, 19.1588, 20.5013, 22.2395, 24.5412, 27.6256, 31.8392, 37.685, 45.876, 57.4116, 96.688, 175.135", \
          "16.0806, 17.3581, 19.7327, 21.0746, 22.8135, 25.1145, 28.1998, 32.4148, 38.261, 46.4528, 57.9883, 97.266, 175.712", \
          "18.1727, 19.4562, 21.8337, 23.1761, 24.9163, 27.2199, 30.3082, 34.526, 40.3746, 48.5683, 60.1052, 99.385, 177.832", \
          "22.3409, 23.7201, 26.214, 27.6054, 29.3944, 31.747, 34.8796, 39.1257, 44.9886, 53.1881, 64.729, 104.013, 182.463", \
          "28.3291, 29.8419, 32.5247, 33.993, 35.8623, 38.2866, 41.48, 45.7806, 51.689, 59.928, 71.5053, 110.789, 189.234", \
          "36.6133, 38.3342, 41.323, 42.9355, 44.942, 47.4888, 50.7851, 55.1618, 61.113, 69.3628, 80.9329, 120.272, 198.725", \
          "48.061, 50.074, 53.523, 55.351, 57.5782, 60.3327, 63.8147, 68.339, 74.393, 82.697, 94.288, 133.614, 212.097", \
          "56.692, 58.904, 62.711, 64.714, 67.133, 70.075, 73.732, 78.405, 84.572, 92.954, 104.596, 143.983, 222.474", \
          "71.875, 74.391, 78.785, 81.095, 83.854, 87.17, 91.201, 96.217, 102.667, 111.271, 123.089, 162.781, 241.483", \
          "91.699, 94.542, 99.638, 102.338, 105.556, 109.395, 113.994, 119.586, 126.561, 135.597, 147.775, 188.222, 267.772" \
          );
        }
        rise_transition (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.10209, 5.5991, 9.28665, 11.7852, 15.3435, 20.421, 27.6699, 38.0079, 52.7229, 73.6158, 103.25, 204.617, 407.453", \
          "3.96711, 5.6402, 9.27889, 11.7634, 15.3343, 20.4232, 27.6668, 38.0154, 52.7214, 73.6166, 103.248, 204.618, 407.453", \
          "4.06216, 5.58972, 9.29658, 11.7859, 15.3471, 20.4268, 27.6707, 38.012, 52.7235, 73.6166, 103.25, 204.617, 407.453", \
          "4.2082, 5.7965, 9.40961, 11.903, 15.4359, 20.4979, 27.7308, 38.0414, 52.7443, 73.6272, 103.256, 204.619, 407.454", \
          "4.69907, 6.23988, 9.80843, 12.299, 15.8189, 20.8183, 27.9997, 38.2649, 52.9047, 73.7502, 103.342, 204.64, 407.459", \
          "5.51631, 7.0782, 10.5521, 12.9575, 16.4013, 21.3228, 28.424, 38.6085, 53.1935, 73.9636, 103.504, 204.758, 407.512", \
          "7.0029, 8.6507, 12.0733, 14.3708, 17.6504, 22.3786, 29.2725, 39.2781, 53.6764, 74.3275, 103.773, 204.91, 407.642", \
          "9.1754, 11.1338, 14.6882, 16.9, 19.994, 24.4637, 31.0613, 40.7221, 54.8139, 75.1749, 104.379, 205.26, 407.859", \
          "10.8238, 12.9596, 16.8478, 19.1006, 22.1138, 26.4308, 32.808, 42.2337, 56.0803, 76.1902, 105.179, 205.726, 408.173", \
          "13.8907, 16.3829, 20.8449, 23.2545, 26.3362, 30.5324, 36.5999, 45.6191, 59.0345, 78.7381, 107.334, 207.272, 409.298", \
          "18.0821, 20.7293, 25.945, 28.7258, 32.1585, 36.4992, 42.4084, 51.0266, 63.963, 83.186, 111.359, 210.685, 412.304" \
          );
        }
        fall_transition (delay_template_11x13) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.5755, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04, 46.08, 92.16");
          values ( \
          "4.137, 5.468, 8.429, 10.4137, 13.1871, 17.1173, 22.6696, 30.6257, 41.9614, 58.1156, 81.0938, 159.941, 317.962", \
          "4.2068, 5.5075, 8.4516, 10.4241, 13.1743, 17.1044, 22.6864, 30.6295, 41.9603, 58.1115, 81.088, 159.935, 317.957", \
          "4.1334, 5.464, 8.4422, 10.4306, 13.1706, 17.1178, 22.6813, 30.6287, 41.9523, 58.1095, 81.0876, 159.933, 317.955", \
          "4.2586, 5.4989, 8.4947, 10.4804, 13.2184, 17.1504, 22.7025, 30.6432, 41.961, 58.1137, 81.0888, 159.931, 317.952", \
          "4.7655, 6.0358, 9.0451, 10.9692, 13.7256, 17.5687, 23.072, 30.9451, 42.2011, 58.2852, 81.1968, 159.956, 317.956", \
          "5.7189, 7.079, 9.9505, 11.8893, 14.5559, 18.3561, 23.7643, 31.563, 42.7254, 58.7001, 81.5142, 160.132, 318.026", \
          "7.1215, 8.6064, 11.5028, 13.3976, 15.993, 19.6765, 24.9687, 32.5585, 43.5454, 59.3514, 82.0244, 160.402, 318.204", \
          "9.289, 10.847, 13.91, 15.782, 18.309, 21.8738, 26.959, 34.312, 45.035, 60.549, 82.935, 160.899, 318.488", \
          "10.992, 12.638, 15.851, 17.745, 20.264, 23.773, 28.732, 35.93, 46.44, 61.74, 83.914, 161.47, 318.828", \
          "14.085, 15.872, 19.35, 21.346, 23.953, 27.462, 32.315, 39.296, 49.495, 64.464, 86.28, 163.16, 319.938", \
          "18.258, 20.242, 24.118, 26.316, 29.141, 32.784, 37.659, 44.506, 54.426, 69.044, 90.514, 166.75, 322.915" \
          );
        }
      }
    }
  }
}
