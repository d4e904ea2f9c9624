/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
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
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
    index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
    index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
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
      capacitance : 0.24426;
      rise_capacitance : 0.24426;
      fall_capacitance : 0.234847;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (A2) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.238571;
      rise_capacitance : 0.237279;
      fall_capacitance : 0.238571;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.248618;
      rise_capacitance : 0.241828;
      fall_capacitance : 0.248618;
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
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.74748, 10.6726, 16.5121, 21.359, 28.0389, 37.551, 50.9851, 69.9703, 96.8086, 188.412", \
          "9.0267, 12.0037, 17.8953, 22.7408, 29.4693, 39, 52.4488, 71.4455, 98.2922, 189.908", \
          "9.51914, 12.5592, 18.4624, 23.3156, 30.0512, 39.5898, 53.0435, 72.0448, 98.8955, 190.515", \
          "11.0385, 14.4978, 20.5836, 25.4582, 32.2194, 41.7796, 55.2525, 74.2692, 101.131, 192.768", \
          "13.9155, 18.213, 25.4535, 30.775, 37.6819, 47.2886, 60.8024, 79.8538, 106.744, 198.419", \
          "17.7818, 23.5064, 32.6488, 39.1207, 47.3431, 57.9728, 71.8558, 90.9843, 117.934, 209.688", \
          "20.1439, 26.8211, 37.3146, 44.6058, 53.786, 65.4779, 80.527, 100.163, 127.179, 219.011", \
          "22.9081, 30.6563, 42.814, 51.1614, 61.5227, 74.5626, 91.1288, 112.427, 140.195, 232.178", \
          "26.1428, 35.1387, 49.1867, 58.8267, 70.6994, 85.4569, 103.953, 127.409, 157.542, 250.75", \
          "29.9098, 40.3339, 56.5907, 67.7475, 81.4869, 98.3767, 119.315, 145.524, 178.723, 276.876", \
          "34.9685, 47.4262, 66.7928, 80.0129, 96.2994, 116.354, 140.942, 171.274, 209.164, 318.213" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.73374, 8.96886, 13.3505, 16.9546, 22.0355, 29.2092, 39.3459, 53.6739, 73.9305, 143.078", \
          "8.41477, 10.6808, 15.0823, 18.6949, 23.7833, 30.9631, 41.1036, 55.4346, 75.6941, 144.845", \
          "9.05766, 11.4079, 15.8166, 19.4317, 24.5226, 31.7044, 41.8465, 56.1787, 76.4391, 145.591", \
          "11.0329, 13.917, 18.5911, 22.2128, 27.311, 34.4991, 44.6462, 58.9818, 79.2447, 148.4", \
          "14.616, 18.508, 24.7153, 29.02, 34.4037, 41.6077, 51.7613, 66.1022, 86.3684, 155.528", \
          "19.4031, 24.6923, 33.1336, 38.9509, 46.1489, 55.0206, 66.0057, 80.3848, 100.654, 169.808", \
          "22.3455, 28.5169, 38.3652, 45.1737, 53.5559, 63.8694, 76.536, 92.1693, 112.505, 181.656", \
          "25.7617, 32.9068, 44.4245, 52.3548, 62.164, 74.1838, 88.9127, 106.952, 129.164, 198.43", \
          "29.6958, 37.9793, 51.3725, 60.6686, 72.1001, 86.1636, 103.34, 124.316, 149.959, 222.165", \
          "34.2392, 43.8539, 59.3606, 70.1887, 83.5905, 99.9947, 120.083, 144.559, 174.375, 255.455", \
          "40.4556, 51.8758, 70.3439, 83.1833, 99.1707, 118.906, 143.004, 172.366, 208.126, 304.493" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "9.33148, 15.4142, 27.6425, 37.7735, 52.11, 72.3821, 101.051, 141.596, 198.941, 394.72", \
          "9.88113, 15.7644, 27.7266, 37.7802, 52.1076, 72.3783, 101.051, 141.599, 198.94, 394.72", \
          "10.2025, 16.0161, 27.8863, 37.8612, 52.113, 72.3805, 101.049, 141.598, 198.94, 394.72", \
          "11.7136, 17.2101, 28.7314, 38.5087, 52.5314, 72.5329, 101.052, 141.599, 198.94, 394.72", \
          "15.1854, 21.1306, 31.9933, 41.2918, 54.8112, 74.2518, 102.151, 142.055, 198.993, 394.72", \
          "20.9481, 27.7633, 39.7754, 49.0296, 61.7029, 80.2096, 107.06, 145.781, 201.432, 394.885", \
          "25.0618, 32.5062, 45.4371, 55.2421, 68.405, 86.3521, 112.463, 150.366, 205.054, 396.303", \
          "30.1208, 38.4661, 52.6021, 63.1016, 77.0971, 95.7764, 121.214, 158.089, 211.617, 400.01", \
          "36.3029, 45.7719, 61.5491, 73.0843, 88.1394, 108.007, 134.484, 170.519, 222.62, 407.44", \
          "43.9029, 54.6996, 72.6535, 85.4588, 102.008, 123.471, 151.694, 189.229, 240.244, 420.765", \
          "55.1549, 67.8975, 88.8061, 103.725, 122.559, 146.593, 177.61, 218.179, 271.882, 447.907" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.14206, 12.4795, 21.3558, 28.7513, 39.2155, 54.0033, 74.9204, 104.497, 146.329, 289.135", \
          "9.00575, 13.1091, 21.6425, 28.8679, 39.2193, 54.0048, 74.9204, 104.499, 146.33, 289.135", \
          "9.47322, 13.4957, 21.9105, 29.0437, 39.3021, 54.0063, 74.9204, 104.499, 146.33, 289.135", \
          "11.4817, 15.2856, 23.2924, 30.1557, 40.0945, 54.4118, 74.9991, 104.5, 146.329, 289.136", \
          "15.0976, 19.8519, 27.9884, 34.4236, 43.7723, 57.3561, 77.0719, 105.561, 146.596, 289.135", \
          "20.8847, 26.8224, 36.7422, 44.0225, 53.4059, 66.2801, 84.8277, 111.808, 151.057, 289.779", \
          "24.9826, 31.6997, 42.7542, 50.7509, 61.0978, 74.4629, 92.6758, 118.853, 156.929, 292.621", \
          "30.0184, 37.7855, 50.2774, 59.1865, 70.5754, 85.2543, 104.241, 130.008, 166.979, 299.042", \
          "36.3566, 45.3376, 59.6389, 69.6861, 82.4109, 98.6047, 119.419, 146.348, 182.805, 310.996", \
          "44.3808, 54.7829, 71.3267, 82.7607, 97.1198, 115.24, 138.248, 167.746, 205.889, 331.286", \
          "56.5502, 69.051, 88.6124, 102.193, 118.988, 139.883, 166.182, 199.429, 241.896, 369.821" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * B";
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.17887, 10.2252, 12.681, 16.0974, 20.8923, 27.6375, 37.1494, 50.583, 69.5651, 96.3989, 187.991", \
          "8.74352, 11.8083, 14.2723, 17.7226, 22.5427, 29.3118, 38.8471, 52.2959, 71.291, 98.1346, 189.739", \
          "9.36228, 12.4942, 14.9624, 18.4158, 23.243, 30.0199, 39.5622, 53.0169, 72.0168, 98.8642, 190.473", \
          "11.2023, 14.9897, 17.6025, 21.0602, 25.9042, 32.7008, 42.26, 55.7339, 74.7485, 101.608, 193.233", \
          "14.5374, 19.5827, 23.0733, 27.3912, 32.735, 39.5757, 49.1577, 62.6535, 81.6907, 108.57, 200.226", \
          "19.0084, 25.7892, 30.4876, 36.291, 43.4209, 52.1773, 62.9461, 76.6037, 95.6628, 122.558, 214.24", \
          "21.7733, 29.6342, 35.0818, 41.8232, 50.1183, 60.2695, 72.7071, 87.9721, 107.278, 134.188, 225.875", \
          "25.0094, 34.0468, 40.379, 48.2117, 57.8464, 69.6696, 84.0942, 101.739, 123.363, 150.657, 242.362", \
          "28.7837, 39.168, 46.461, 55.5581, 66.7657, 80.4996, 97.3136, 117.786, 142.794, 173.414, 265.721", \
          "33.2065, 45.1589, 53.5306, 63.998, 77.01, 92.9981, 112.532, 136.406, 165.43, 200.855, 298.763", \
          "39.3462, 53.4439, 63.3238, 75.6497, 90.9635, 109.974, 133.323, 161.777, 196.532, 238.723, 353.004" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.95926, 8.23089, 10.0729, 12.6449, 16.2516, 21.3379, 28.5149, 38.6522, 52.9799, 73.2361, 142.383", \
          "7.51115, 9.9042, 11.7614, 14.3477, 17.9781, 23.0784, 30.2666, 40.4142, 54.7498, 75.0116, 144.165", \
          "8.05024, 10.6092, 12.4779, 15.0693, 18.7057, 23.8112, 31.0037, 41.1548, 55.4931, 75.757, 144.913", \
          "9.70641, 12.8959, 15.0873, 17.8032, 21.4537, 26.5741, 33.7799, 43.9409, 58.2875, 78.5585, 147.723", \
          "12.6569, 16.9824, 19.9477, 23.6024, 28.0803, 33.6045, 40.839, 51.0189, 65.3799, 85.6618, 154.843", \
          "16.5716, 22.4568, 26.4922, 31.4696, 37.549, 44.9739, 54.0418, 65.1845, 79.6109, 99.9071, 169.1", \
          "18.9664, 25.8128, 30.5411, 36.3402, 43.4543, 52.1176, 62.672, 75.5432, 91.3393, 111.728, 180.93", \
          "21.6955, 29.6483, 35.161, 41.9626, 50.2602, 60.3966, 72.7182, 87.6964, 105.948, 128.327, 197.68", \
          "24.7636, 34.041, 40.4387, 48.3665, 58.1025, 69.9409, 84.353, 101.848, 123.083, 148.945, 221.385", \
          "28.1979, 39.0064, 46.4757, 55.6807, 67.029, 80.9214, 97.7688, 118.229, 143.04, 173.126, 254.607", \
          "32.6194, 45.5953, 54.5224, 65.5611, 79.1021, 95.7013, 116.005, 140.612, 170.392, 206.516, 303.423" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "9.334, 15.4112, 20.4803, 27.641, 37.7763, 52.1042, 72.3795, 101.052, 141.599, 198.939, 394.72", \
          "10.2528, 15.8967, 20.7361, 27.7341, 37.77, 52.1094, 72.3804, 101.05, 141.598, 198.94, 394.72", \
          "10.7776, 16.2703, 21.031, 27.9313, 37.856, 52.1103, 72.3808, 101.049, 141.598, 198.94, 394.72", \
          "12.9735, 18.0743, 22.589, 29.1605, 38.7473, 52.5765, 72.4936, 101.052, 141.597, 198.94, 394.72", \
          "17.1595, 23.4358, 27.7541, 33.8479, 42.7793, 55.8299, 74.8318, 102.345, 142.003, 198.941, 394.72", \
          "23.1483, 31.1032, 36.7779, 43.9996, 53.162, 65.4309, 83.2607, 109.248, 147.085, 201.929, 394.745", \
          "27.2112, 36.262, 42.6603, 50.7808, 61.0789, 74.1955, 91.6111, 116.816, 153.519, 206.956, 396.248", \
          "32.1154, 42.537, 49.8514, 59.036, 70.6125, 85.2558, 103.924, 128.644, 164.276, 216.134, 401.126", \
          "38.2105, 50.1968, 58.5795, 69.0656, 82.1959, 98.6623, 119.448, 145.948, 181.013, 231.404, 411.389", \
          "45.8591, 59.5334, 69.2125, 81.2676, 96.2453, 114.949, 138.341, 167.811, 205.347, 255.075, 429.938", \
          "57.3303, 73.384, 84.6928, 98.9061, 116.583, 138.427, 165.62, 199.512, 242.1, 296.155, 467.341" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.91089, 11.2545, 14.9441, 20.1668, 27.5532, 38.0166, 52.7989, 73.7078, 103.275, 145.097, 287.879", \
          "7.90489, 11.925, 15.406, 20.426, 27.6516, 38.0128, 52.7994, 73.7071, 103.278, 145.097, 287.88", \
          "8.40606, 12.3257, 15.7348, 20.6876, 27.8225, 38.0808, 52.7994, 73.707, 103.278, 145.097, 287.88", \
          "10.2906, 14.1541, 17.3864, 22.0791, 28.9259, 38.8596, 53.1752, 73.7716, 103.278, 145.096, 287.88", \
          "13.7195, 18.6218, 22.2687, 26.837, 33.2356, 42.541, 56.1046, 75.81, 104.303, 145.346, 287.879", \
          "19.2375, 25.376, 29.8027, 35.4669, 42.8009, 52.234, 65.0561, 83.5761, 110.533, 149.774, 288.503", \
          "23.1229, 30.118, 35.0761, 41.3872, 49.4647, 59.8579, 73.2778, 91.4397, 117.59, 155.642, 291.323", \
          "27.9488, 36.067, 41.6895, 48.797, 57.8086, 69.271, 83.9981, 103.045, 128.76, 165.703, 297.732", \
          "34.103, 43.4429, 49.9597, 58.0655, 68.2121, 81.0348, 97.2956, 118.166, 145.138, 181.547, 309.681", \
          "41.9183, 52.733, 60.2421, 69.6259, 81.2123, 95.6697, 113.881, 136.947, 166.49, 204.672, 329.988", \
          "53.7462, 66.8221, 75.7356, 86.8014, 100.539, 117.494, 138.486, 164.854, 198.145, 240.643, 368.55" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * A2";
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "5.3452, 6.86333, 9.82133, 12.2457, 15.6712, 20.5006, 27.3226, 36.9663, 50.5986, 69.8736, 97.13", \
          "7.13643, 8.78224, 11.764, 14.1973, 17.628, 22.4626, 29.2885, 38.9361, 52.5706, 71.8472, 99.1051", \
          "7.76602, 9.56399, 12.5823, 15.0179, 18.4524, 23.2893, 30.1173, 39.7654, 53.4011, 72.6785, 99.9367", \
          "9.71422, 11.992, 15.5939, 18.1022, 21.5487, 26.3952, 33.2302, 42.884, 56.5236, 75.8042, 103.064", \
          "13.2252, 16.4511, 21.4747, 24.8934, 29.0799, 34.2331, 41.1012, 50.7736, 64.4284, 83.7184, 110.986", \
          "17.8993, 22.4618, 29.5808, 34.4031, 40.2539, 47.362, 55.9712, 66.4701, 80.192, 99.5222, 126.814", \
          "20.744, 26.1441, 34.6278, 40.3686, 47.3544, 55.7721, 65.9479, 78.23, 93.1654, 112.573, 139.903", \
          "24.0207, 30.3423, 40.4319, 47.278, 55.5874, 65.6429, 77.6996, 92.2202, 109.701, 130.913, 158.364", \
          "27.7733, 35.1804, 47.0418, 55.1999, 65.1219, 77.0775, 91.4836, 108.695, 129.365, 154.2, 184.293", \
          "32.1003, 40.7294, 54.6201, 64.2257, 76.0314, 90.3192, 107.446, 128.013, 152.52, 181.889, 217.128", \
          "37.9835, 48.2981, 64.957, 76.5102, 90.7554, 108.221, 129.32, 154.513, 184.68, 220.578, 263.458" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "6.35289, 8.59368, 12.972, 16.5737, 21.6529, 28.825, 38.9592, 53.2847, 73.5404, 102.182, 142.686", \
          "7.57499, 9.9068, 14.3127, 17.9314, 23.0228, 30.2047, 40.3475, 54.6803, 74.9401, 103.585, 144.091", \
          "8.00637, 10.4388, 14.8649, 18.487, 23.5831, 30.7691, 40.9146, 55.2495, 75.5114, 104.158, 144.665", \
          "9.42748, 12.1569, 16.9151, 20.5566, 25.6673, 32.8665, 43.0231, 57.367, 77.6359, 106.288, 146.799", \
          "12.1533, 15.5889, 21.244, 25.3936, 30.8567, 38.1501, 48.3341, 62.6991, 82.9852, 111.65, 152.171", \
          "15.7204, 20.4607, 27.8003, 32.9146, 39.4018, 47.7763, 58.7384, 73.3343, 93.6626, 122.357, 162.9", \
          "17.8246, 23.436, 32.0579, 37.9084, 45.2179, 54.4478, 66.323, 81.8415, 102.484, 131.215, 171.78", \
          "20.172, 26.8253, 36.9814, 43.8334, 52.211, 62.6248, 75.7324, 92.5576, 114.519, 143.711, 184.324", \
          "22.8587, 30.6925, 42.6376, 50.6932, 60.5036, 72.4524, 87.2518, 105.842, 129.666, 160.736, 202.018", \
          "25.9789, 35.1316, 49.1722, 58.601, 70.1142, 84.1013, 101.095, 122.093, 148.433, 182.151, 226.103", \
          "30.2006, 41.1933, 58.0573, 69.4485, 83.278, 100.111, 120.54, 145.301, 175.721, 213.759, 262.213" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "5.81865, 8.80234, 15.001, 20.2276, 27.6519, 38.1515, 53.0095, 74.0271, 103.741, 145.766, 205.189", \
          "6.90807, 9.71915, 15.5884, 20.5946, 27.8212, 38.1834, 53.0113, 74.0276, 103.742, 145.766, 205.189", \
          "7.49862, 10.2035, 15.9496, 20.9054, 28.0316, 38.2962, 53.0153, 74.0269, 103.741, 145.766, 205.189", \
          "9.55742, 12.3462, 17.7214, 22.418, 29.2499, 39.1826, 53.5109, 74.153, 103.742, 145.766, 205.189", \
          "13.6007, 17.2922, 23.2206, 27.5643, 33.8566, 43.1121, 56.6663, 76.388, 104.944, 146.096, 205.19", \
          "19.6994, 24.7446, 32.6677, 38.1264, 44.9906, 53.7178, 66.2158, 84.5959, 111.533, 150.831, 207.791", \
          "23.79, 29.7854, 39.0457, 45.3888, 53.2311, 63.0131, 75.413, 93.0329, 118.962, 156.988, 212.5", \
          "28.7037, 35.9029, 46.849, 54.2798, 63.3741, 74.5894, 88.5104, 106.088, 130.962, 167.568, 221.276", \
          "34.759, 43.271, 56.357, 65.1145, 75.791, 88.7981, 104.781, 124.565, 149.465, 184.603, 236.308", \
          "42.2655, 52.2975, 67.9003, 78.318, 90.9023, 106.194, 124.745, 147.474, 175.545, 210.812, 260.461", \
          "53.4405, 65.6589, 84.5474, 97.3565, 112.852, 131.401, 153.827, 180.94, 214.023, 254.736, 305.457" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "6.90164, 11.2811, 20.1726, 27.5641, 38.0135, 52.7934, 73.7051, 103.277, 145.095, 204.238, 287.88", \
          "7.41344, 11.678, 20.3739, 27.6596, 38.023, 52.799, 73.7065, 103.278, 145.097, 204.238, 287.88", \
          "7.74048, 11.9056, 20.5368, 27.7818, 38.1017, 52.8008, 73.7039, 103.278, 145.097, 204.238, 287.88", \
          "8.98462, 13.0294, 21.3706, 28.4564, 38.6149, 53.1332, 73.8221, 103.279, 145.097, 204.238, 287.88", \
          "11.6568, 16.1797, 24.4797, 31.1535, 40.8976, 54.9543, 75.1605, 104.1, 145.412, 204.263, 287.88", \
          "16.5633, 21.7356, 30.8666, 37.9151, 47.5312, 60.7858, 80.077, 108.034, 148.293, 206.049, 288.589", \
          "20.2618, 25.895, 35.6989, 43.0996, 53.0663, 66.6302, 85.3666, 112.574, 152.023, 208.884, 290.511", \
          "25.059, 31.3372, 41.9846, 49.9122, 60.4118, 74.5072, 93.6615, 120.141, 158.532, 214.236, 294.578", \
          "31.267, 38.2805, 50.1198, 58.7273, 69.9992, 84.8942, 104.837, 131.901, 169.322, 223.534, 302.224", \
          "38.9873, 47.0561, 60.4382, 70.0462, 82.3583, 98.3873, 119.504, 147.721, 185.979, 238.878, 315.466", \
          "50.2116, 60.064, 75.8598, 87.0272, 101.173, 119.092, 142.215, 172.511, 212.8, 267.242, 342.038" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * !A2";
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.41943, 6.93873, 9.90988, 12.3568, 15.7954, 20.6539, 27.5117, 37.1886, 50.8437, 97.3948", \
          "7.21504, 8.84771, 11.8537, 14.3008, 17.7527, 22.6164, 29.4783, 39.159, 52.816, 99.3694", \
          "7.85207, 9.63704, 12.6709, 15.1242, 18.5771, 23.4431, 30.307, 39.9884, 53.6467, 100.202", \
          "9.83924, 12.1083, 15.6913, 18.2074, 21.6741, 26.5497, 33.4207, 43.1079, 56.7702, 103.33", \
          "13.455, 16.6425, 21.6434, 25.0591, 29.2388, 34.3928, 41.2934, 51.0012, 64.6768, 111.253", \
          "18.3355, 22.8232, 29.8943, 34.7046, 40.533, 47.627, 56.2216, 66.7068, 80.4456, 127.083", \
          "21.3395, 26.6505, 35.0609, 40.7734, 47.7295, 56.1174, 66.2658, 78.5188, 93.4258, 140.174", \
          "24.8441, 31.0459, 41.0364, 47.8512, 56.0871, 66.0918, 78.0984, 92.573, 110.01, 158.637", \
          "28.9209, 36.1456, 47.8636, 55.9402, 65.7765, 77.653, 91.9819, 109.125, 129.737, 184.575", \
          "33.6811, 42.0419, 55.697, 65.2277, 76.8718, 91.0405, 108.063, 128.538, 152.968, 217.46", \
          "40.2487, 50.096, 66.3934, 77.7869, 91.8448, 109.154, 130.11, 155.181, 185.246, 263.868" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.34312, 9.59956, 14.0012, 17.6135, 22.702, 29.8819, 40.0225, 54.3533, 74.6128, 143.763", \
          "8.64865, 10.9236, 15.3491, 18.9747, 24.074, 31.2629, 41.4118, 55.749, 76.0125, 145.169", \
          "9.13156, 11.4694, 15.9019, 19.5316, 24.6351, 31.8277, 41.9788, 56.3185, 76.584, 145.743", \
          "10.7076, 13.3153, 17.9626, 21.6053, 26.722, 33.9268, 44.0883, 58.4366, 78.7088, 147.876", \
          "13.8177, 17.017, 22.475, 26.5474, 31.95, 39.2146, 49.4017, 63.7697, 84.0588, 153.249", \
          "18.0898, 22.3925, 29.3495, 34.3145, 40.6817, 48.9623, 59.8515, 74.4086, 94.7378, 163.978", \
          "20.6533, 25.7335, 33.8504, 39.5018, 46.6466, 55.7441, 67.5196, 82.9613, 103.562, 172.858", \
          "23.5585, 29.5432, 39.0982, 45.6821, 53.8374, 64.0739, 77.041, 93.7621, 115.643, 185.404", \
          "26.8482, 33.9133, 45.1324, 52.8697, 62.3921, 74.1022, 88.7171, 107.16, 130.876, 203.1", \
          "30.6514, 38.9151, 52.1014, 61.1583, 72.334, 86.0198, 102.763, 123.569, 149.757, 227.235", \
          "35.8089, 45.7366, 61.5963, 72.5293, 85.947, 102.423, 122.532, 147.019, 177.237, 263.448" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.2087, 10.0572, 16.246, 21.5511, 28.9027, 39.4043, 54.2683, 75.2812, 105.003, 206.458", \
          "8.29315, 10.9754, 16.8409, 21.8883, 29.0764, 39.4337, 54.2684, 75.2817, 105.004, 206.458", \
          "8.84958, 11.4571, 17.2013, 22.1908, 29.2861, 39.5516, 54.276, 75.2824, 105.004, 206.459", \
          "11.1002, 13.6062, 18.9789, 23.7057, 30.5084, 40.4404, 54.7737, 75.4101, 105.005, 206.459", \
          "15.6432, 18.9023, 24.5419, 28.8497, 35.1176, 44.383, 57.9319, 77.6548, 106.209, 206.461", \
          "22.4655, 26.9619, 34.4105, 39.7027, 46.3756, 55.0035, 67.4854, 85.8649, 112.801, 209.064", \
          "27.0288, 32.3615, 41.0915, 47.1861, 54.8185, 64.4137, 76.6975, 94.3049, 120.237, 213.776", \
          "32.5585, 38.9646, 49.253, 56.39, 65.2082, 76.1879, 89.9249, 107.379, 132.242, 222.554", \
          "39.2901, 46.9286, 59.1726, 67.5721, 77.9294, 90.6615, 106.408, 125.99, 150.765, 237.59", \
          "47.6233, 56.62, 71.2468, 81.249, 93.4305, 108.372, 126.634, 149.117, 176.984, 261.751", \
          "59.9998, 70.9005, 88.6423, 100.937, 115.917, 134.045, 156.101, 182.901, 215.725, 306.777" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.03551, 12.456, 21.3688, 28.7573, 39.2127, 54.0046, 74.9201, 104.5, 146.33, 289.135", \
          "8.4818, 12.786, 21.515, 28.8196, 39.2205, 54.0031, 74.9203, 104.497, 146.329, 289.135", \
          "8.72478, 12.9895, 21.6724, 28.9342, 39.2841, 54.0065, 74.9208, 104.498, 146.33, 289.135", \
          "9.98435, 14.0149, 22.4485, 29.5686, 39.7667, 54.3059, 75.0219, 104.499, 146.33, 289.135", \
          "12.7469, 17.1609, 25.4217, 32.1585, 41.9538, 56.0642, 76.3075, 105.285, 146.626, 289.136", \
          "17.7157, 22.7765, 31.8287, 38.8761, 48.4617, 61.7738, 81.1358, 109.144, 149.451, 289.823", \
          "21.4602, 26.9711, 36.6702, 44.0547, 54.0176, 67.5733, 86.3545, 113.627, 153.137, 291.722", \
          "26.351, 32.4856, 43.0065, 50.8986, 61.3686, 75.4511, 94.608, 121.13, 159.596, 295.755", \
          "32.6249, 39.5323, 51.2117, 59.7574, 70.9908, 85.8552, 105.787, 132.852, 170.32, 303.362", \
          "40.5424, 48.4216, 61.6429, 71.1615, 83.3984, 99.3867, 120.47, 148.678, 186.938, 316.546", \
          "52.1709, 61.7344, 77.2483, 88.311, 102.343, 120.166, 143.238, 173.496, 213.768, 343.04" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * A2";
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.81407, 7.32997, 10.2878, 12.7192, 16.1407, 20.9723, 27.7959, 37.4385, 51.0709, 97.6032", \
          "7.6794, 9.24815, 12.2248, 14.6644, 18.0944, 22.9322, 29.7606, 39.4073, 53.0429, 99.579", \
          "8.3503, 10.0556, 13.0403, 15.4839, 18.9161, 23.7568, 30.5877, 40.2361, 53.8729, 100.411", \
          "10.4529, 12.6092, 16.0804, 18.5624, 22.0069, 26.8574, 33.6965, 43.3514, 56.9931, 103.538", \
          "14.2703, 17.301, 22.1361, 25.4736, 29.5906, 34.6885, 41.5582, 51.2351, 64.8916, 111.456", \
          "19.3966, 23.684, 30.524, 35.2159, 40.9556, 47.9663, 56.4951, 66.9272, 80.6495, 127.278", \
          "22.5126, 27.6073, 35.7576, 41.3497, 48.1932, 56.4897, 66.5631, 78.7595, 93.6269, 140.364", \
          "26.1075, 32.0885, 41.8045, 48.4614, 56.604, 66.5061, 78.4317, 92.8452, 110.236, 158.823", \
          "30.2264, 37.2443, 48.6958, 56.6425, 66.3562, 78.1302, 92.3729, 109.445, 130.002, 184.763", \
          "34.9669, 43.1704, 56.5901, 65.9709, 77.5451, 91.6098, 108.54, 128.932, 153.29, 217.681", \
          "41.4393, 51.2439, 67.3803, 78.6648, 92.661, 109.877, 130.731, 155.702, 185.676, 264.151" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.6693, 7.37498, 10.7556, 13.5308, 17.446, 22.9756, 30.7889, 41.8329, 57.4478, 110.752", \
          "7.04667, 8.93519, 12.3432, 15.1333, 19.0601, 24.5981, 32.417, 43.4663, 59.0851, 112.394", \
          "7.53815, 9.54763, 13.0083, 15.8042, 19.7343, 25.2749, 33.0963, 44.1477, 59.7682, 113.079", \
          "9.0999, 11.4972, 15.4433, 18.3167, 22.2591, 27.8122, 35.6434, 46.7017, 62.3273, 115.646", \
          "11.9466, 15.1897, 20.294, 23.8681, 28.3997, 34.2227, 42.08, 53.1576, 68.7974, 122.135", \
          "15.5686, 20.1826, 27.2079, 31.9732, 37.8347, 45.1255, 54.2998, 66.0291, 81.7219, 135.106", \
          "17.6996, 23.185, 31.5557, 37.1466, 43.9858, 52.3611, 62.7345, 75.7568, 92.3761, 145.844", \
          "20.072, 26.5908, 36.5251, 43.1757, 51.2047, 60.9767, 72.9074, 87.6395, 106.104, 161.011", \
          "22.7846, 30.4687, 42.1964, 50.0795, 59.6214, 71.0958, 85.0116, 101.969, 122.864, 182.337", \
          "25.9298, 34.9103, 48.7265, 57.9945, 69.2746, 82.8961, 99.2398, 119.012, 143.074, 209.726", \
          "30.1708, 40.9583, 57.5751, 68.8062, 82.4236, 98.9461, 118.89, 142.799, 171.593, 249.478" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.11758, 9.17013, 15.3847, 20.6184, 28.0449, 38.5631, 53.4226, 74.4358, 104.152, 205.599", \
          "7.17096, 9.97777, 15.9069, 20.9443, 28.1879, 38.5799, 53.4228, 74.4351, 104.152, 205.599", \
          "7.7019, 10.466, 16.26, 21.2302, 28.3773, 38.6827, 53.4243, 74.4358, 104.152, 205.599", \
          "9.79472, 12.511, 17.9617, 22.6896, 29.556, 39.5307, 53.8853, 74.5425, 104.152, 205.599", \
          "13.8971, 17.4995, 23.4372, 27.7412, 34.0847, 43.393, 56.9667, 76.7267, 105.305, 205.598", \
          "20.0542, 25.022, 32.8665, 38.3341, 45.1652, 53.9056, 66.4278, 84.8521, 111.828, 208.152", \
          "24.1894, 30.0816, 39.2768, 45.5903, 53.4142, 63.1816, 75.5773, 93.2462, 119.219, 212.829", \
          "29.1898, 36.2012, 47.0677, 54.4672, 63.5413, 74.7469, 88.6565, 106.241, 131.166, 221.567", \
          "35.236, 43.6103, 56.5493, 65.2653, 75.923, 88.9253, 104.907, 124.686, 149.608, 236.55", \
          "42.7177, 52.5812, 68.0326, 78.3977, 90.9651, 106.251, 124.811, 147.557, 175.639, 260.642", \
          "53.8278, 65.8017, 84.5349, 97.3014, 112.743, 131.29, 153.744, 180.896, 214.022, 305.527" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.02271, 9.29497, 16.0439, 21.6529, 29.6044, 40.8422, 56.7458, 79.2325, 111.041, 219.637", \
          "6.72723, 9.8755, 16.3557, 21.8435, 29.6617, 40.8484, 56.7434, 79.2361, 111.042, 219.638", \
          "7.15885, 10.1974, 16.5966, 22.0282, 29.7843, 40.896, 56.7447, 79.2361, 111.042, 219.638", \
          "8.67732, 11.7076, 17.8079, 23.0302, 30.5882, 41.4424, 57.015, 79.2787, 111.041, 219.637", \
          "11.8229, 15.4514, 21.8635, 26.7668, 33.8467, 44.1707, 59.1125, 80.7094, 111.733, 219.637", \
          "17.204, 21.5901, 29.1327, 34.7491, 42.1689, 52.0525, 66.0866, 86.543, 116.263, 221.191", \
          "21.1468, 26.0626, 34.3816, 40.4936, 48.4829, 59.021, 73.0316, 92.8221, 121.67, 224.369", \
          "26.2626, 31.813, 41.0838, 47.838, 56.565, 67.9309, 82.8638, 102.707, 130.644, 230.587", \
          "32.7824, 39.0481, 49.6132, 57.1542, 66.8299, 79.2814, 95.4145, 116.588, 144.679, 241.623", \
          "40.865, 48.1591, 60.3002, 68.9431, 79.8034, 93.6439, 111.377, 134.284, 164.274, 259.783", \
          "52.6072, 61.6053, 76.1604, 86.4145, 99.2793, 115.277, 135.424, 161.109, 194.097, 293.936" \
          );
        }
      }
    }
  }
}
