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
  lu_table_template (delay_template_10x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
    index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
    index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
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
      max_transition : 320;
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
      max_transition : 320;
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
      max_transition : 320;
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
        cell_rise (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "10.6423, 11.9103, 14.3154, 17.6439, 23.7206, 35.4838, 58.8168, 105.385, 198.463", \
          "11.5717, 12.8294, 15.2278, 18.564, 24.6431, 36.4049, 59.7385, 106.306, 199.384", \
          "13.2409, 14.5027, 16.8934, 20.2165, 26.3012, 38.0715, 61.4098, 107.979, 201.059", \
          "13.9537, 15.213, 17.5997, 20.9215, 27.006, 38.7803, 62.1207, 108.692, 201.772", \
          "16.4168, 17.6942, 20.0961, 23.4271, 29.5156, 41.2949, 64.6427, 111.218, 204.301", \
          "20.9596, 22.295, 24.7639, 28.1591, 34.347, 46.1631, 69.5158, 116.097, 209.183", \
          "27.1732, 28.6737, 31.2661, 34.6925, 40.8535, 52.7323, 76.2218, 122.801, 215.887", \
          "35.4074, 37.1898, 40.1306, 43.7101, 49.8916, 61.702, 85.1406, 131.905, 224.998", \
          "40.4221, 42.3781, 45.5867, 49.334, 55.5723, 67.3716, 90.7705, 137.479, 230.703", \
          "46.1385, 48.2872, 51.8303, 55.8364, 62.1978, 74.0043, 97.3957, 144.068, 237.328" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "12.029, 13.467, 15.9646, 19.2283, 24.7838, 34.9387, 54.6707, 93.9271, 172.348", \
          "12.837, 14.1632, 16.7665, 20.0314, 25.5905, 35.7457, 55.4784, 94.734, 173.155", \
          "14.3149, 15.7303, 18.3254, 21.5865, 27.1482, 37.3083, 57.044, 96.301, 174.723", \
          "15.0045, 16.4178, 19.0068, 22.2675, 27.8316, 37.9935, 57.7312, 96.989, 175.411", \
          "17.5092, 18.93, 21.5199, 24.7849, 30.3597, 40.5312, 60.2735, 99.535, 177.959", \
          "22.2516, 23.784, 26.527, 29.9174, 35.647, 45.8867, 65.6393, 104.905, 183.336", \
          "28.8054, 30.5068, 33.486, 37.0317, 42.886, 53.2876, 73.2353, 112.504, 190.932", \
          "37.6066, 39.5504, 42.9339, 46.8125, 52.9323, 63.441, 83.3549, 122.825, 201.317", \
          "43.0758, 45.1492, 48.801, 52.9276, 59.2811, 69.9119, 89.821, 129.226, 207.878", \
          "49.513, 51.747, 55.653, 60.0817, 66.747, 77.567, 97.516, 136.873, 215.496" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "3.96303, 5.63187, 9.27103, 15.3261, 27.6636, 52.7211, 103.249, 204.617, 407.448", \
          "4.13977, 5.61074, 9.26205, 15.3387, 27.6778, 52.7183, 103.25, 204.618, 407.452", \
          "4.01467, 5.64784, 9.272, 15.3392, 27.6709, 52.7197, 103.248, 204.618, 407.452", \
          "3.98044, 5.64214, 9.28313, 15.3394, 27.6688, 52.7208, 103.248, 204.618, 407.451", \
          "4.34157, 5.80118, 9.43234, 15.4337, 27.7229, 52.73, 103.252, 204.618, 407.453", \
          "4.86532, 6.35402, 9.90562, 15.8744, 28.0662, 52.9685, 103.362, 204.623, 407.453", \
          "6.03069, 7.45412, 10.7695, 16.4585, 28.4853, 53.3084, 103.626, 204.851, 407.511", \
          "7.7766, 9.3354, 12.4685, 17.744, 29.2487, 53.6805, 103.917, 205.083, 407.778", \
          "8.8076, 10.5407, 13.7213, 18.7886, 29.9562, 54.0515, 104.064, 205.22, 407.897", \
          "10.1602, 12.0117, 15.3208, 20.2103, 30.9873, 54.6661, 104.349, 205.43, 408.046" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.62, 5.975, 8.9065, 13.6801, 23.1378, 42.2781, 81.2055, 159.886, 317.849", \
          "4.587, 5.8367, 8.8874, 13.6927, 23.1533, 42.2813, 81.2049, 159.886, 317.85", \
          "4.5084, 5.9081, 8.9539, 13.7045, 23.1478, 42.284, 81.2054, 159.885, 317.849", \
          "4.4935, 5.905, 8.9692, 13.72, 23.1562, 42.2861, 81.2055, 159.885, 317.849", \
          "4.7476, 6.0911, 9.0409, 13.7825, 23.2009, 42.3055, 81.2129, 159.887, 317.85", \
          "5.5768, 6.9705, 9.8581, 14.5519, 23.7962, 42.6949, 81.3943, 159.92, 317.851", \
          "6.9638, 8.353, 11.1621, 15.6888, 24.732, 43.4622, 81.9399, 160.267, 317.956", \
          "8.9523, 10.4057, 13.311, 17.6618, 26.2939, 44.4772, 82.628, 160.709, 318.319", \
          "10.0807, 11.6688, 14.721, 19.037, 27.4887, 45.3064, 83.048, 160.975, 318.493", \
          "11.501, 13.165, 16.373, 20.752, 29.003, 46.441, 83.709, 161.267, 318.693" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B * !C";
        cell_rise (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "10.0916, 11.4813, 14.0614, 17.5176, 23.6724, 35.4497, 58.7701, 105.323, 198.388", \
          "10.9864, 12.3837, 14.9523, 18.4101, 24.5709, 36.3481, 59.6706, 106.223, 199.287", \
          "12.6466, 14.0269, 16.5878, 20.0411, 26.2072, 37.9962, 61.3236, 107.878, 200.945", \
          "13.352, 14.7239, 17.2779, 20.7304, 26.8988, 38.6908, 62.0205, 108.578, 201.644", \
          "15.662, 17.0744, 19.6631, 23.1263, 29.3097, 41.1099, 64.4498, 111.012, 204.081", \
          "19.9403, 21.4413, 24.124, 27.6782, 33.9773, 45.8354, 69.1806, 115.748, 208.82", \
          "25.8254, 27.514, 30.4003, 34.053, 40.3666, 52.2894, 75.7789, 122.345, 215.416", \
          "33.6303, 35.6083, 38.9351, 42.8653, 49.2989, 61.1934, 84.6222, 131.371, 224.453", \
          "38.4066, 40.5514, 44.1719, 48.354, 54.9335, 66.8528, 90.2468, 136.936, 230.147", \
          "43.8534, 46.1779, 50.1586, 54.6809, 61.5029, 73.4935, 96.8857, 143.538, 236.778" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "12.849, 14.12, 16.4758, 19.5763, 24.9466, 34.9826, 54.6798, 93.9261, 172.339", \
          "13.68, 14.9549, 17.3107, 20.4105, 25.7821, 35.8188, 55.5169, 94.762, 173.175", \
          "15.2742, 16.5388, 18.8813, 21.979, 27.3526, 37.3934, 57.0936, 96.341, 174.754", \
          "15.9584, 17.2257, 19.5642, 22.6607, 28.0349, 38.0779, 57.78, 97.028, 175.442", \
          "18.536, 19.802, 22.1415, 25.2353, 30.6162, 40.6656, 60.3729, 99.624, 178.04", \
          "23.6028, 24.9486, 27.3872, 30.584, 36.0859, 46.173, 65.8823, 105.134, 183.551", \
          "30.5303, 32.0206, 34.6341, 37.9246, 43.482, 53.6936, 73.576, 112.816, 191.222", \
          "39.7922, 41.5277, 44.4719, 47.9983, 53.6911, 63.9111, 83.7309, 123.174, 201.626", \
          "45.5044, 47.3832, 50.569, 54.2886, 60.1221, 70.3847, 90.169, 129.544, 208.156", \
          "52.178, 54.206, 57.658, 61.6347, 67.674, 78.021, 97.799, 137.124, 215.71" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.47172, 5.97347, 9.63864, 15.6682, 27.915, 52.8499, 103.257, 204.569, 407.4", \
          "4.40169, 6.03053, 9.65535, 15.6951, 27.9335, 52.8424, 103.258, 204.569, 407.397", \
          "4.48013, 5.98143, 9.66595, 15.6857, 27.9188, 52.8504, 103.256, 204.567, 407.397", \
          "4.49341, 6.01558, 9.67771, 15.6971, 27.9286, 52.8523, 103.258, 204.568, 407.398", \
          "4.76348, 6.33908, 9.87564, 15.8476, 28.0097, 52.8742, 103.264, 204.573, 407.402", \
          "5.58162, 7.04531, 10.5407, 16.4434, 28.4559, 53.1685, 103.409, 204.587, 407.403", \
          "6.93802, 8.40788, 11.6544, 17.2604, 29.0413, 53.6081, 103.711, 204.827, 407.472", \
          "8.6527, 10.4004, 13.7156, 18.9434, 30.1685, 54.2083, 104.093, 205.07, 407.736", \
          "9.7112, 11.6164, 15.1517, 20.25, 31.1457, 54.7642, 104.32, 205.228, 407.853", \
          "11.0055, 13.0547, 16.8649, 22.0013, 32.512, 55.6379, 104.736, 205.468, 408.006" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.086, 5.425, 8.395, 13.1316, 22.6509, 41.9206, 81.0507, 159.889, 317.905", \
          "4.216, 5.4555, 8.4118, 13.1635, 22.6526, 41.9331, 81.0483, 159.889, 317.906", \
          "4.0747, 5.4285, 8.3921, 13.1535, 22.6481, 41.9242, 81.0503, 159.888, 317.906", \
          "4.1114, 5.447, 8.41, 13.1668, 22.6436, 41.9279, 81.0498, 159.889, 317.905", \
          "4.2623, 5.5404, 8.4806, 13.2019, 22.6803, 41.9399, 81.0511, 159.889, 317.906", \
          "4.9467, 6.2633, 9.1498, 13.8194, 23.1334, 42.2303, 81.1731, 159.903, 317.906", \
          "6.2354, 7.4516, 10.167, 14.6426, 23.8188, 42.8277, 81.6227, 160.208, 317.993", \
          "8.0787, 9.3461, 12.03, 16.2196, 24.9757, 43.5086, 82.125, 160.582, 318.353", \
          "9.1794, 10.6027, 13.298, 17.4015, 25.8778, 44.0914, 82.386, 160.782, 318.522", \
          "10.568, 12.051, 14.849, 18.9, 27.11, 44.924, 82.835, 160.987, 318.707" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * C";
        cell_rise (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.783, 15.4671, 18.8128, 24.9105, 36.6877, 60.0374, 106.62, 199.714", \
          "12.6369, 16.3142, 19.6644, 25.7619, 37.5405, 60.8875, 107.47, 200.563", \
          "14.224, 17.8938, 21.2297, 27.3309, 39.1148, 62.4655, 109.048, 202.142", \
          "14.9094, 18.5756, 21.9094, 28.0091, 39.7971, 63.1491, 109.732, 202.826", \
          "17.3984, 21.0738, 24.4121, 30.5144, 42.3076, 65.6662, 112.252, 205.347", \
          "22.0422, 25.8507, 29.2586, 35.4623, 47.2914, 70.661, 117.253, 210.35", \
          "28.4299, 32.5066, 35.9382, 42.1162, 54.023, 77.5379, 124.139, 217.239", \
          "37.0043, 41.6876, 45.2571, 51.4437, 63.2774, 86.7471, 133.556, 226.675", \
          "48.4439, 54.0368, 57.9907, 64.3231, 76.1289, 99.5415, 146.258, 239.571" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "12.83, 16.655, 19.8996, 25.461, 35.6224, 55.3668, 94.6361, 173.072", \
          "13.63, 17.4412, 20.6816, 26.2455, 36.4113, 56.1574, 95.431, 173.87", \
          "14.6856, 18.7372, 21.9745, 27.5427, 37.7117, 57.4608, 96.736, 175.178", \
          "15.2479, 19.2851, 22.5217, 28.09, 38.2609, 58.0108, 97.286, 175.729", \
          "17.1256, 21.2545, 24.5067, 30.0878, 40.2664, 60.0192, 99.297, 177.742", \
          "20.541, 24.878, 28.3485, 34.2102, 44.5411, 64.3111, 103.587, 182.033", \
          "25.7843, 30.2298, 33.8537, 39.8475, 50.4107, 70.5504, 109.854, 188.286", \
          "32.9491, 37.8032, 41.6541, 47.912, 58.6228, 78.7149, 118.354, 196.924", \
          "42.674, 48.276, 52.5352, 59.2117, 70.293, 90.49, 130.006, 208.777" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.08767, 9.2921, 15.3788, 27.7243, 52.7736, 103.31, 204.679, 407.507", \
          "4.17764, 9.3113, 15.3808, 27.7218, 52.7756, 103.31, 204.677, 407.511", \
          "4.04443, 9.30305, 15.3752, 27.7127, 52.7665, 103.301, 204.674, 407.508", \
          "3.99261, 9.3167, 15.3729, 27.7073, 52.766, 103.299, 204.672, 407.507", \
          "4.28197, 9.3992, 15.434, 27.7453, 52.7677, 103.296, 204.665, 407.502", \
          "4.8127, 9.88834, 15.8899, 28.0874, 53.0087, 103.402, 204.671, 407.496", \
          "5.97717, 10.737, 16.4634, 28.5159, 53.3579, 103.7, 204.922, 407.562", \
          "7.6406, 12.3453, 17.6731, 29.2157, 53.7131, 103.995, 205.182, 407.87", \
          "9.9108, 15.0496, 19.9686, 30.7945, 54.5874, 104.362, 205.521, 408.174" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.412, 8.8661, 13.6593, 23.1266, 42.2718, 81.1998, 159.884, 317.849", \
          "4.43, 8.8347, 13.6443, 23.1114, 42.2645, 81.2006, 159.884, 317.848", \
          "4.4199, 8.8125, 13.647, 23.1267, 42.2685, 81.2002, 159.884, 317.85", \
          "4.388, 8.8398, 13.6542, 23.1159, 42.266, 81.2005, 159.884, 317.85", \
          "4.6711, 9.0725, 13.8075, 23.1968, 42.3039, 81.212, 159.887, 317.849", \
          "4.9529, 9.7205, 14.6798, 24.0307, 42.921, 81.546, 159.951, 317.852", \
          "5.7295, 10.4605, 15.3772, 24.8289, 43.8264, 82.3128, 160.536, 318.073", \
          "7.3422, 11.9544, 16.7956, 26.0222, 44.7074, 83.0953, 161.178, 318.653", \
          "9.666, 14.484, 19.2281, 28.241, 46.425, 84.162, 161.836, 319.208" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !C";
        cell_rise (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "10.8052, 14.7411, 18.2023, 24.3568, 36.1291, 59.4465, 105.998, 199.061", \
          "11.589, 15.5219, 18.9772, 25.1342, 36.9107, 60.2289, 106.779, 199.841", \
          "12.8425, 16.7634, 20.2138, 26.3802, 38.1619, 61.4857, 108.037, 201.101", \
          "13.3679, 17.2764, 20.7287, 26.8934, 38.679, 62.0027, 108.556, 201.62", \
          "14.9108, 19.0174, 22.516, 28.7028, 40.4968, 63.8258, 110.382, 203.447", \
          "18.0953, 22.3089, 25.9407, 32.336, 44.2757, 67.6195, 114.181, 207.249", \
          "22.8906, 27.2801, 31.0151, 37.443, 49.4833, 73.1139, 119.689, 212.758", \
          "29.1529, 34.0473, 38.0029, 44.5908, 56.6447, 80.2061, 127.099, 220.229", \
          "36.965, 42.829, 47.1789, 54.1629, 66.4032, 89.984, 136.78, 230.173" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "14.221, 17.8727, 20.9839, 26.3652, 36.4134, 56.1267, 95.3891, 173.822", \
          "14.95, 18.5933, 21.7051, 27.0866, 37.1349, 56.8481, 96.11, 174.542", \
          "16.4178, 20.0401, 23.1462, 28.5302, 38.5802, 58.2919, 97.553, 175.983", \
          "17.0703, 20.6854, 23.7896, 29.1733, 39.2248, 58.9371, 98.198, 176.628", \
          "19.5846, 23.1958, 26.2942, 31.6811, 41.7387, 61.456, 100.718, 179.148", \
          "24.741, 28.5313, 31.7316, 37.2312, 47.3269, 67.0524, 106.317, 184.747", \
          "31.8465, 35.945, 39.2361, 44.8018, 55.0357, 74.9429, 114.21, 192.634", \
          "41.4805, 46.1409, 49.6573, 55.3497, 65.584, 85.4379, 124.928, 203.415", \
          "54.593, 60.033, 63.9704, 69.9757, 80.317, 100.119, 139.493, 218.14" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.25347, 9.58578, 15.628, 27.9079, 52.8394, 103.256, 204.571, 407.403", \
          "4.31389, 9.57387, 15.6251, 27.8898, 52.8401, 103.255, 204.568, 407.399", \
          "4.28511, 9.5778, 15.6458, 27.9015, 52.836, 103.254, 204.571, 407.397", \
          "4.32327, 9.59303, 15.6423, 27.8991, 52.8414, 103.256, 204.571, 407.403", \
          "4.46197, 9.92789, 15.8995, 28.0432, 52.8899, 103.268, 204.572, 407.403", \
          "4.72572, 10.3681, 16.4866, 28.6208, 53.3478, 103.534, 204.607, 407.403", \
          "5.50772, 11.0704, 17.0153, 29.1366, 53.8824, 103.973, 205.016, 407.552", \
          "7.0805, 12.5211, 18.2786, 30.0466, 54.4254, 104.459, 205.387, 407.967", \
          "9.4063, 15.2054, 20.8134, 32.0351, 55.7866, 105.143, 205.91, 408.371" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.258, 8.4468, 13.195, 22.6846, 41.9774, 81.1015, 159.95, 317.97", \
          "4.226, 8.4464, 13.1931, 22.6714, 41.9705, 81.0994, 159.947, 317.969", \
          "4.1704, 8.4434, 13.1677, 22.6815, 41.9585, 81.0939, 159.941, 317.962", \
          "4.1309, 8.4319, 13.1697, 22.6772, 41.9532, 81.0917, 159.938, 317.961", \
          "4.2521, 8.4789, 13.2159, 22.6928, 41.9657, 81.0847, 159.932, 317.954", \
          "5.0216, 9.1312, 13.7889, 23.1367, 42.2429, 81.1986, 159.947, 317.952", \
          "6.1028, 10.135, 14.6341, 23.8392, 42.8629, 81.6892, 160.28, 318.049", \
          "8.0057, 11.92, 16.152, 24.918, 43.517, 82.19, 160.685, 318.459", \
          "10.417, 14.655, 18.6803, 26.928, 44.838, 82.836, 161.081, 318.851" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * B";
        cell_rise (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.0491, 14.7191, 18.0608, 24.1505, 35.9292, 59.2822, 105.869, 198.966", \
          "11.812, 15.4883, 18.8238, 24.9117, 36.6904, 60.0411, 106.628, 199.724", \
          "13.121, 16.7904, 20.1207, 26.2103, 37.9925, 61.3447, 107.93, 201.027", \
          "13.6671, 17.3303, 20.6621, 26.7521, 38.5339, 61.8855, 108.472, 201.568", \
          "15.5203, 19.2357, 22.5839, 28.6826, 40.4692, 63.8248, 110.412, 203.509", \
          "19.2791, 23.153, 26.5565, 32.7202, 44.5424, 67.9096, 114.501, 207.6", \
          "24.758, 28.9111, 32.4078, 38.6089, 50.4633, 73.8901, 120.49, 213.59", \
          "32.0871, 36.8165, 40.5066, 46.8131, 58.6829, 82.0984, 128.759, 221.872", \
          "41.6609, 47.3161, 51.4208, 57.9789, 69.9431, 93.3934, 140.054, 233.219" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "13.234, 16.7976, 19.8737, 25.252, 35.3006, 55.0142, 94.2771, 172.707", \
          "14.143, 17.6841, 20.7578, 26.1373, 36.1897, 55.9079, 95.175, 173.609", \
          "15.4378, 19.1106, 22.1789, 27.5642, 37.6209, 57.3421, 96.613, 175.051", \
          "16.0263, 19.6924, 22.7606, 28.1461, 38.2046, 57.9269, 97.199, 175.638", \
          "18.1326, 21.811, 24.8802, 30.2721, 40.3366, 60.0637, 99.339, 177.782", \
          "22.2931, 26.1917, 29.3608, 34.8514, 44.962, 64.7002, 103.982, 182.43", \
          "28.2249, 32.4531, 35.7866, 41.4169, 51.6321, 71.4515, 110.735, 189.178", \
          "36.3427, 41.1008, 44.7352, 50.6032, 60.9452, 80.7659, 120.105, 198.555", \
          "47.563, 53.086, 57.1852, 63.4727, 74.084, 93.983, 133.298, 211.771" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.17325, 9.30197, 15.3827, 27.7317, 52.7763, 103.311, 204.679, 407.512", \
          "4.14505, 9.32304, 15.3826, 27.7147, 52.7739, 103.305, 204.674, 407.51", \
          "4.01329, 9.31698, 15.3686, 27.7042, 52.7649, 103.296, 204.669, 407.504", \
          "4.12166, 9.32929, 15.3826, 27.707, 52.7653, 103.296, 204.666, 407.504", \
          "4.25189, 9.43984, 15.4732, 27.7667, 52.7823, 103.299, 204.664, 407.501", \
          "4.70204, 9.81333, 15.8375, 28.0215, 52.9366, 103.378, 204.681, 407.502", \
          "5.53425, 10.5587, 16.4018, 28.433, 53.2121, 103.533, 204.794, 407.552", \
          "6.9888, 12.0354, 17.6006, 29.2482, 53.6748, 103.792, 204.941, 407.678", \
          "9.0987, 14.5759, 19.8359, 30.9428, 54.7599, 104.377, 205.288, 407.895" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.216, 8.4066, 13.1591, 22.6568, 41.9329, 81.0491, 159.889, 317.906", \
          "4.118, 8.4091, 13.1671, 22.6442, 41.9306, 81.0489, 159.888, 317.906", \
          "4.1403, 8.4171, 13.1457, 22.6595, 41.9281, 81.0507, 159.89, 317.905", \
          "4.0784, 8.4019, 13.1531, 22.6528, 41.9221, 81.051, 159.889, 317.905", \
          "4.204, 8.4608, 13.2005, 22.6768, 41.9323, 81.0543, 159.89, 317.906", \
          "4.7401, 9.0258, 13.7124, 23.0613, 42.1829, 81.1684, 159.918, 317.913", \
          "5.6808, 9.9627, 14.5696, 23.7752, 42.725, 81.4991, 160.1, 317.985", \
          "7.1886, 11.5668, 16.0419, 25.0253, 43.582, 82.0317, 160.382, 318.169", \
          "9.379, 14.036, 18.457, 27.118, 45.141, 82.987, 160.892, 318.456" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !B";
        cell_rise (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.0037, 14.66, 17.9906, 24.066, 35.8263, 59.1612, 105.73, 198.809", \
          "11.8305, 15.4953, 18.823, 24.8987, 36.6613, 59.995, 106.564, 199.643", \
          "13.1734, 16.8317, 20.1553, 26.2347, 38.0037, 61.3411, 107.911, 200.992", \
          "13.7247, 17.3792, 20.7043, 26.7846, 38.5536, 61.891, 108.463, 201.543", \
          "15.5901, 19.2988, 22.6408, 28.7305, 40.5053, 63.8477, 110.422, 203.503", \
          "19.349, 23.2218, 26.6261, 32.7841, 44.5971, 67.9518, 114.531, 207.616", \
          "24.7932, 28.9601, 32.462, 38.6646, 50.5123, 73.931, 120.519, 213.606", \
          "31.9979, 36.7672, 40.4777, 46.795, 58.663, 82.0705, 128.724, 221.824", \
          "41.3203, 47.0536, 51.2081, 57.8042, 69.778, 93.2203, 139.87, 233.024" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "13.333, 16.9296, 20.0182, 25.4005, 35.4577, 55.1838, 94.4601, 172.905", \
          "14.193, 17.766, 20.8516, 26.2333, 36.2914, 56.0175, 95.294, 173.74", \
          "15.4991, 19.1588, 22.2395, 27.6256, 37.685, 57.4116, 96.688, 175.135", \
          "16.0806, 19.7327, 22.8135, 28.1998, 38.261, 57.9883, 97.266, 175.712", \
          "18.1727, 21.8337, 24.9163, 30.3082, 40.3746, 60.1052, 99.385, 177.832", \
          "22.3409, 26.214, 29.3944, 34.8796, 44.9886, 64.729, 104.013, 182.463", \
          "28.3291, 32.5247, 35.8623, 41.48, 51.689, 71.5053, 110.789, 189.234", \
          "36.6133, 41.323, 44.942, 50.7851, 61.113, 80.9329, 120.272, 198.725", \
          "48.061, 53.523, 57.5782, 63.8147, 74.393, 94.288, 133.614, 212.097" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.126, 9.25548, 15.3322, 27.6788, 52.7153, 103.249, 204.618, 407.453", \
          "4.10209, 9.28665, 15.3435, 27.6699, 52.7229, 103.25, 204.617, 407.453", \
          "3.96711, 9.27889, 15.3343, 27.6668, 52.7214, 103.248, 204.618, 407.453", \
          "4.06216, 9.29658, 15.3471, 27.6707, 52.7235, 103.25, 204.617, 407.453", \
          "4.2082, 9.40961, 15.4359, 27.7308, 52.7443, 103.256, 204.619, 407.454", \
          "4.69907, 9.80843, 15.8189, 27.9997, 52.9047, 103.342, 204.64, 407.459", \
          "5.51631, 10.5521, 16.4013, 28.424, 53.1935, 103.504, 204.758, 407.512", \
          "7.0029, 12.0733, 17.6504, 29.2725, 53.6764, 103.773, 204.91, 407.642", \
          "9.1754, 14.6882, 19.994, 31.0613, 54.8139, 104.379, 205.26, 407.859" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.254, 8.4525, 13.2026, 22.6863, 41.9773, 81.0997, 159.947, 317.969", \
          "4.137, 8.429, 13.1871, 22.6696, 41.9614, 81.0938, 159.941, 317.962", \
          "4.2068, 8.4516, 13.1743, 22.6864, 41.9603, 81.088, 159.935, 317.957", \
          "4.1334, 8.4422, 13.1706, 22.6813, 41.9523, 81.0876, 159.933, 317.955", \
          "4.2586, 8.4947, 13.2184, 22.7025, 41.961, 81.0888, 159.931, 317.952", \
          "4.7655, 9.0451, 13.7256, 23.072, 42.2011, 81.1968, 159.956, 317.956", \
          "5.7189, 9.9505, 14.5559, 23.7643, 42.7254, 81.5142, 160.132, 318.026", \
          "7.1215, 11.5028, 15.993, 24.9687, 43.5454, 82.0244, 160.402, 318.204", \
          "9.289, 13.91, 18.309, 26.959, 45.035, 82.935, 160.899, 318.488" \
          );
        }
      }
    }
  }
}
