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
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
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
      max_transition : 320;
      capacitance : 0.237878;
      rise_capacitance : 0.235747;
      fall_capacitance : 0.237878;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.466349;
      rise_capacitance : 0.456114;
      fall_capacitance : 0.466349;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (C) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.491311;
      rise_capacitance : 0.487114;
      fall_capacitance : 0.491311;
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
        cell_rise (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "10.6314, 11.8945, 14.2997, 17.6353, 23.7157, 35.4798, 58.814, 105.383, 198.462", \
          "11.555, 12.8162, 15.219, 18.5532, 24.6364, 36.4018, 59.7363, 106.305, 199.384", \
          "13.2309, 14.4868, 16.8804, 20.2104, 26.297, 38.0678, 61.4064, 107.977, 201.057", \
          "13.9476, 15.2005, 17.5899, 20.9176, 27.006, 38.7798, 62.121, 108.693, 201.773", \
          "16.411, 17.6913, 20.091, 23.42, 29.5116, 41.2937, 64.6421, 111.219, 204.302", \
          "20.9585, 22.2902, 24.7549, 28.1501, 34.3431, 46.1591, 69.5133, 116.095, 209.182", \
          "27.1787, 28.6694, 31.2594, 34.6849, 40.8464, 52.7284, 76.2186, 122.798, 215.885", \
          "35.4119, 37.1939, 40.1296, 43.7055, 49.8866, 61.6997, 85.1378, 131.903, 224.997", \
          "46.1405, 48.2912, 51.8304, 55.8363, 62.1945, 74.0033, 97.3954, 144.068, 237.329" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "12.0867, 13.5367, 16.1218, 19.4149, 24.9627, 35.1021, 54.8147, 94.0481, 172.446", \
          "12.9014, 14.3455, 16.9243, 20.2178, 25.7681, 35.909, 55.6221, 94.8557, 173.253", \
          "14.4771, 15.9125, 18.4788, 21.7697, 27.3249, 37.4708, 57.187, 96.4223, 174.821", \
          "15.1658, 16.599, 19.1616, 22.4524, 28.01, 38.1589, 57.8769, 97.113, 175.512", \
          "17.6888, 19.116, 21.6755, 24.9694, 30.5365, 40.6945, 60.4183, 99.658, 178.059", \
          "22.4957, 24.0244, 26.7276, 30.1536, 35.869, 46.0887, 65.8193, 105.059, 183.46", \
          "29.1379, 30.8274, 33.7548, 37.346, 43.1824, 53.5633, 73.4817, 112.716, 191.105", \
          "38.0461, 39.9681, 43.2928, 47.2239, 53.322, 63.8064, 83.6891, 123.118, 201.557", \
          "50.0521, 52.2537, 56.1109, 60.6009, 67.2365, 78.0281, 97.9444, 137.256, 215.818" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "3.92677, 5.53109, 9.22141, 15.3072, 27.6607, 52.7174, 103.249, 204.617, 407.453", \
          "3.92907, 5.53808, 9.22266, 15.3119, 27.6616, 52.7175, 103.248, 204.617, 407.453", \
          "3.96137, 5.52637, 9.2336, 15.3194, 27.6651, 52.7168, 103.249, 204.617, 407.453", \
          "3.96521, 5.54111, 9.23871, 15.3263, 27.6668, 52.7175, 103.249, 204.617, 407.452", \
          "4.18924, 5.71593, 9.38262, 15.407, 27.7028, 52.7275, 103.25, 204.617, 407.452", \
          "4.77874, 6.29137, 9.85979, 15.8714, 28.0545, 52.9617, 103.361, 204.623, 407.452", \
          "5.91852, 7.37557, 10.7094, 16.434, 28.4699, 53.2999, 103.625, 204.851, 407.51", \
          "7.6511, 9.2532, 12.4139, 17.708, 29.2224, 53.6731, 103.915, 205.082, 407.777", \
          "10.0723, 11.9496, 15.2953, 20.1916, 30.966, 54.6572, 104.345, 205.429, 408.046" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.52538, 5.89738, 8.91532, 13.7, 23.1554, 42.2865, 81.2057, 159.884, 317.849", \
          "4.5309, 5.8929, 8.92341, 13.7043, 23.155, 42.2861, 81.2054, 159.885, 317.849", \
          "4.51032, 5.92081, 8.93248, 13.7192, 23.163, 42.2885, 81.2061, 159.885, 317.849", \
          "4.52807, 5.92355, 8.9546, 13.7262, 23.1656, 42.2894, 81.2063, 159.884, 317.849", \
          "4.77493, 6.12778, 9.07082, 13.8088, 23.2089, 42.3082, 81.2122, 159.886, 317.849", \
          "5.68473, 7.00681, 9.9066, 14.5604, 23.7871, 42.6848, 81.3858, 159.918, 317.851", \
          "7.12057, 8.40444, 11.1995, 15.6711, 24.7151, 43.452, 81.9302, 160.261, 317.954", \
          "9.0783, 10.4561, 13.3268, 17.6245, 26.2606, 44.45, 82.6134, 160.703, 318.317", \
          "11.5529, 13.145, 16.3252, 20.6894, 28.9556, 46.397, 83.68, 161.257, 318.689" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B * !C";
        cell_rise (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "10.0822, 11.4736, 14.0497, 17.5089, 23.6677, 35.4459, 58.7685, 105.323, 198.387", \
          "10.9856, 12.3735, 14.9435, 18.403, 24.5651, 36.3456, 59.6689, 106.223, 199.288", \
          "12.6426, 14.0205, 16.576, 20.0322, 26.2034, 37.9916, 61.3206, 107.878, 200.943", \
          "13.3453, 14.7179, 17.2692, 20.7249, 26.8982, 38.6907, 62.0221, 108.581, 201.647", \
          "15.661, 17.0735, 19.6556, 23.1223, 29.3055, 41.1086, 64.4478, 111.011, 204.08", \
          "19.9502, 21.4417, 24.1183, 27.6737, 33.9751, 45.833, 69.1795, 115.748, 208.82", \
          "25.8335, 27.5161, 30.3989, 34.0471, 40.3618, 52.2863, 75.777, 122.344, 215.415", \
          "33.6296, 35.6091, 38.936, 42.8616, 49.2947, 61.1897, 84.6203, 131.369, 224.451", \
          "43.8526, 46.1818, 50.1616, 54.6824, 61.5002, 73.491, 96.8851, 143.537, 236.778" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "12.84, 14.1155, 16.4705, 19.5705, 24.9417, 34.9794, 54.6779, 93.9242, 172.338", \
          "13.6804, 14.9526, 17.3045, 20.4048, 25.7777, 35.8163, 55.5151, 94.7614, 173.175", \
          "15.2647, 16.5357, 18.8776, 21.9746, 27.3501, 37.3921, 57.0934, 96.3407, 174.755", \
          "15.9576, 17.2253, 19.5646, 22.6604, 28.0369, 38.081, 57.7835, 97.0318, 175.447", \
          "18.5392, 19.8035, 22.1359, 25.2301, 30.6117, 40.6628, 60.3713, 99.6229, 178.04", \
          "23.5968, 24.9465, 27.3858, 30.5805, 36.0815, 46.1697, 65.8796, 105.132, 183.55", \
          "30.5284, 32.0254, 34.6307, 37.9221, 43.4783, 53.6909, 73.5734, 112.814, 191.221", \
          "39.7912, 41.5305, 44.4748, 47.9971, 53.6888, 63.9083, 83.7293, 123.172, 201.624", \
          "52.1777, 54.2103, 57.6623, 61.6367, 67.6721, 78.0185, 97.7974, 137.122, 215.709" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.31793, 5.91769, 9.59774, 15.6533, 27.9133, 52.843, 103.257, 204.57, 407.4", \
          "4.33278, 5.9111, 9.6054, 15.6539, 27.9117, 52.8433, 103.257, 204.571, 407.401", \
          "4.34924, 5.93922, 9.62829, 15.6725, 27.9232, 52.8444, 103.257, 204.571, 407.4", \
          "4.3761, 5.94728, 9.64781, 15.6847, 27.9269, 52.8465, 103.256, 204.571, 407.402", \
          "4.72293, 6.26044, 9.86597, 15.8335, 27.9968, 52.8734, 103.263, 204.572, 407.402", \
          "5.52664, 6.98882, 10.5058, 16.4099, 28.4421, 53.1645, 103.407, 204.586, 407.402", \
          "6.79523, 8.30907, 11.6292, 17.2306, 29.0336, 53.6042, 103.708, 204.826, 407.472", \
          "8.5753, 10.3162, 13.6779, 18.9334, 30.1486, 54.1936, 104.088, 205.07, 407.735", \
          "10.911, 13.0413, 16.848, 21.9616, 32.4871, 55.6262, 104.732, 205.467, 408.005" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "3.98578, 5.33365, 8.34173, 13.1137, 22.6302, 41.92, 81.0461, 159.887, 317.905", \
          "3.98507, 5.33463, 8.34229, 13.1151, 22.6302, 41.9199, 81.0461, 159.887, 317.905", \
          "4.02819, 5.35773, 8.35843, 13.1242, 22.6349, 41.923, 81.047, 159.887, 317.906", \
          "4.0124, 5.35131, 8.3609, 13.1275, 22.6354, 41.9222, 81.0467, 159.887, 317.906", \
          "4.14384, 5.44082, 8.4235, 13.1683, 22.6567, 41.9317, 81.0489, 159.887, 317.906", \
          "4.85331, 6.14584, 9.0752, 13.7675, 23.1088, 42.2207, 81.1716, 159.902, 317.905", \
          "6.09815, 7.34281, 10.1171, 14.6042, 23.8004, 42.8178, 81.6212, 160.207, 317.992", \
          "7.9633, 9.2855, 11.9654, 16.1849, 24.942, 43.4927, 82.117, 160.58, 318.353", \
          "10.4918, 11.967, 14.7892, 18.8507, 27.0772, 44.9056, 82.826, 160.984, 318.706" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * C";
        cell_rise (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.7685, 13.0369, 15.4539, 18.804, 24.9042, 36.6844, 60.0342, 106.618, 199.713", \
          "12.6224, 13.889, 16.3033, 19.653, 25.7554, 37.5363, 60.8853, 107.468, 200.562", \
          "14.2141, 15.4768, 17.8814, 21.2247, 27.3274, 39.1128, 62.4635, 109.047, 202.141", \
          "14.9067, 16.167, 18.5669, 21.9066, 28.0102, 39.7979, 63.1505, 109.734, 202.829", \
          "17.3993, 18.6687, 21.0683, 24.4053, 30.5106, 42.3066, 65.6659, 112.253, 205.348", \
          "22.038, 23.3707, 25.8418, 29.2479, 35.4569, 47.2864, 70.6568, 117.25, 210.347", \
          "28.4313, 29.9135, 32.4995, 35.9304, 42.1085, 54.0176, 77.5338, 124.136, 217.236", \
          "37.0077, 38.7724, 41.6842, 45.2509, 51.4379, 63.2734, 86.7451, 133.554, 226.673", \
          "48.4468, 50.5643, 54.0375, 57.9889, 64.3189, 76.1264, 99.5402, 146.257, 239.571" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "12.9933, 14.4074, 16.972, 20.2576, 25.7989, 35.9337, 55.643, 94.8746, 173.271", \
          "13.8129, 15.2215, 17.7806, 21.0661, 26.6095, 36.7459, 56.4555, 95.6873, 174.084", \
          "15.1436, 16.5459, 19.0927, 22.3744, 27.9212, 38.0614, 57.7737, 97.0066, 175.404", \
          "15.6988, 17.0975, 19.6421, 22.9237, 28.4723, 38.6146, 58.3281, 97.5618, 175.959", \
          "17.6131, 19.051, 21.6202, 24.9158, 30.4776, 40.6286, 60.3465, 99.5822, 177.981", \
          "21.0003, 22.5036, 25.2773, 28.7959, 34.6339, 44.927, 64.6631, 103.898, 182.297", \
          "26.1975, 27.7365, 30.593, 34.272, 40.2537, 50.7972, 70.9049, 110.172, 188.561", \
          "33.2203, 34.9632, 38.0438, 41.9304, 48.1998, 58.9059, 78.9855, 118.605, 197.147", \
          "42.7886, 44.8197, 48.387, 52.6477, 59.3429, 70.4373, 90.6345, 130.147, 208.911" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "3.98853, 5.5811, 9.25873, 15.3568, 27.7127, 52.7744, 103.31, 204.678, 407.512", \
          "3.98838, 5.57821, 9.25611, 15.3537, 27.7088, 52.771, 103.308, 204.677, 407.511", \
          "3.99847, 5.56189, 9.26604, 15.3517, 27.7042, 52.7644, 103.303, 204.673, 407.509", \
          "3.99735, 5.57544, 9.26732, 15.3574, 27.7041, 52.7623, 103.3, 204.671, 407.507", \
          "4.16311, 5.70613, 9.36173, 15.4118, 27.7265, 52.7654, 103.295, 204.664, 407.502", \
          "4.7561, 6.27034, 9.87065, 15.8778, 28.0821, 53.0027, 103.402, 204.671, 407.496", \
          "5.85143, 7.32903, 10.6767, 16.4176, 28.4951, 53.3582, 103.698, 204.921, 407.562", \
          "7.549, 9.1437, 12.3038, 17.6345, 29.1996, 53.7054, 103.994, 205.181, 407.869", \
          "9.8883, 11.7255, 15.0221, 19.9289, 30.7829, 54.5712, 104.359, 205.519, 408.173" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.28392, 5.69267, 8.78782, 13.6177, 23.1027, 42.2599, 81.1961, 159.883, 317.848", \
          "4.28264, 5.69234, 8.78833, 13.6177, 23.1017, 42.2597, 81.1959, 159.883, 317.849", \
          "4.27685, 5.6932, 8.79007, 13.6205, 23.106, 42.2611, 81.1968, 159.883, 317.849", \
          "4.2665, 5.68696, 8.79742, 13.627, 23.1078, 42.2618, 81.1964, 159.883, 317.849", \
          "4.53297, 5.96241, 8.98242, 13.7427, 23.1736, 42.2925, 81.2072, 159.885, 317.849", \
          "4.80561, 6.39576, 9.68431, 14.6216, 23.9888, 42.8883, 81.5224, 159.945, 317.852", \
          "5.60334, 7.10044, 10.4132, 15.3524, 24.8101, 43.8068, 82.3002, 160.527, 318.066", \
          "7.1947, 8.6846, 11.8865, 16.7599, 26.0303, 44.7179, 83.0943, 161.172, 318.65", \
          "9.6167, 11.2012, 14.4287, 19.1923, 28.2426, 46.4506, 84.1815, 161.837, 319.207" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !C";
        cell_rise (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "10.7939, 12.1653, 14.7321, 18.1911, 24.3496, 36.1247, 59.4439, 105.996, 199.059", \
          "11.5784, 12.9479, 15.5103, 18.9691, 25.1302, 36.9076, 60.227, 106.778, 199.841", \
          "12.8362, 14.1996, 16.7506, 20.2062, 26.3733, 38.1571, 61.4802, 108.034, 201.097", \
          "13.3552, 14.7158, 17.2648, 20.7206, 26.8899, 38.6763, 62.0014, 108.555, 201.619", \
          "14.9071, 16.3582, 19.0141, 22.5091, 28.6975, 40.4944, 63.8244, 110.381, 203.446", \
          "18.088, 19.5636, 22.3016, 25.9349, 32.3327, 44.2724, 67.6168, 114.179, 207.247", \
          "22.8896, 24.4241, 27.2765, 31.0088, 37.4394, 49.4815, 73.113, 119.688, 212.758", \
          "29.1583, 30.9504, 34.0441, 37.9984, 44.5872, 56.6424, 80.2037, 127.097, 220.227", \
          "36.9633, 39.1338, 42.8292, 47.1762, 54.1598, 66.4001, 89.9824, 136.779, 230.172" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "14.2206, 15.5017, 17.8657, 20.977, 26.3597, 36.41, 56.1241, 95.3877, 173.821", \
          "14.9479, 16.2274, 18.5878, 21.699, 27.0826, 37.1331, 56.8465, 96.1089, 174.541", \
          "16.4101, 17.6855, 20.0366, 23.1422, 28.5262, 38.5782, 58.2914, 97.5528, 175.984", \
          "17.0655, 18.3403, 20.6863, 23.7896, 29.1745, 39.2275, 58.9415, 98.2028, 176.634", \
          "19.5834, 20.8508, 23.1883, 26.2873, 31.6749, 41.7346, 61.453, 100.716, 179.146", \
          "24.7386, 26.0847, 28.5278, 31.7286, 37.2281, 47.3251, 67.0509, 106.316, 184.746", \
          "31.8509, 33.3436, 35.9435, 39.2339, 44.7978, 55.0326, 74.9409, 114.209, 192.633", \
          "41.4838, 43.215, 46.1443, 49.6562, 55.3468, 65.582, 85.4356, 124.926, 203.414", \
          "54.5963, 56.617, 60.0336, 63.9694, 69.9734, 80.3134, 100.117, 139.491, 218.138" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.15087, 5.77877, 9.52967, 15.6067, 27.8914, 52.8345, 103.254, 204.571, 407.402", \
          "4.13841, 5.78178, 9.53246, 15.6074, 27.8894, 52.8342, 103.254, 204.571, 407.402", \
          "4.13879, 5.79283, 9.53523, 15.6205, 27.894, 52.8328, 103.255, 204.571, 407.402", \
          "4.17055, 5.80408, 9.5598, 15.6274, 27.8984, 52.8361, 103.254, 204.571, 407.402", \
          "4.43493, 6.17122, 9.88336, 15.8666, 28.0232, 52.8844, 103.266, 204.572, 407.402", \
          "4.66562, 6.4546, 10.3308, 16.4729, 28.612, 53.342, 103.534, 204.607, 407.402", \
          "5.44446, 7.17978, 10.9998, 17.0133, 29.1301, 53.8763, 103.971, 205.016, 407.551", \
          "6.9563, 8.7331, 12.464, 18.2568, 30.0219, 54.4174, 104.456, 205.385, 407.966", \
          "9.3329, 11.3752, 15.178, 20.7966, 32.0287, 55.7794, 105.141, 205.908, 408.371" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.06297, 5.38153, 8.3714, 13.1489, 22.6646, 41.965, 81.1012, 159.949, 317.97", \
          "4.07546, 5.39469, 8.37576, 13.1474, 22.6589, 41.962, 81.0974, 159.946, 317.968", \
          "4.07191, 5.39178, 8.37826, 13.1497, 22.6563, 41.956, 81.0903, 159.94, 317.963", \
          "4.0719, 5.39849, 8.38987, 13.1493, 22.6591, 41.9549, 81.0884, 159.937, 317.961", \
          "4.11818, 5.44182, 8.4258, 13.1791, 22.6707, 41.9565, 81.0842, 159.931, 317.954", \
          "4.85383, 6.13581, 9.05912, 13.7473, 23.1121, 42.2342, 81.1965, 159.947, 317.95", \
          "6.06204, 7.30114, 10.0808, 14.585, 23.808, 42.8548, 81.6857, 160.279, 318.049", \
          "7.8765, 9.2077, 11.8919, 16.1148, 24.9035, 43.5054, 82.1862, 160.683, 318.459", \
          "10.3491, 11.7991, 14.604, 18.6476, 26.9157, 44.8188, 82.8324, 161.079, 318.851" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * B";
        cell_rise (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "11.0314, 12.2979, 14.7082, 18.0497, 24.1429, 35.9252, 59.2791, 105.867, 198.965", \
          "11.8022, 13.0669, 15.4752, 18.8144, 24.9068, 36.6875, 60.0402, 106.627, 199.724", \
          "13.1117, 14.3729, 16.7745, 20.11, 26.204, 37.9857, 61.339, 107.925, 201.022", \
          "13.6563, 14.9173, 17.3154, 20.6522, 26.7461, 38.53, 61.8836, 108.47, 201.567", \
          "15.5169, 16.8052, 19.2295, 22.5764, 28.678, 40.4676, 63.8247, 110.413, 203.509", \
          "19.2831, 20.6393, 23.1448, 26.554, 32.7157, 44.5411, 67.9084, 114.501, 207.6", \
          "24.7583, 26.2507, 28.9052, 32.4024, 38.6077, 50.4626, 73.8896, 120.49, 213.59", \
          "32.0907, 33.8431, 36.8123, 40.5008, 46.808, 58.6804, 82.0956, 128.758, 221.87", \
          "41.6655, 43.7857, 47.3179, 51.4183, 57.9763, 69.9413, 93.3913, 140.053, 233.218" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "13.2865, 14.5579, 16.9071, 20.0026, 25.3718, 35.4096, 55.109, 94.3559, 172.77", \
          "14.2019, 15.4739, 17.8226, 20.9188, 26.2892, 36.3275, 56.0269, 95.2739, 173.688", \
          "15.6572, 16.9273, 19.2717, 22.3672, 27.7396, 37.7802, 57.4811, 96.7289, 175.144", \
          "16.2509, 17.5197, 19.8625, 22.9575, 28.3307, 38.3729, 58.0749, 97.3231, 175.738", \
          "18.3747, 19.646, 21.9889, 25.0874, 30.4669, 40.5141, 60.2195, 99.4697, 177.886", \
          "22.5662, 23.9293, 26.3955, 29.5969, 35.0717, 45.1625, 64.8773, 104.131, 182.548", \
          "28.4873, 29.9899, 32.6525, 36.0197, 41.6372, 51.8366, 71.6332, 110.89, 189.303", \
          "36.4954, 38.2253, 41.2238, 44.8728, 50.7339, 61.0675, 80.8786, 120.203, 198.636", \
          "47.5849, 49.6137, 53.1022, 57.2047, 63.4883, 74.0974, 93.9963, 133.311, 211.782" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "3.99205, 5.5588, 9.26553, 15.3555, 27.7147, 52.7754, 103.31, 204.678, 407.512", \
          "3.99737, 5.55526, 9.26322, 15.3512, 27.708, 52.7675, 103.304, 204.674, 407.51", \
          "3.99384, 5.57654, 9.26201, 15.3564, 27.7043, 52.7607, 103.297, 204.668, 407.505", \
          "3.97994, 5.5755, 9.27002, 15.3533, 27.7036, 52.7607, 103.295, 204.666, 407.504", \
          "4.16937, 5.74652, 9.39863, 15.4415, 27.7487, 52.7772, 103.297, 204.664, 407.5", \
          "4.60546, 6.16866, 9.80074, 15.7989, 28.0079, 52.9369, 103.377, 204.68, 407.502", \
          "5.39889, 7.00376, 10.539, 16.3691, 28.4151, 53.2031, 103.531, 204.793, 407.552", \
          "6.8607, 8.5475, 11.9894, 17.558, 29.2295, 53.669, 103.791, 204.94, 407.678", \
          "9.008, 10.9597, 14.5171, 19.7995, 30.9141, 54.7472, 104.373, 205.287, 407.895" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.00122, 5.33929, 8.33651, 13.1204, 22.6319, 41.9217, 81.0468, 159.888, 317.905", \
          "3.99458, 5.33601, 8.34547, 13.1164, 22.632, 41.9207, 81.0463, 159.887, 317.905", \
          "4.00062, 5.34138, 8.35184, 13.1214, 22.6338, 41.9213, 81.0465, 159.887, 317.905", \
          "4.02394, 5.34764, 8.35084, 13.1311, 22.6337, 41.924, 81.0471, 159.888, 317.906", \
          "4.12257, 5.42954, 8.41899, 13.1664, 22.6563, 41.9318, 81.0498, 159.888, 317.906", \
          "4.6406, 5.96365, 8.96018, 13.6566, 23.0257, 42.1676, 81.1603, 159.915, 317.912", \
          "5.53576, 6.9121, 9.87905, 14.5097, 23.7452, 42.7044, 81.4913, 160.097, 317.984", \
          "7.0615, 8.4978, 11.4909, 16.0101, 24.9828, 43.5567, 82.0192, 160.378, 318.169", \
          "9.2776, 10.8599, 13.9648, 18.4245, 27.084, 45.1225, 82.9784, 160.89, 318.455" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !B";
        cell_rise (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "10.9853, 12.2455, 14.6486, 17.9801, 24.0588, 35.8226, 59.1579, 105.728, 198.807", \
          "11.8193, 13.0791, 15.4811, 18.8126, 24.8926, 36.6573, 59.9929, 106.563, 199.642", \
          "13.1635, 14.4203, 16.8167, 20.1461, 26.2296, 37.9976, 61.3362, 107.907, 200.987", \
          "13.7145, 14.9713, 17.3646, 20.6947, 26.7787, 38.5497, 61.8892, 108.461, 201.541", \
          "15.5862, 16.8709, 19.2917, 22.6332, 28.726, 40.5038, 63.8479, 110.422, 203.504", \
          "19.3527, 20.7082, 23.2137, 26.6223, 32.7797, 44.5956, 67.9506, 114.531, 207.616", \
          "24.7934, 26.2913, 28.9544, 32.4574, 38.6628, 50.5117, 73.9307, 120.519, 213.606", \
          "32.001, 33.7669, 36.763, 40.4718, 46.7901, 58.6604, 82.0677, 128.722, 221.822", \
          "41.3241, 43.4692, 47.0537, 51.2057, 57.8011, 69.7756, 93.2183, 139.869, 233.023" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "13.3702, 14.647, 17.0006, 20.1013, 25.4789, 35.53, 55.247, 94.5129, 172.948", \
          "14.2309, 15.5071, 17.8591, 20.959, 26.3356, 36.3845, 56.0989, 95.3624, 173.795", \
          "15.6439, 16.9172, 19.2648, 22.3634, 27.7411, 37.791, 57.5049, 96.7671, 175.198", \
          "16.2275, 17.5002, 19.846, 22.9441, 28.3224, 38.3735, 58.0881, 97.3503, 175.781", \
          "18.3298, 19.6036, 21.9497, 25.0508, 30.435, 40.4908, 60.2081, 99.4714, 177.902", \
          "22.5138, 23.8787, 26.3438, 29.5434, 35.0188, 45.1157, 64.842, 104.108, 182.539", \
          "28.4861, 29.9867, 32.6416, 35.9998, 41.6104, 51.8101, 71.6133, 110.882, 189.309", \
          "36.6864, 38.4112, 41.3873, 45.0114, 50.8499, 61.1735, 80.9892, 120.321, 198.766", \
          "48.0675, 50.0821, 53.5318, 57.5865, 63.8194, 74.3959, 94.2919, 133.617, 212.1" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "3.95714, 5.51224, 9.22237, 15.3099, 27.6634, 52.7162, 103.249, 204.617, 407.452", \
          "3.95815, 5.51467, 9.22389, 15.3106, 27.6636, 52.7163, 103.249, 204.617, 407.453", \
          "3.96306, 5.53729, 9.22959, 15.3203, 27.6651, 52.7174, 103.249, 204.617, 407.453", \
          "3.93421, 5.54814, 9.23837, 15.3204, 27.6659, 52.7189, 103.249, 204.617, 407.453", \
          "4.12355, 5.71043, 9.36522, 15.4128, 27.7148, 52.7389, 103.254, 204.619, 407.453", \
          "4.57285, 6.14253, 9.7809, 15.778, 27.9822, 52.9059, 103.34, 204.639, 407.459", \
          "5.39367, 6.99148, 10.5394, 16.3675, 28.4035, 53.1843, 103.501, 204.758, 407.512", \
          "6.8739, 8.5816, 12.042, 17.6019, 29.2565, 53.6697, 103.773, 204.908, 407.642", \
          "9.0725, 11.0519, 14.6609, 19.9515, 31.0333, 54.8064, 104.377, 205.26, 407.858" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.5755, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "4.04302, 5.38218, 8.38356, 13.1518, 22.6675, 41.9643, 81.0996, 159.947, 317.969", \
          "4.04599, 5.38215, 8.38113, 13.1473, 22.6604, 41.9563, 81.0907, 159.939, 317.963", \
          "4.03553, 5.37698, 8.38254, 13.1484, 22.6598, 41.9517, 81.0848, 159.933, 317.956", \
          "4.06689, 5.38853, 8.38008, 13.1568, 22.6588, 41.9533, 81.084, 159.932, 317.955", \
          "4.14689, 5.4599, 8.44572, 13.191, 22.6817, 41.9593, 81.0847, 159.929, 317.951", \
          "4.68393, 6.00563, 8.98194, 13.6757, 23.0411, 42.1892, 81.191, 159.954, 317.955", \
          "5.56443, 6.93366, 9.88363, 14.5056, 23.7411, 42.7074, 81.5095, 160.129, 318.024", \
          "7.0717, 8.5048, 11.456, 15.9463, 24.9284, 43.5275, 82.0158, 160.4, 318.203", \
          "9.2407, 10.7946, 13.8537, 18.2751, 26.9322, 45.015, 82.9323, 160.896, 318.488" \
          );
        }
      }
    }
  }
}
