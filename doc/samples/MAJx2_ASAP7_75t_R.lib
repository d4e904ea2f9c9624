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
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
    index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_11x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
    index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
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
        cell_rise (delay_template_11x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.5718, 12.8294, 15.2278, 18.564, 24.6431, 36.4049, 59.7384, 106.306, 199.384", \
          "13.2409, 14.5027, 16.8934, 20.2165, 26.3012, 38.0715, 61.4098, 107.979, 201.059", \
          "13.9537, 15.213, 17.5997, 20.9215, 27.006, 38.7803, 62.1207, 108.692, 201.772", \
          "16.4168, 17.6942, 20.0961, 23.4271, 29.5156, 41.2949, 64.6427, 111.218, 204.301", \
          "20.9596, 22.295, 24.764, 28.1592, 34.347, 46.1631, 69.5158, 116.097, 209.183", \
          "27.1732, 28.6737, 31.2661, 34.6925, 40.8535, 52.7323, 76.2218, 122.801, 215.887", \
          "35.4073, 37.1897, 40.1306, 43.71, 49.8916, 61.702, 85.1406, 131.905, 224.998", \
          "40.4221, 42.3781, 45.5867, 49.3341, 55.5723, 67.3717, 90.7705, 137.479, 230.703", \
          "46.1385, 48.2872, 51.8303, 55.8364, 62.1979, 74.0043, 97.3957, 144.068, 237.328", \
          "53.7556, 56.1506, 60.1622, 64.6148, 71.272, 83.1441, 106.575, 153.282, 246.495", \
          "54.9897, 57.4164, 61.5038, 66.0382, 72.7575, 84.6485, 108.089, 154.814, 248.028" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "12.837, 14.2812, 16.7665, 20.0314, 25.5905, 35.7456, 55.4784, 94.7339, 173.155", \
          "14.3149, 15.7303, 18.3254, 21.5864, 27.1482, 37.3083, 57.0439, 96.3014, 174.723", \
          "15.0045, 16.4178, 19.0068, 22.2675, 27.8316, 37.9935, 57.7312, 96.9893, 175.411", \
          "17.5092, 18.9299, 21.5199, 24.7849, 30.3597, 40.5312, 60.2735, 99.5351, 177.96", \
          "22.2516, 23.784, 26.527, 29.9175, 35.647, 45.8867, 65.6393, 104.905, 183.335", \
          "28.8054, 30.5069, 33.486, 37.0318, 42.886, 53.2876, 73.2354, 112.504, 190.932", \
          "37.6066, 39.5503, 42.9339, 46.8124, 52.9323, 63.4409, 83.3548, 122.825, 201.316", \
          "43.0758, 45.1492, 48.8007, 52.9277, 59.2812, 69.912, 89.8206, 129.226, 207.878", \
          "49.5123, 51.7471, 55.6532, 60.0821, 66.7463, 77.5668, 97.5157, 136.872, 215.496", \
          "58.4571, 60.8781, 65.1636, 70.0292, 77.2023, 88.3835, 108.46, 147.823, 226.381", \
          "59.9368, 62.4004, 66.737, 71.6771, 78.9429, 90.1981, 110.306, 149.677, 228.232" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.13977, 5.61074, 9.26205, 15.3387, 27.6778, 52.7183, 103.25, 204.618, 407.451", \
          "4.01467, 5.64784, 9.272, 15.3392, 27.6709, 52.7197, 103.248, 204.618, 407.452", \
          "3.98045, 5.64214, 9.28313, 15.3394, 27.6688, 52.7208, 103.248, 204.618, 407.451", \
          "4.34157, 5.80118, 9.43234, 15.4337, 27.7229, 52.73, 103.252, 204.618, 407.453", \
          "4.86532, 6.35402, 9.90562, 15.8743, 28.0661, 52.9685, 103.362, 204.623, 407.453", \
          "6.03069, 7.45412, 10.7695, 16.4585, 28.4853, 53.3084, 103.626, 204.851, 407.511", \
          "7.77658, 9.33544, 12.4686, 17.744, 29.2487, 53.6805, 103.917, 205.083, 407.777", \
          "8.80764, 10.5407, 13.7213, 18.7886, 29.9562, 54.0515, 104.064, 205.22, 407.897", \
          "10.1602, 12.0117, 15.3208, 20.2103, 30.9873, 54.6661, 104.349, 205.43, 408.046", \
          "11.9968, 14.099, 17.734, 22.5702, 32.8074, 55.902, 105.057, 205.794, 408.368", \
          "12.3923, 14.4698, 18.1519, 22.9674, 33.1622, 56.1353, 105.209, 205.887, 408.441" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.58707, 5.88712, 8.88745, 13.6927, 23.1533, 42.2814, 81.2049, 159.885, 317.85", \
          "4.50843, 5.9081, 8.95393, 13.7045, 23.1478, 42.284, 81.2054, 159.885, 317.849", \
          "4.49352, 5.90502, 8.96917, 13.72, 23.1562, 42.286, 81.2055, 159.885, 317.849", \
          "4.74758, 6.09105, 9.04091, 13.7825, 23.2008, 42.3055, 81.2129, 159.887, 317.85", \
          "5.57683, 6.97044, 9.85813, 14.5518, 23.7962, 42.6949, 81.3943, 159.92, 317.851", \
          "6.96381, 8.35298, 11.162, 15.6888, 24.732, 43.4622, 81.9399, 160.267, 317.956", \
          "8.95236, 10.4057, 13.3111, 17.6619, 26.2939, 44.4772, 82.628, 160.709, 318.32", \
          "10.0807, 11.6689, 14.7212, 19.037, 27.4887, 45.3064, 83.0478, 160.974, 318.493", \
          "11.5009, 13.1654, 16.3732, 20.7522, 29.0033, 46.4403, 83.7091, 161.267, 318.693", \
          "13.495, 15.2592, 18.7055, 23.2531, 31.408, 48.3443, 84.9412, 161.865, 319.031", \
          "13.8275, 15.615, 19.1272, 23.6848, 31.8273, 48.6904, 85.1846, 161.997, 319.093" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B * !C";
        cell_rise (delay_template_11x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "10.9864, 12.3837, 14.9523, 18.4101, 24.5709, 36.3481, 59.6706, 106.223, 199.287", \
          "12.6466, 14.0269, 16.5878, 20.0411, 26.2072, 37.9962, 61.3236, 107.878, 200.945", \
          "13.352, 14.7239, 17.2779, 20.7304, 26.8988, 38.6908, 62.0205, 108.578, 201.644", \
          "15.662, 17.0744, 19.6631, 23.1263, 29.3097, 41.1099, 64.4498, 111.012, 204.081", \
          "19.9403, 21.4413, 24.124, 27.6782, 33.9773, 45.8354, 69.1806, 115.748, 208.82", \
          "25.8254, 27.514, 30.4003, 34.053, 40.3666, 52.2894, 75.779, 122.346, 215.416", \
          "33.6303, 35.6083, 38.9351, 42.8652, 49.2989, 61.1934, 84.6222, 131.371, 224.453", \
          "38.4067, 40.5514, 44.172, 48.354, 54.9335, 66.8528, 90.2469, 136.936, 230.147", \
          "43.8534, 46.1779, 50.1586, 54.6809, 61.5029, 73.4935, 96.8858, 143.538, 236.778", \
          "51.1348, 53.6836, 58.1408, 63.1881, 70.4886, 82.6727, 106.122, 152.808, 245.998", \
          "52.3141, 54.8979, 59.4272, 64.5627, 71.9562, 84.1838, 107.651, 154.353, 247.544" \
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "13.68, 14.9549, 17.3107, 20.4105, 25.7821, 35.8188, 55.5169, 94.7623, 173.175", \
          "15.2742, 16.5388, 18.8812, 21.9789, 27.3526, 37.3934, 57.0936, 96.3409, 174.755", \
          "15.9583, 17.2257, 19.5642, 22.6607, 28.0349, 38.0779, 57.78, 97.0279, 175.442", \
          "18.5359, 19.802, 22.1414, 25.2353, 30.6161, 40.6656, 60.3728, 99.6239, 178.04", \
          "23.6029, 24.9486, 27.3872, 30.584, 36.0859, 46.173, 65.8823, 105.134, 183.551", \
          "30.5303, 32.0206, 34.6341, 37.9246, 43.482, 53.6937, 73.5761, 112.816, 191.223", \
          "39.7921, 41.5277, 44.4718, 47.9983, 53.6911, 63.9111, 83.7305, 123.174, 201.626", \
          "45.5044, 47.3833, 50.5692, 54.2887, 60.1222, 70.3848, 90.1685, 129.544, 208.155", \
          "52.1774, 54.2055, 57.6577, 61.6344, 67.6734, 78.0207, 97.7989, 137.124, 215.71", \
          "61.415, 63.6436, 67.4795, 71.8489, 78.2584, 88.7973, 108.62, 147.943, 226.465", \
          "62.9486, 65.2124, 69.1082, 73.5415, 80.0218, 90.6039, 110.44, 149.771, 228.29" \
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.40169, 6.03053, 9.65535, 15.695, 27.9335, 52.8424, 103.258, 204.569, 407.397", \
          "4.48013, 5.98143, 9.66595, 15.6857, 27.9188, 52.8505, 103.256, 204.567, 407.397", \
          "4.49341, 6.01558, 9.67771, 15.6971, 27.9286, 52.8523, 103.258, 204.568, 407.397", \
          "4.76348, 6.33907, 9.87564, 15.8476, 28.0097, 52.8742, 103.264, 204.573, 407.402", \
          "5.58161, 7.04531, 10.5407, 16.4434, 28.4558, 53.1685, 103.409, 204.587, 407.403", \
          "6.93801, 8.40788, 11.6544, 17.2604, 29.0413, 53.6081, 103.711, 204.827, 407.472", \
          "8.65276, 10.4004, 13.7156, 18.9434, 30.1684, 54.2083, 104.093, 205.07, 407.736", \
          "9.7112, 11.6165, 15.1517, 20.25, 31.1457, 54.7642, 104.32, 205.228, 407.853", \
          "11.0055, 13.0547, 16.8649, 22.0013, 32.5119, 55.6379, 104.736, 205.468, 408.006", \
          "12.8261, 15.1325, 19.3857, 24.6474, 34.8065, 57.2768, 105.686, 205.901, 408.334", \
          "13.1369, 15.5178, 19.782, 25.1162, 35.2156, 57.5925, 105.891, 206.01, 408.41" \
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.21589, 5.4555, 8.41181, 13.1635, 22.6526, 41.933, 81.0483, 159.889, 317.906", \
          "4.07474, 5.42852, 8.39207, 13.1535, 22.6481, 41.9243, 81.0504, 159.889, 317.906", \
          "4.11142, 5.44695, 8.40993, 13.1668, 22.6436, 41.9279, 81.0498, 159.888, 317.906", \
          "4.26228, 5.54039, 8.4806, 13.2019, 22.6803, 41.9399, 81.0511, 159.889, 317.906", \
          "4.94674, 6.26333, 9.14987, 13.8194, 23.1334, 42.2304, 81.1731, 159.903, 317.906", \
          "6.23538, 7.45168, 10.167, 14.6426, 23.8188, 42.8277, 81.6227, 160.208, 317.993", \
          "8.07877, 9.34613, 12.0303, 16.2196, 24.9757, 43.5086, 82.1243, 160.582, 318.353", \
          "9.17939, 10.6027, 13.2984, 17.4016, 25.8778, 44.0913, 82.3862, 160.783, 318.522", \
          "10.569, 12.0505, 14.8489, 18.8998, 27.1098, 44.9248, 82.8349, 160.987, 318.707", \
          "12.5553, 14.1331, 17.1101, 21.1558, 29.0934, 46.3729, 83.7292, 161.418, 319.012", \
          "12.912, 14.4629, 17.4824, 21.5522, 29.4491, 46.6455, 83.9093, 161.521, 319.068" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * C";
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "12.6369, 16.3142, 19.6644, 25.7619, 37.5405, 60.8875, 107.47, 200.563", \
          "14.224, 17.8938, 21.2297, 27.3309, 39.1148, 62.4655, 109.048, 202.142", \
          "14.9094, 18.5756, 21.9094, 28.0091, 39.7971, 63.1491, 109.732, 202.826", \
          "17.3984, 21.0738, 24.4121, 30.5144, 42.3076, 65.6662, 112.253, 205.347", \
          "22.0422, 25.8507, 29.2586, 35.4623, 47.2914, 70.6611, 117.253, 210.35", \
          "28.4299, 32.5066, 35.9382, 42.1161, 54.023, 77.538, 124.139, 217.239", \
          "37.0043, 41.6875, 45.2571, 51.4437, 63.2773, 86.7471, 133.556, 226.675", \
          "48.444, 54.0368, 57.9907, 64.3231, 76.1289, 99.5415, 146.258, 239.571", \
          "56.8572, 63.1123, 67.4637, 74.0409, 85.8854, 109.308, 156.04, 249.309", \
          "58.2494, 64.6007, 69.0257, 75.6561, 87.5127, 110.94, 157.684, 250.953" \
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "13.6299, 17.4412, 20.6816, 26.2455, 36.4113, 56.1574, 95.4306, 173.87", \
          "14.6855, 18.7372, 21.9745, 27.5427, 37.7116, 57.4608, 96.7358, 175.178", \
          "15.2479, 19.2851, 22.5217, 28.09, 38.2609, 58.0108, 97.2867, 175.73", \
          "17.1256, 21.2545, 24.5067, 30.0878, 40.2663, 60.0192, 99.2972, 177.742", \
          "20.541, 24.8781, 28.3485, 34.2102, 44.5411, 64.3112, 103.587, 182.033", \
          "25.7843, 30.2298, 33.8537, 39.8475, 50.4108, 70.5504, 109.855, 188.286", \
          "32.9491, 37.8031, 41.654, 47.912, 58.6227, 78.715, 118.354, 196.923", \
          "42.6741, 48.2757, 52.5352, 59.2119, 70.2925, 90.4895, 130.006, 208.776", \
          "49.8278, 55.9882, 60.6286, 67.6716, 79.1521, 99.5685, 139.138, 217.836", \
          "50.9977, 57.2512, 61.9567, 69.0647, 80.6183, 101.084, 140.674, 219.37" \
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.17764, 9.31129, 15.3807, 27.7218, 52.7756, 103.31, 204.677, 407.511", \
          "4.04444, 9.30305, 15.3752, 27.7127, 52.7665, 103.301, 204.674, 407.508", \
          "3.99261, 9.3167, 15.3729, 27.7073, 52.766, 103.299, 204.672, 407.507", \
          "4.28198, 9.39919, 15.434, 27.7453, 52.7677, 103.296, 204.665, 407.502", \
          "4.8127, 9.88833, 15.8899, 28.0874, 53.0087, 103.402, 204.671, 407.496", \
          "5.97717, 10.737, 16.4633, 28.5158, 53.3579, 103.7, 204.922, 407.562", \
          "7.64061, 12.3453, 17.6731, 29.2156, 53.7131, 103.995, 205.182, 407.87", \
          "9.91085, 15.0496, 19.9686, 30.7945, 54.5875, 104.362, 205.521, 408.174", \
          "11.7316, 17.3048, 22.0837, 32.4386, 55.6435, 104.944, 205.808, 408.473", \
          "12.063, 17.6919, 22.4826, 32.7455, 55.8461, 105.073, 205.883, 408.536" \
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.43019, 8.83465, 13.6442, 23.1114, 42.2644, 81.2006, 159.885, 317.848", \
          "4.4199, 8.81255, 13.647, 23.1268, 42.2685, 81.2002, 159.885, 317.85", \
          "4.38807, 8.83984, 13.6542, 23.1159, 42.266, 81.2005, 159.885, 317.849", \
          "4.67112, 9.07242, 13.8075, 23.1968, 42.3039, 81.212, 159.886, 317.849", \
          "4.95296, 9.72047, 14.6798, 24.0307, 42.921, 81.5459, 159.951, 317.852", \
          "5.72944, 10.4605, 15.3772, 24.8289, 43.8264, 82.3129, 160.537, 318.073", \
          "7.34217, 11.9545, 16.7956, 26.0223, 44.7074, 83.0952, 161.178, 318.654", \
          "9.66657, 14.4838, 19.228, 28.2412, 46.4253, 84.1626, 161.836, 319.208", \
          "11.5596, 16.5821, 21.3166, 30.2639, 48.1314, 85.4222, 162.517, 319.652", \
          "11.8661, 16.9563, 21.7061, 30.6154, 48.4488, 85.6681, 162.672, 319.717" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !C";
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.589, 15.5219, 18.9772, 25.1342, 36.9106, 60.2289, 106.779, 199.841", \
          "12.8425, 16.7635, 20.2138, 26.3802, 38.1619, 61.4858, 108.038, 201.101", \
          "13.3679, 17.2764, 20.7287, 26.8934, 38.679, 62.0027, 108.556, 201.62", \
          "14.9108, 19.0174, 22.516, 28.7028, 40.4968, 63.8258, 110.382, 203.447", \
          "18.0953, 22.3089, 25.9407, 32.336, 44.2758, 67.6195, 114.181, 207.248", \
          "22.8906, 27.2801, 31.0151, 37.443, 49.4833, 73.1139, 119.689, 212.758", \
          "29.1529, 34.0473, 38.0028, 44.5908, 56.6446, 80.206, 127.099, 220.229", \
          "36.9651, 42.829, 47.1789, 54.1629, 66.4032, 89.984, 136.78, 230.173", \
          "42.2996, 48.8897, 53.6767, 61.0311, 73.5419, 97.2589, 144.134, 237.475", \
          "43.1353, 49.8424, 54.7131, 62.1349, 74.7003, 98.4499, 145.351, 238.697" \
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "14.9497, 18.5933, 21.7051, 27.0866, 37.1349, 56.8481, 96.1099, 174.542", \
          "16.4178, 20.0401, 23.1462, 28.5302, 38.5802, 58.2918, 97.5529, 175.983", \
          "17.0703, 20.6854, 23.7895, 29.1732, 39.2248, 58.9371, 98.1985, 176.629", \
          "19.5846, 23.1958, 26.2942, 31.681, 41.7387, 61.456, 100.718, 179.148", \
          "24.741, 28.5313, 31.7316, 37.2312, 47.3269, 67.0524, 106.317, 184.747", \
          "31.8465, 35.945, 39.2362, 44.8019, 55.0358, 74.9429, 114.21, 192.634", \
          "41.4805, 46.1409, 49.6572, 55.3496, 65.584, 85.4374, 124.928, 203.415", \
          "54.5923, 60.0329, 63.9704, 69.9756, 80.3163, 100.119, 139.493, 218.14", \
          "64.6307, 70.6064, 74.8974, 81.2273, 91.7252, 111.551, 150.917, 229.506", \
          "66.3217, 72.3817, 76.7302, 83.1239, 93.6563, 113.491, 152.861, 231.449" \
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.31389, 9.57387, 15.6251, 27.8898, 52.8401, 103.255, 204.568, 407.399", \
          "4.28511, 9.5778, 15.6458, 27.9015, 52.836, 103.253, 204.571, 407.397", \
          "4.32327, 9.59303, 15.6423, 27.8991, 52.8414, 103.256, 204.571, 407.403", \
          "4.46196, 9.92789, 15.8995, 28.0432, 52.8899, 103.268, 204.572, 407.403", \
          "4.72573, 10.368, 16.4866, 28.6208, 53.3478, 103.534, 204.607, 407.403", \
          "5.50772, 11.0704, 17.0153, 29.1366, 53.8824, 103.973, 205.016, 407.552", \
          "7.08048, 12.5211, 18.2785, 30.0466, 54.4255, 104.459, 205.387, 407.967", \
          "9.40639, 15.2054, 20.8134, 32.0352, 55.7866, 105.143, 205.91, 408.371", \
          "11.2648, 17.5556, 23.1382, 34.06, 57.3032, 106.188, 206.426, 408.809", \
          "11.5905, 17.957, 23.531, 34.4472, 57.5973, 106.405, 206.554, 408.905" \
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.22631, 8.44635, 13.1931, 22.6715, 41.9704, 81.0993, 159.946, 317.968", \
          "4.1704, 8.44345, 13.1677, 22.6815, 41.9584, 81.0939, 159.941, 317.963", \
          "4.13089, 8.43181, 13.1698, 22.6772, 41.9532, 81.0917, 159.938, 317.96", \
          "4.25204, 8.47893, 13.2159, 22.6928, 41.9657, 81.0847, 159.932, 317.954", \
          "5.02164, 9.13113, 13.7888, 23.1367, 42.2429, 81.1986, 159.947, 317.951", \
          "6.10278, 10.135, 14.6341, 23.8392, 42.8629, 81.6892, 160.28, 318.049", \
          "8.0057, 11.9204, 16.1519, 24.9179, 43.517, 82.1902, 160.685, 318.46", \
          "10.4174, 14.6549, 18.6798, 26.9282, 44.8383, 82.8356, 161.081, 318.852", \
          "12.3153, 16.7577, 20.7812, 28.7444, 46.12, 83.6218, 161.453, 319.151", \
          "12.6184, 17.1299, 21.1393, 29.0665, 46.3701, 83.7802, 161.542, 319.201" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * B";
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.812, 15.4883, 18.8238, 24.9117, 36.6904, 60.0411, 106.628, 199.724", \
          "13.121, 16.7904, 20.1207, 26.2103, 37.9925, 61.3447, 107.931, 201.027", \
          "13.6671, 17.3303, 20.6621, 26.7521, 38.5339, 61.8855, 108.472, 201.568", \
          "15.5203, 19.2357, 22.5839, 28.6826, 40.4692, 63.8248, 110.412, 203.509", \
          "19.2791, 23.153, 26.5565, 32.7202, 44.5424, 67.9096, 114.501, 207.6", \
          "24.758, 28.9111, 32.4078, 38.6089, 50.4633, 73.8902, 120.49, 213.59", \
          "32.0871, 36.8165, 40.5065, 46.8131, 58.6828, 82.0984, 128.759, 221.872", \
          "41.661, 47.3161, 51.4208, 57.9789, 69.9431, 93.3934, 140.054, 233.219", \
          "48.5442, 54.8783, 59.3876, 66.2499, 78.3527, 101.891, 148.63, 241.809", \
          "49.6611, 56.1072, 60.6856, 67.6084, 79.7405, 103.298, 150.059, 243.247" \
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "14.1428, 17.6841, 20.7578, 26.1373, 36.1897, 55.9079, 95.1747, 173.61", \
          "15.4378, 19.1106, 22.1789, 27.5642, 37.6209, 57.342, 96.6129, 175.051", \
          "16.0263, 19.6923, 22.7606, 28.1461, 38.2045, 57.9269, 97.1995, 175.638", \
          "18.1325, 21.811, 24.8802, 30.272, 40.3365, 60.0637, 99.3398, 177.782", \
          "22.2931, 26.1918, 29.3608, 34.8514, 44.962, 64.7002, 103.981, 182.43", \
          "28.225, 32.4531, 35.7866, 41.4169, 51.6322, 71.4515, 110.735, 189.179", \
          "36.3427, 41.1008, 44.7352, 50.6032, 60.9451, 80.766, 120.105, 198.555", \
          "47.5628, 53.0859, 57.1852, 63.4725, 74.0833, 93.9823, 133.298, 211.771", \
          "56.0716, 62.1518, 66.6284, 73.3074, 84.2025, 104.239, 143.615, 222.09", \
          "57.4883, 63.6543, 68.202, 74.9473, 85.8986, 105.965, 145.358, 223.84" \
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.14505, 9.32304, 15.3826, 27.7147, 52.7739, 103.306, 204.674, 407.51", \
          "4.01329, 9.31698, 15.3686, 27.7042, 52.7649, 103.296, 204.669, 407.504", \
          "4.12167, 9.32929, 15.3826, 27.707, 52.7653, 103.296, 204.666, 407.504", \
          "4.25188, 9.43984, 15.4732, 27.7667, 52.7823, 103.299, 204.664, 407.501", \
          "4.70205, 9.81333, 15.8375, 28.0215, 52.9366, 103.378, 204.681, 407.502", \
          "5.53425, 10.5587, 16.4018, 28.4331, 53.2122, 103.533, 204.794, 407.552", \
          "6.98882, 12.0355, 17.6005, 29.2483, 53.6748, 103.792, 204.941, 407.678", \
          "9.09868, 14.5759, 19.8359, 30.9428, 54.7599, 104.377, 205.288, 407.895", \
          "10.7592, 16.6851, 21.8582, 32.605, 55.9576, 105.145, 205.748, 408.212", \
          "11.044, 17.041, 22.2525, 32.9175, 56.1812, 105.299, 205.853, 408.285" \
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.11753, 8.40913, 13.1671, 22.6442, 41.9306, 81.049, 159.888, 317.906", \
          "4.14033, 8.41702, 13.1456, 22.6595, 41.9281, 81.0507, 159.889, 317.906", \
          "4.07833, 8.40187, 13.1531, 22.6528, 41.9221, 81.0509, 159.889, 317.905", \
          "4.20396, 8.46076, 13.2005, 22.6768, 41.9323, 81.0543, 159.89, 317.906", \
          "4.74006, 9.02583, 13.7123, 23.0613, 42.183, 81.1684, 159.918, 317.913", \
          "5.68081, 9.96272, 14.5696, 23.7751, 42.725, 81.4992, 160.101, 317.985", \
          "7.18862, 11.5668, 16.042, 25.0253, 43.582, 82.0313, 160.382, 318.17", \
          "9.37853, 14.0354, 18.457, 27.1175, 45.1409, 82.9872, 160.893, 318.456", \
          "11.0527, 15.9569, 20.4693, 28.9691, 46.6202, 84.0042, 161.48, 318.796", \
          "11.333, 16.3157, 20.8255, 29.2863, 46.8953, 84.206, 161.606, 318.865" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !B";
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.8305, 15.4953, 18.823, 24.8987, 36.6613, 59.995, 106.564, 199.643", \
          "13.1734, 16.8317, 20.1553, 26.2347, 38.0037, 61.3411, 107.912, 200.992", \
          "13.7247, 17.3792, 20.7043, 26.7846, 38.5536, 61.891, 108.463, 201.543", \
          "15.59, 19.2988, 22.6408, 28.7305, 40.5053, 63.8477, 110.422, 203.503", \
          "19.349, 23.2218, 26.6262, 32.7841, 44.5971, 67.9518, 114.531, 207.616", \
          "24.7932, 28.9601, 32.462, 38.6646, 50.5123, 73.931, 120.519, 213.606", \
          "31.9978, 36.7671, 40.4777, 46.7949, 58.663, 82.0705, 128.724, 221.824", \
          "41.3203, 47.0536, 51.2081, 57.8043, 69.778, 93.2203, 139.87, 233.024", \
          "48.0452, 54.4719, 59.0555, 65.9842, 78.1114, 101.645, 148.372, 241.536", \
          "49.1335, 55.6781, 60.3377, 67.3307, 79.4911, 103.044, 149.792, 242.965" \
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "14.1935, 17.766, 20.8515, 26.2333, 36.2914, 56.0175, 95.2943, 173.74", \
          "15.4991, 19.1588, 22.2394, 27.6255, 37.685, 57.4116, 96.6887, 175.135", \
          "16.0806, 19.7327, 22.8135, 28.1998, 38.2609, 57.9883, 97.2661, 175.712", \
          "18.1727, 21.8337, 24.9163, 30.3082, 40.3745, 60.1052, 99.3852, 177.833", \
          "22.3409, 26.214, 29.3944, 34.8796, 44.9886, 64.729, 104.012, 182.462", \
          "28.3291, 32.5247, 35.8623, 41.4801, 51.689, 71.5054, 110.79, 189.234", \
          "36.6132, 41.3229, 44.9419, 50.785, 61.1129, 80.9332, 120.272, 198.725", \
          "48.0605, 53.5232, 57.5782, 63.8148, 74.3923, 94.2879, 133.614, 212.096", \
          "56.6914, 62.7102, 67.1323, 73.7313, 84.5715, 104.595, 143.982, 222.474", \
          "58.1349, 64.2406, 68.7156, 75.3842, 86.2754, 106.327, 145.732, 224.23" \
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.10209, 9.28665, 15.3435, 27.67, 52.7229, 103.25, 204.617, 407.453", \
          "3.96711, 9.27889, 15.3343, 27.6668, 52.7214, 103.248, 204.618, 407.453", \
          "4.06216, 9.29658, 15.3471, 27.6707, 52.7235, 103.25, 204.617, 407.453", \
          "4.2082, 9.40962, 15.4359, 27.7308, 52.7443, 103.256, 204.619, 407.454", \
          "4.69906, 9.80842, 15.8189, 27.9997, 52.9047, 103.342, 204.64, 407.459", \
          "5.51631, 10.5521, 16.4012, 28.4239, 53.1934, 103.504, 204.758, 407.512", \
          "7.0029, 12.0733, 17.6503, 29.2725, 53.6764, 103.773, 204.91, 407.643", \
          "9.1754, 14.6882, 19.994, 31.0613, 54.8139, 104.379, 205.26, 407.859", \
          "10.8238, 16.8478, 22.1139, 32.808, 56.0803, 105.18, 205.726, 408.173", \
          "11.1136, 17.2483, 22.4769, 33.1257, 56.319, 105.343, 205.831, 408.245" \
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 510");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.13702, 8.42904, 13.1872, 22.6696, 41.9614, 81.0938, 159.941, 317.963", \
          "4.20685, 8.45162, 13.1742, 22.6863, 41.9603, 81.088, 159.934, 317.957", \
          "4.13344, 8.44214, 13.1706, 22.6813, 41.9523, 81.0877, 159.933, 317.955", \
          "4.2586, 8.49468, 13.2184, 22.7026, 41.961, 81.0888, 159.931, 317.952", \
          "4.76547, 9.04509, 13.7256, 23.0719, 42.201, 81.1969, 159.956, 317.956", \
          "5.71894, 9.95052, 14.556, 23.7643, 42.7254, 81.5142, 160.132, 318.025", \
          "7.12149, 11.5028, 15.9929, 24.9687, 43.5453, 82.0239, 160.402, 318.204", \
          "9.28839, 13.9102, 18.309, 26.9586, 45.0347, 82.9353, 160.899, 318.488", \
          "10.9929, 15.8516, 20.2631, 28.7324, 46.4403, 83.9143, 161.469, 318.828", \
          "11.2413, 16.1296, 20.5957, 29.0606, 46.6989, 84.0985, 161.59, 318.899" \
          );
        }
      }
    }
  }
}
