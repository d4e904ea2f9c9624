/* Generated on 2026-12-21 by `make samples` (python -m zupathcheck samples) from the header and the
   XNOR2xp5_ASAP7_75t_R group of zupathcheck_asap7_R_tt.lib. Run it again to change. */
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
  lu_table_template (delay_template_11x14) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
    index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x15) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
    index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
  }
  lu_table_template (delay_template_13x15) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
    index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
  }
  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.13122;
    cell_footprint : "XNOR2";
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
      capacitance : 0.462689;
      rise_capacitance : 0.426777;
      fall_capacitance : 0.462689;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.449957;
      rise_capacitance : 0.403594;
      fall_capacitance : 0.449957;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_12x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "7.545, 8.041, 8.5749, 9.8251, 11.5621, 13.9859, 17.3845, 22.1644, 28.9036, 38.414, 51.8477, 70.8325, 97.6711, 135.617, 189.274", \
          "8.8601, 9.3578, 9.9746, 11.2276, 12.9769, 15.4117, 18.8233, 23.6145, 30.361, 39.8796, 53.3193, 72.3095, 99.1522, 137.102, 190.762", \
          "9.3803, 9.9207, 10.5579, 11.8117, 13.5609, 15.9977, 19.4141, 24.2087, 30.9587, 40.4808, 53.9224, 72.9147, 99.7584, 137.709, 191.37", \
          "10.9768, 11.5918, 12.3243, 13.7641, 15.674, 18.1785, 21.6061, 26.4141, 33.1763, 42.7084, 56.159, 75.1584, 102.007, 139.962, 193.626", \
          "14.0113, 14.7797, 15.69, 17.4646, 19.7746, 22.7911, 26.73, 31.8952, 38.7396, 48.3019, 61.7779, 80.7962, 107.661, 145.627, 199.299", \
          "18.1261, 19.1445, 20.3457, 22.6696, 25.6498, 29.4691, 34.3588, 40.6146, 48.6852, 59.1621, 72.9324, 92.0114, 118.917, 156.913, 210.607", \
          "23.7138, 25.0561, 26.6551, 29.738, 33.7195, 38.792, 45.1882, 53.2101, 63.3359, 76.1429, 92.513, 113.642, 141.285, 179.399, 233.168", \
          "27.3105, 28.8552, 30.7002, 34.2537, 38.8217, 44.6583, 52.0463, 61.3047, 72.838, 87.314, 105.559, 128.81, 158.768, 197.904, 251.789", \
          "31.589, 33.367, 35.4862, 39.579, 44.858, 51.579, 60.069, 70.753, 84.071, 100.582, 121.216, 147.157, 180.14, 222.583, 277.975", \
          "37.567, 39.68, 42.2, 47.043, 53.273, 61.232, 71.29, 83.874, 99.608, 119.158, 143.305, 173.286, 210.878, 258.449, 319.491", \
          "48.079, 50.76, 53.961, 60.129, 68.071, 78.176, 90.904, 106.879, 126.784, 151.42, 181.973, 219.664, 266.025, 323.686, 395.98", \
          "62.014, 65.392, 69.435, 77.249, 87.342, 100.216, 116.461, 136.77, 161.982, 193.282, 231.921, 279.48, 338.18, 410.278, 498.956" \
          );
        }
        cell_fall (delay_template_12x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "6.53248, 6.91306, 7.38451, 8.33281, 9.64947, 11.4823, 14.0496, 17.6603, 22.7467, 29.9245, 40.0635, 54.3938, 74.6521, 103.296, 143.801", \
          "7.67481, 8.08878, 8.5866, 9.56166, 10.8959, 12.7462, 15.3264, 18.9489, 24.0442, 31.2288, 41.3742, 55.7082, 75.9691, 104.615, 145.122", \
          "8.08343, 8.51306, 9.03467, 10.059, 11.4163, 13.2746, 15.8625, 19.4902, 24.59, 31.7781, 41.925, 56.2613, 76.5238, 105.171, 145.678", \
          "9.4478, 9.93239, 10.5194, 11.6648, 13.1823, 15.1967, 17.8754, 21.5274, 26.6449, 33.847, 44.0043, 58.3484, 78.6168, 107.268, 147.779", \
          "12.1305, 12.7498, 13.4879, 14.914, 16.7723, 19.1768, 22.3075, 26.4092, 31.8322, 39.1142, 49.3035, 63.6705, 83.9559, 112.619, 153.139", \
          "15.6829, 16.5451, 17.567, 19.5125, 21.9876, 25.114, 29.0637, 34.0807, 40.4924, 48.8071, 59.7209, 74.2956, 94.629, 123.324, 163.865", \
          "20.0642, 21.2792, 22.7189, 25.4413, 28.8889, 33.2227, 38.6204, 45.2826, 53.5108, 63.8097, 76.8291, 93.5899, 115.5, 144.667, 185.286", \
          "22.655, 24.079, 25.7657, 28.9807, 33.0595, 38.1604, 44.5016, 52.3382, 61.9531, 73.7462, 88.4293, 106.93, 130.691, 161.712, 202.968", \
          "25.6177, 27.2824, 29.2541, 33.0104, 37.7843, 43.7927, 51.2492, 60.4335, 71.7288, 85.5228, 102.362, 123.248, 149.503, 183.162, 227.068", \
          "29.5962, 31.5815, 33.9387, 38.4397, 44.172, 51.3722, 60.3592, 71.461, 85.0402, 101.664, 121.912, 146.522, 176.841, 214.799, 263.201", \
          "35.9343, 38.4643, 41.4762, 47.2533, 54.6438, 63.9724, 75.6048, 89.9584, 107.616, 129.185, 155.369, 187.256, 225.916, 272.875, 330.999", \
          "42.8558, 46.108, 49.9666, 57.3377, 66.7633, 78.7475, 93.7871, 112.444, 135.363, 163.31, 197.397, 238.705, 288.711, 349.39, 422.79" \
          );
        }
        rise_transition (delay_template_12x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "8.512, 9.457, 10.6553, 13.1596, 16.722, 21.7629, 28.9331, 39.0641, 53.4071, 73.6855, 102.369, 142.933, 200.295, 281.411, 396.119", \
          "9.1536, 10.0612, 11.1832, 13.6066, 17.0596, 21.9896, 29.0252, 39.0654, 53.3979, 73.6861, 102.37, 142.932, 200.295, 281.411, 396.121", \
          "9.4846, 10.373, 11.4926, 13.8836, 17.3038, 22.1864, 29.1754, 39.1638, 53.3965, 73.6832, 102.37, 142.933, 200.295, 281.41, 396.121", \
          "10.9562, 11.8072, 12.8578, 15.1344, 18.4317, 23.1889, 30.0108, 39.8173, 53.8315, 73.8443, 102.366, 142.932, 200.295, 281.41, 396.12", \
          "14.1904, 15.184, 16.4013, 18.8638, 22.1965, 26.7129, 33.1679, 42.5547, 56.0943, 75.567, 103.485, 143.4, 200.35, 281.411, 396.12", \
          "19.6382, 20.7899, 22.233, 25.0776, 28.8659, 33.9772, 40.839, 50.0965, 62.8818, 81.4629, 108.373, 147.133, 202.808, 282.497, 396.291", \
          "28.1585, 29.6614, 31.4869, 35.0005, 39.6404, 45.7011, 53.6855, 64.2045, 78.1635, 96.852, 122.407, 159.375, 212.968, 290.277, 401.436", \
          "33.8063, 35.5565, 37.646, 41.6904, 46.9881, 53.8148, 62.654, 74.152, 89.196, 109.064, 135.573, 171.724, 223.925, 299.62, 408.861", \
          "40.772, 42.766, 45.1629, 49.821, 55.875, 63.72, 73.731, 86.521, 103.038, 124.513, 152.752, 190.319, 241.463, 315.212, 422.163", \
          "51.055, 53.443, 56.299, 61.804, 68.927, 78.07, 89.783, 104.671, 123.487, 147.542, 178.597, 219.211, 272.968, 345.475, 449.238", \
          "70.987, 74.064, 77.717, 84.742, 93.788, 105.332, 119.924, 138.347, 161.654, 190.971, 227.817, 274.83, 335.507, 414.949, 520.456", \
          "100.454, 104.461, 109.223, 118.345, 129.998, 144.718, 163.239, 186.456, 215.394, 251.606, 297.073, 353.909, 425.371, 516.675, 634.866" \
          );
        }
        fall_transition (delay_template_12x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "6.42028, 7.16353, 8.04698, 9.87037, 12.4829, 16.1632, 21.3915, 28.7699, 39.2243, 54.0116, 74.9265, 104.502, 146.333, 205.487, 289.14", \
          "6.86901, 7.5532, 8.42489, 10.2453, 12.7878, 16.4199, 21.5486, 28.8519, 39.2419, 54.012, 74.9253, 104.505, 146.334, 205.487, 289.14", \
          "7.14857, 7.84552, 8.68881, 10.4612, 13.0002, 16.5903, 21.7054, 28.9679, 39.3134, 54.022, 74.9276, 104.503, 146.333, 205.487, 289.14", \
          "8.20428, 8.91009, 9.80747, 11.5485, 13.9853, 17.47, 22.48, 29.6071, 39.8023, 54.3403, 75.0453, 104.507, 146.333, 205.487, 289.14", \
          "10.6518, 11.43, 12.4131, 14.3814, 16.9778, 20.533, 25.3772, 32.1723, 41.9844, 56.1089, 76.3518, 105.315, 146.646, 205.512, 289.14", \
          "15.2122, 16.1398, 17.29, 19.5183, 22.4839, 26.4092, 31.6519, 38.757, 48.4031, 61.7854, 81.1727, 109.19, 149.496, 207.283, 289.844", \
          "23.3096, 24.4947, 25.9036, 28.6221, 32.1734, 36.7833, 42.7895, 50.7228, 61.2381, 75.3661, 94.56, 121.152, 159.642, 215.415, 295.803", \
          "29.3894, 30.708, 32.2624, 35.3048, 39.2804, 44.4177, 51.0528, 59.6285, 70.8835, 85.7678, 105.728, 132.823, 170.355, 224.658, 303.417", \
          "37.0465, 38.5721, 40.3977, 43.8791, 48.3839, 54.1771, 61.6334, 71.1649, 83.396, 99.3739, 120.453, 148.661, 186.935, 239.933, 316.61", \
          "48.2721, 50.1634, 52.4101, 56.6762, 62.1207, 68.9949, 77.648, 88.6531, 102.642, 120.409, 143.404, 173.609, 213.846, 268.266, 343.124", \
          "69.8562, 72.4168, 75.4589, 81.2234, 88.4763, 97.551, 108.836, 122.772, 140.066, 161.796, 189.154, 223.805, 268.711, 327.8, 406.834", \
          "102.264, 105.7, 109.779, 117.521, 127.316, 139.499, 154.464, 172.763, 195.173, 222.544, 256.339, 298.598, 351.559, 418.865, 506.402" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_11x14) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.61748, 8.92911, 9.29986, 10.0294, 10.9876, 12.267, 14.0266, 16.4662, 19.8881, 24.7125, 31.5271, 41.1598, 54.7845, 101.302", \
          "9.83244, 10.1472, 10.537, 11.2609, 12.2294, 13.5305, 15.2918, 17.7453, 21.1713, 26.0027, 32.8224, 42.4597, 56.0859, 102.607", \
          "10.2574, 10.5866, 10.9738, 11.727, 12.7043, 14.0002, 15.7767, 18.2282, 21.6609, 26.4926, 33.3129, 42.9504, 56.579, 103.101", \
          "11.6864, 12.022, 12.4104, 13.168, 14.1759, 15.5015, 17.3102, 19.7915, 23.2313, 28.0686, 34.8943, 44.5362, 58.1649, 104.689", \
          "14.3382, 14.6964, 15.11, 15.9025, 16.9306, 18.2807, 20.1129, 22.6125, 26.0951, 30.9768, 37.8363, 47.4803, 61.1125, 107.639", \
          "17.7788, 18.1655, 18.621, 19.4699, 20.5537, 21.9635, 23.8235, 26.3523, 29.8435, 34.7254, 41.5932, 51.2817, 64.9615, 111.498", \
          "21.7555, 22.2158, 22.7552, 23.7349, 24.9438, 26.4559, 28.405, 30.99, 34.5149, 39.417, 46.2955, 55.9828, 69.653, 116.266", \
          "25.9837, 26.5595, 27.2247, 28.4318, 29.8952, 31.6572, 33.8218, 36.5685, 40.199, 45.1698, 52.1062, 61.851, 75.569, 122.205", \
          "28.279, 28.9356, 29.6886, 31.0674, 32.7224, 34.7106, 37.1061, 40.0491, 43.8204, 48.8802, 55.8915, 65.7199, 79.5309, 126.318", \
          "30.3089, 31.0908, 31.9887, 33.6326, 35.6194, 37.9979, 40.8316, 44.2237, 48.3751, 53.6983, 60.8894, 70.9017, 84.9482, 132.306", \
          "28.8009, 29.7201, 30.786, 32.7605, 35.1738, 38.0774, 41.5332, 45.621, 50.4862, 56.4101, 63.9958, 74.2906, 88.6732, 137.079" \
          );
        }
        cell_fall (delay_template_11x14) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "10.169, 10.596, 11.0897, 12.0887, 13.4531, 15.3252, 17.9292, 21.567, 26.6748, 33.8691, 44.0211, 58.3615, 78.6284, 147.792", \
          "12.0035, 12.4157, 12.9153, 13.9091, 15.2632, 17.1435, 19.7552, 23.3994, 28.5164, 35.7187, 45.8767, 60.2213, 80.4924, 149.661", \
          "12.7265, 13.1365, 13.6376, 14.6303, 15.9841, 17.8643, 20.4769, 24.1234, 29.2433, 36.4483, 46.6087, 60.9551, 81.2276, 150.398", \
          "15.0506, 15.4669, 15.976, 16.9749, 18.3502, 20.2294, 22.8443, 26.4973, 31.6227, 38.8339, 49.0004, 63.3531, 83.6295, 152.805", \
          "19.4038, 19.84, 20.3513, 21.366, 22.7403, 24.624, 27.2489, 30.9162, 36.064, 43.282, 53.4542, 67.8128, 88.094, 157.278", \
          "25.4793, 25.9368, 26.4744, 27.5189, 28.9121, 30.8009, 33.4149, 37.0721, 42.211, 49.4434, 59.6385, 74.0181, 94.3019, 163.487", \
          "33.8951, 34.3966, 34.9875, 36.1011, 37.5432, 39.4601, 42.0767, 45.7173, 50.8396, 58.0604, 68.2465, 82.6236, 102.929, 172.145", \
          "45.876, 46.45, 47.1224, 48.3624, 49.9245, 51.9238, 54.5781, 58.2212, 63.3277, 70.537, 80.719, 95.097, 115.4, 184.629", \
          "55.326, 55.964, 56.695, 58.051, 59.723, 61.829, 64.555, 68.229, 73.342, 80.555, 90.749, 105.144, 125.467, 194.711", \
          "73.045, 73.783, 74.633, 76.193, 78.098, 80.444, 83.379, 87.186, 92.358, 99.609, 109.865, 124.352, 144.777, 214.179", \
          "98.435, 99.296, 100.289, 102.113, 104.346, 107.057, 110.382, 114.531, 119.927, 127.301, 137.683, 152.364, 173.055, 243.067" \
          );
        }
        rise_transition (delay_template_11x14) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.20872, 4.71008, 5.25913, 6.53469, 8.32721, 10.8768, 14.5011, 19.677, 27.0251, 37.4533, 52.2637, 73.2391, 102.933, 204.343", \
          "4.20949, 4.76329, 5.35719, 6.56853, 8.33918, 10.8899, 14.5221, 19.6881, 27.036, 37.4711, 52.2761, 73.2516, 102.945, 204.355", \
          "4.35352, 4.84386, 5.39441, 6.65755, 8.42286, 10.9588, 14.5655, 19.7221, 27.06, 37.4761, 52.2787, 73.2521, 102.946, 204.357", \
          "4.54767, 4.959, 5.57814, 6.83344, 8.60456, 11.1203, 14.7057, 19.8475, 27.1513, 37.5699, 52.3419, 73.2851, 102.956, 204.36", \
          "4.99087, 5.39096, 5.97939, 7.22585, 8.95762, 11.3903, 14.9934, 20.1008, 27.3679, 37.7274, 52.4778, 73.4074, 103.064, 204.398", \
          "5.86546, 6.32341, 6.89053, 7.98506, 9.66717, 12.0193, 15.4676, 20.46, 27.658, 37.9707, 52.6754, 73.5553, 103.185, 204.517", \
          "7.4177, 7.8551, 8.4004, 9.5329, 11.0534, 13.3066, 16.5653, 21.3729, 28.3632, 38.4787, 53.0225, 73.8141, 103.394, 204.654", \
          "9.7199, 10.2513, 10.872, 12.056, 13.6285, 15.7577, 18.809, 23.3376, 30.0353, 39.8325, 54.0819, 74.5994, 103.964, 205.03", \
          "11.3791, 11.9903, 12.7221, 14.0383, 15.6752, 17.8422, 20.8494, 25.194, 31.7034, 41.3003, 55.3255, 75.6349, 104.807, 205.591", \
          "14.3989, 15.141, 15.9569, 17.4825, 19.3887, 21.7783, 24.8297, 29.0522, 35.2586, 44.5141, 58.22, 78.2171, 107.098, 207.447", \
          "18.6346, 19.4709, 20.4584, 22.2945, 24.5751, 27.3399, 30.732, 35.1053, 41.0846, 49.9413, 63.2054, 82.799, 111.355, 211.342" \
          );
        }
        fall_transition (delay_template_11x14) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.499, 6.144, 7.0313, 8.8629, 11.4241, 15.084, 20.2684, 27.6398, 38.0702, 52.8482, 73.7528, 103.322, 145.139, 287.916", \
          "5.4984, 6.1932, 7.0368, 8.849, 11.4231, 15.0787, 20.2641, 27.6377, 38.076, 52.8458, 73.7523, 103.324, 145.142, 287.922", \
          "5.4997, 6.2183, 7.0771, 8.8737, 11.4435, 15.0896, 20.2757, 27.6415, 38.0789, 52.8477, 73.7534, 103.324, 145.142, 287.922", \
          "5.7771, 6.4235, 7.2782, 9.0706, 11.5958, 15.2246, 20.3614, 27.7044, 38.1076, 52.8672, 73.7627, 103.329, 145.145, 287.925", \
          "6.2434, 6.8908, 7.6984, 9.4193, 11.8605, 15.4419, 20.5831, 27.8744, 38.2373, 52.9739, 73.8475, 103.39, 145.181, 287.932", \
          "7.0545, 7.6572, 8.4306, 10.0977, 12.4262, 15.9158, 20.9256, 28.1245, 38.4184, 53.121, 73.9725, 103.502, 145.286, 288", \
          "8.2266, 8.8498, 9.6281, 11.1874, 13.4558, 16.7671, 21.6087, 28.6546, 38.8138, 53.3752, 74.1395, 103.642, 145.425, 288.122", \
          "10.063, 10.664, 11.3818, 12.929, 15.0907, 18.216, 22.8412, 29.6366, 39.582, 53.958, 74.576, 103.965, 145.667, 288.316", \
          "11.418, 12.05, 12.847, 14.377, 16.489, 19.517, 23.993, 30.613, 40.371, 54.584, 75.066, 104.365, 146.01, 288.527", \
          "14.133, 14.773, 15.591, 17.176, 19.291, 22.225, 26.482, 32.8, 42.228, 56.126, 76.342, 105.439, 146.976, 289.349", \
          "17.97, 18.662, 19.528, 21.192, 23.403, 26.39, 30.537, 36.556, 45.565, 59.02, 78.841, 107.63, 148.993, 291.319" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_13x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "6.952, 7.462, 8.08809, 9.3546, 11.1072, 13.5467, 16.9563, 21.7443, 28.4859, 37.997, 51.4297, 70.4119, 97.2461, 135.187, 188.839", \
          "8.62458, 9.1208, 9.7426, 11.0062, 12.7666, 15.2142, 18.6393, 23.4401, 30.1935, 39.7162, 53.1563, 72.1451, 98.9842, 136.929, 190.583", \
          "9.2762, 9.8314, 10.4644, 11.722, 13.4796, 15.9292, 19.3565, 24.1607, 30.9181, 40.4439, 53.8868, 72.8778, 99.7184, 137.664, 191.32", \
          "11.2219, 11.895, 12.6986, 14.215, 16.168, 18.643, 22.0709, 26.8835, 33.6498, 43.1823, 56.6342, 75.6318, 102.477, 140.427, 194.086", \
          "14.7742, 15.669, 16.725, 18.7449, 21.3201, 24.5917, 28.6966, 33.8431, 40.623, 50.1655, 63.6246, 82.6298, 109.483, 147.44, 201.103", \
          "19.5536, 20.7389, 22.1482, 24.8533, 28.3118, 32.7072, 38.2042, 45.0631, 53.5665, 64.1179, 77.6749, 96.6874, 123.541, 161.496, 215.159", \
          "22.5128, 23.8836, 25.5101, 28.643, 32.6583, 37.7406, 44.1412, 52.1018, 61.9581, 74.1255, 89.1629, 108.357, 135.219, 173.17, 226.827", \
          "26.0206, 27.5748, 29.4339, 33.0304, 37.6756, 43.5806, 50.989, 60.2504, 71.7126, 85.822, 103.181, 124.569, 151.743, 189.706, 243.354", \
          "30.1699, 31.9532, 34.0843, 38.1885, 43.503, 50.3135, 58.9237, 69.66, 82.983, 99.41, 119.546, 144.258, 174.632, 213.097, 266.76", \
          "35.129, 37.168, 39.6047, 44.311, 50.393, 58.174, 68.085, 80.547, 96.01, 115.093, 138.552, 167.223, 202.337, 245.424, 299.861", \
          "42.242, 44.63, 47.484, 52.984, 60.111, 69.244, 80.829, 95.475, 113.843, 136.587, 164.519, 198.815, 240.615, 291.732, 354.287", \
          "55.231, 58.244, 61.834, 68.752, 77.671, 89.052, 103.524, 121.806, 144.71, 173.395, 209.043, 252.818, 306.395, 371.815, 451.439", \
          "73.336, 77.119, 81.639, 90.353, 101.591, 115.934, 134.077, 156.865, 185.484, 221.274, 265.79, 321.235, 389.657, 473.207, 575.368" \
          );
        }
        cell_fall (delay_template_13x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "5.65093, 6.05275, 6.55712, 7.54458, 8.89086, 10.7486, 13.3312, 16.9545, 22.0497, 29.235, 39.3814, 53.7173, 73.9811, 102.631, 143.142", \
          "6.6419, 7.10166, 7.64675, 8.69238, 10.0717, 11.9635, 14.5799, 18.2256, 23.3423, 30.544, 40.7012, 55.0449, 75.3152, 103.969, 144.484", \
          "6.9906, 7.4692, 8.03672, 9.13696, 10.5663, 12.471, 15.0962, 18.7563, 23.88, 31.0876, 41.2502, 55.598, 75.8705, 104.527, 145.042", \
          "8.14232, 8.6863, 9.3307, 10.575, 12.1921, 14.2945, 17.05, 20.746, 25.9013, 33.1327, 43.3143, 57.6763, 77.9591, 106.623, 147.144", \
          "10.3147, 11.0315, 11.8714, 13.4508, 15.4595, 18.0103, 21.2667, 25.4786, 30.9914, 38.3325, 48.5634, 62.9625, 83.2724, 111.956, 152.491", \
          "13.0251, 14.035, 15.2098, 17.4029, 20.1286, 23.4946, 27.6509, 32.8513, 39.4175, 47.8585, 58.8726, 73.5156, 93.8916, 122.62, 163.188", \
          "14.5147, 15.7308, 17.1394, 19.7433, 22.9685, 26.9378, 31.7945, 37.7443, 45.1451, 54.4575, 66.4016, 81.9738, 102.664, 131.443, 172.043", \
          "16.0731, 17.5256, 19.208, 22.3233, 26.1558, 30.839, 36.567, 43.5358, 52.023, 62.5357, 75.7314, 92.6293, 114.647, 143.887, 184.55", \
          "17.7292, 19.4535, 21.4485, 25.1355, 29.6855, 35.2443, 41.989, 50.1984, 60.1495, 72.2253, 87.1359, 105.822, 129.725, 160.856, 202.189", \
          "19.5153, 21.5314, 23.8728, 28.2219, 33.5814, 40.1468, 48.1366, 57.7897, 69.4985, 83.661, 100.808, 121.935, 148.384, 182.19, 226.209", \
          "21.7021, 24.1034, 26.9045, 32.1319, 38.6131, 46.5595, 56.2306, 67.9745, 82.1256, 99.2338, 119.905, 144.871, 175.458, 213.634, 262.197", \
          "24.3007, 27.41, 31.0191, 37.7393, 46.1315, 56.4947, 69.1595, 84.5054, 103.048, 125.427, 152.3, 184.764, 223.905, 271.242, 329.651", \
          "24.8532, 28.9013, 33.6134, 42.3961, 53.2764, 66.6538, 83.1318, 103.247, 127.596, 156.881, 192.154, 234.521, 285.386, 346.774, 420.738" \
          );
        }
        rise_transition (delay_template_13x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "8.537, 9.457, 10.6352, 13.0853, 16.6718, 21.7608, 28.93, 39.0698, 53.4056, 73.6876, 102.37, 142.932, 200.294, 281.41, 396.121", \
          "9.528, 10.3901, 11.4681, 13.8052, 17.1736, 22.0195, 29.0103, 39.0382, 53.3953, 73.6839, 102.37, 142.933, 200.295, 281.41, 396.12", \
          "10.0261, 10.8839, 11.9541, 14.2215, 17.5307, 22.3107, 29.2071, 39.1424, 53.3847, 73.682, 102.37, 142.933, 200.295, 281.41, 396.121", \
          "12.2026, 12.9721, 13.9916, 16.1007, 19.2382, 23.8083, 30.4259, 40.0354, 53.8813, 73.7987, 102.361, 142.933, 200.294, 281.411, 396.12", \
          "15.8834, 17.0671, 18.403, 21.0565, 24.5373, 28.7938, 34.9788, 43.9958, 57.1018, 76.1498, 103.687, 143.349, 200.289, 281.411, 396.121", \
          "21.445, 22.919, 24.6898, 28.0349, 32.3779, 37.9417, 45.1058, 54.1959, 66.5793, 84.4936, 110.55, 148.441, 203.312, 282.445, 396.146", \
          "25.1787, 26.8654, 28.8692, 32.7241, 37.6569, 43.9417, 51.9521, 62.18, 75.2255, 92.7718, 118.057, 154.843, 208.332, 285.845, 397.669", \
          "29.667, 31.6619, 33.9986, 38.4132, 44.0568, 51.2348, 60.3008, 71.774, 86.3494, 104.956, 129.809, 165.536, 217.478, 293.033, 402.559", \
          "35.2074, 37.4713, 40.1559, 45.3004, 51.8402, 60.0498, 70.4073, 83.428, 99.815, 120.539, 146.984, 182.194, 232.681, 306.057, 412.814", \
          "42.103, 44.696, 47.7905, 53.671, 61.208, 70.753, 82.639, 97.517, 116.132, 139.46, 168.89, 206.406, 256.268, 327.633, 431.326", \
          "52.432, 55.525, 59.177, 66.108, 74.929, 86.132, 100.255, 117.804, 139.57, 166.708, 200.576, 243.148, 297.21, 368.083, 468.638", \
          "72.708, 76.652, 81.287, 90.061, 101.207, 115.238, 132.812, 154.891, 182.431, 216.398, 258.414, 310.598, 375.742, 457.68, 562.052", \
          "103.2, 108.328, 114.33, 125.62, 139.795, 157.51, 179.665, 207.23, 241.491, 284.27, 337.292, 402.404, 482.977, 582.923, 707.907" \
          );
        }
        fall_transition (delay_template_13x15) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "5.26629, 5.98499, 6.87014, 8.70344, 11.3233, 15.0125, 20.2422, 27.623, 38.0709, 52.8516, 73.7567, 103.322, 145.141, 204.283, 287.924", \
          "5.73156, 6.40256, 7.2616, 9.04762, 11.5992, 15.2114, 20.3663, 27.6714, 38.0842, 52.8593, 73.7624, 103.328, 145.144, 204.284, 287.924", \
          "6.05503, 6.72273, 7.53326, 9.28127, 11.8074, 15.3998, 20.5135, 27.7852, 38.1374, 52.8658, 73.7675, 103.328, 145.145, 204.285, 287.925", \
          "7.09825, 7.79502, 8.70546, 10.4565, 12.8145, 16.2814, 21.2732, 28.4044, 38.6032, 53.1492, 73.8648, 103.34, 145.152, 204.289, 287.928", \
          "9.42177, 10.2267, 11.2216, 13.1874, 15.8535, 19.4007, 24.2283, 30.9724, 40.7653, 54.8885, 75.1365, 104.108, 145.447, 204.32, 287.937", \
          "13.8137, 14.7811, 15.9956, 18.2585, 21.2603, 25.2287, 30.5027, 37.6039, 47.2574, 60.5688, 79.9363, 107.952, 148.26, 206.055, 288.623", \
          "17.1757, 18.2976, 19.6003, 22.1183, 25.3983, 29.67, 35.2946, 42.7369, 52.7458, 66.3524, 85.1498, 112.423, 151.937, 208.849, 290.516", \
          "21.7282, 22.9581, 24.3934, 27.191, 30.8359, 35.5167, 41.57, 49.5366, 60.0681, 74.1922, 93.3882, 119.92, 158.385, 214.152, 294.544", \
          "27.7542, 29.0986, 30.7217, 33.8095, 37.8589, 43.0869, 49.7898, 58.4109, 69.6892, 84.5887, 104.548, 131.642, 169.114, 223.391, 302.143", \
          "35.2855, 36.866, 38.7399, 42.3149, 46.9, 52.7731, 60.301, 69.907, 82.1909, 98.191, 119.277, 147.483, 185.751, 238.686, 315.332", \
          "46.2199, 48.2029, 50.5402, 54.9436, 60.5323, 67.5309, 76.2851, 87.3721, 101.43, 119.246, 142.252, 172.452, 212.67, 267.08, 341.881", \
          "67.2079, 69.8982, 73.0741, 79.0637, 86.5849, 95.8886, 107.385, 121.509, 138.913, 160.705, 188.116, 222.773, 267.645, 326.688, 405.679", \
          "98.8745, 102.414, 106.624, 114.65, 124.801, 137.382, 152.758, 171.398, 194.089, 221.671, 255.56, 297.839, 350.806, 418.038, 505.47" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_11x14) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.22319, 8.54992, 8.91576, 9.6333, 10.5745, 11.8407, 13.5776, 15.9966, 19.4019, 24.2113, 31.0177, 40.6456, 54.2649, 100.78", \
          "9.68814, 10.0035, 10.3835, 11.1128, 12.0759, 13.3617, 15.1192, 17.5571, 20.973, 25.7915, 32.6006, 42.2296, 55.8519, 102.368", \
          "10.1525, 10.4863, 10.8786, 11.6338, 12.6112, 13.9049, 15.6727, 18.1111, 21.5341, 26.3542, 33.1644, 42.7955, 56.418, 102.934", \
          "11.7071, 12.0316, 12.4111, 13.1577, 14.1602, 15.4884, 17.3136, 19.8056, 23.2407, 28.0686, 34.885, 44.5187, 58.141, 104.659", \
          "14.5497, 14.8871, 15.2751, 16.0348, 17.0309, 18.355, 20.1726, 22.6695, 26.1592, 31.0593, 37.9422, 47.5807, 61.2054, 107.722", \
          "18.3048, 18.6731, 19.0916, 19.8862, 20.9068, 22.2505, 24.0589, 26.5524, 30.029, 34.9071, 41.7812, 51.485, 65.1944, 111.736", \
          "22.9676, 23.3923, 23.8846, 24.7803, 25.8865, 27.2884, 29.133, 31.6302, 35.1026, 39.9728, 46.8359, 56.5189, 70.1948, 116.852", \
          "28.3315, 28.8605, 29.4533, 30.5386, 31.8515, 33.439, 35.4172, 37.9847, 41.485, 46.3743, 53.2642, 62.9803, 76.6808, 123.312", \
          "31.5421, 32.1409, 32.8141, 34.0492, 35.5299, 37.3109, 39.4675, 42.1656, 45.7281, 50.6478, 57.5772, 67.354, 81.13, 127.88", \
          "35.5942, 36.2939, 37.0973, 38.5707, 40.3492, 42.4732, 45.0074, 48.0648, 51.8772, 56.922, 63.9404, 73.8516, 87.8263, 135.08", \
          "37.8377, 38.6595, 39.6165, 41.3884, 43.55, 46.1434, 49.2281, 52.8871, 57.2765, 62.7243, 69.9418, 80.0233, 94.2746, 142.475" \
          );
        }
        cell_fall (delay_template_11x14) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "9.736, 10.088, 10.5211, 11.3948, 12.616, 14.3356, 16.7817, 20.2655, 25.235, 32.3106, 42.364, 56.6252, 76.8304, 145.91", \
          "11.314, 11.6775, 12.1231, 13.0247, 14.273, 16.0245, 18.4949, 21.9989, 26.9797, 34.0595, 44.1131, 58.3726, 78.5748, 147.649", \
          "11.9076, 12.2816, 12.7325, 13.6441, 14.9017, 16.6616, 19.1386, 22.6496, 27.6343, 34.7159, 44.7698, 59.0281, 79.2293, 148.301", \
          "13.8553, 14.234, 14.6984, 15.6192, 16.8859, 18.6821, 21.1822, 24.7098, 29.7046, 36.7907, 46.8444, 61.0995, 81.2964, 150.359", \
          "17.4492, 17.861, 18.3561, 19.3377, 20.6696, 22.4923, 25.0211, 28.5542, 33.5147, 40.6154, 50.6681, 64.916, 85.1018, 154.143", \
          "22.4045, 22.8549, 23.3827, 24.4139, 25.7932, 27.6616, 30.2417, 33.8397, 38.8924, 46.0054, 56.0303, 70.2058, 90.3788, 159.382", \
          "29.3406, 29.845, 30.4265, 31.5403, 32.9859, 34.9019, 37.5092, 41.1318, 46.2139, 53.3723, 63.4702, 77.7329, 97.882, 166.737", \
          "39.193, 39.78, 40.4567, 41.7268, 43.323, 45.3641, 48.0502, 51.7079, 56.8117, 64.001, 74.145, 88.458, 108.669, 177.625", \
          "46.864, 47.514, 48.27, 49.665, 51.403, 53.582, 56.378, 60.099, 65.237, 72.463, 82.656, 97.027, 117.296, 186.337", \
          "60.902, 61.66, 62.539, 64.169, 66.186, 68.672, 71.767, 75.719, 80.987, 88.295, 98.599, 113.134, 133.596, 202.957", \
          "80.536, 81.413, 82.436, 84.344, 86.712, 89.628, 93.211, 97.65, 103.305, 110.855, 121.358, 136.165, 156.996, 227.265" \
          );
        }
        rise_transition (delay_template_11x14) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.23897, 4.65354, 5.31573, 6.57999, 8.34995, 10.9117, 14.5448, 19.6923, 27.0415, 37.4869, 52.2912, 73.2687, 102.961, 204.373", \
          "4.34176, 4.86524, 5.44055, 6.67604, 8.43102, 10.9703, 14.581, 19.74, 27.0709, 37.4878, 52.2923, 73.2653, 102.962, 204.379", \
          "4.44959, 4.93345, 5.48004, 6.77873, 8.52281, 11.0477, 14.6497, 19.7766, 27.0992, 37.5061, 52.2957, 73.2701, 102.961, 204.378", \
          "4.5806, 4.99229, 5.61533, 6.89669, 8.69586, 11.2221, 14.8031, 19.9401, 27.238, 37.6482, 52.4063, 73.3242, 102.973, 204.377", \
          "5.02889, 5.43243, 6.00061, 7.23019, 8.93657, 11.3757, 14.9831, 20.1409, 27.4451, 37.8259, 52.5866, 73.5159, 103.163, 204.442", \
          "5.96871, 6.3464, 6.84144, 7.94275, 9.55387, 11.9228, 15.3519, 20.3525, 27.587, 37.9404, 52.7348, 73.6656, 103.315, 204.639", \
          "7.4267, 7.8766, 8.354, 9.3843, 10.8085, 13.0155, 16.2587, 21.0636, 28.1013, 38.2819, 52.9035, 73.7801, 103.442, 204.8", \
          "9.6753, 10.1944, 10.7515, 11.799, 13.2005, 15.1672, 18.148, 22.6753, 29.4268, 39.3248, 53.7005, 74.3664, 103.855, 205.079", \
          "11.4719, 12.0199, 12.6213, 13.7779, 15.2495, 17.2115, 20.0375, 24.3283, 30.8523, 40.5414, 54.7158, 75.2087, 104.554, 205.566", \
          "14.6357, 15.2372, 15.947, 17.2593, 18.9544, 21.0589, 23.858, 27.8872, 34.0366, 43.3615, 57.2066, 77.403, 106.531, 207.266", \
          "19.2594, 19.922, 20.7974, 22.3559, 24.3054, 26.7102, 29.7728, 33.7616, 39.4963, 48.2891, 61.6489, 81.4459, 110.279, 210.87" \
          );
        }
        fall_transition (delay_template_11x14) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 160, 320, 480, 845.695, 1490");
          index_2 ("0.23, 0.28775, 0.36, 0.509117, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.648, 7.319, 8.2077, 10.019, 12.6262, 16.2931, 21.4674, 28.8208, 39.2401, 54.011, 74.9245, 104.503, 146.331, 289.138", \
          "6.7806, 7.4896, 8.355, 10.1504, 12.7083, 16.3341, 21.4938, 28.8234, 39.2467, 54.017, 74.9274, 104.503, 146.334, 289.14", \
          "6.7595, 7.4436, 8.3196, 10.1344, 12.701, 16.3588, 21.5067, 28.8377, 39.2534, 54.0197, 74.9277, 104.504, 146.334, 289.14", \
          "6.7147, 7.4331, 8.294, 10.0677, 12.609, 16.2501, 21.3902, 28.7406, 39.1909, 53.9976, 74.9414, 104.505, 146.335, 289.14", \
          "6.8402, 7.4924, 8.3341, 10.0771, 12.6024, 16.1713, 21.3439, 28.655, 39.0394, 53.7909, 74.713, 104.333, 146.234, 289.14", \
          "7.4379, 8.1009, 8.917, 10.5772, 13.0194, 16.4769, 21.4893, 28.6749, 38.9649, 53.7178, 74.6026, 104.178, 146.026, 288.943", \
          "8.5186, 9.1953, 9.9831, 11.5922, 13.9132, 17.265, 22.1384, 29.1634, 39.2895, 53.8331, 74.5736, 104.1, 145.947, 288.778", \
          "10.276, 10.952, 11.8165, 13.4576, 15.7107, 18.8958, 23.5158, 30.3012, 40.2043, 54.506, 75.066, 104.395, 146.066, 288.781", \
          "11.823, 12.535, 13.396, 15.079, 17.313, 20.419, 24.917, 31.513, 41.21, 55.338, 75.725, 104.93, 146.5, 288.938", \
          "14.834, 15.598, 16.483, 18.202, 20.537, 23.643, 27.99, 34.318, 43.664, 57.447, 77.517, 106.454, 147.851, 290.016", \
          "19.127, 19.92, 20.84, 22.714, 25.19, 28.442, 32.849, 39.004, 47.969, 61.306, 80.947, 109.518, 150.665, 292.687" \
          );
        }
      }
    }
  }
}
