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
  lu_table_template (delay_template_10x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
      max_transition : 320;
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
      max_transition : 320;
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
        cell_rise (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "6.7, 7.73362, 10.6977, 16.5013, 21.323, 28.0048, 50.9386, 96.7551, 188.354", \
          "7.545, 8.5749, 11.5621, 17.3845, 22.1622, 28.9036, 51.8477, 97.6711, 189.274", \
          "8.8601, 9.9746, 12.9769, 18.8233, 23.6125, 30.361, 53.3193, 99.1522, 190.762", \
          "9.3803, 10.5579, 13.5609, 19.4141, 24.207, 30.9587, 53.9224, 99.7584, 191.37", \
          "10.9768, 12.3243, 15.674, 21.6061, 26.4124, 33.1763, 56.159, 102.007, 193.626", \
          "14.0113, 15.69, 19.7746, 26.73, 31.8937, 38.7396, 61.7779, 107.661, 199.299", \
          "18.1261, 20.3457, 25.6498, 34.3588, 40.6144, 48.6852, 72.9324, 118.917, 210.607", \
          "23.7138, 26.6551, 33.7195, 45.1882, 53.2123, 63.3359, 92.513, 141.285, 233.168", \
          "27.3104, 30.7002, 38.8217, 52.0463, 61.3047, 72.838, 105.559, 158.768, 251.789", \
          "31.589, 35.4862, 44.858, 60.069, 70.762, 84.071, 121.216, 180.14, 277.975" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "5.79027, 6.6281, 8.87284, 13.2603, 16.8636, 21.9464, 39.2589, 73.8441, 142.992", \
          "6.53248, 7.38451, 9.64947, 14.0496, 17.6603, 22.7467, 40.0635, 74.6521, 143.801", \
          "7.67481, 8.5866, 10.8959, 15.3264, 18.9489, 24.0442, 41.3742, 75.9691, 145.122", \
          "8.08343, 9.03467, 11.4163, 15.8625, 19.4902, 24.59, 41.925, 76.5238, 145.678", \
          "9.4478, 10.5194, 13.1823, 17.8754, 21.5274, 26.6449, 44.0043, 78.6168, 147.779", \
          "12.1305, 13.4879, 16.7723, 22.3075, 26.4092, 31.8322, 49.3035, 83.9559, 153.139", \
          "15.6829, 17.567, 21.9876, 29.0637, 34.0807, 40.4924, 59.7209, 94.629, 163.865", \
          "20.0642, 22.7189, 28.8889, 38.6204, 45.2826, 53.5108, 76.8291, 115.5, 185.286", \
          "22.655, 25.7657, 33.0595, 44.5016, 52.3382, 61.9531, 88.4293, 130.691, 202.968", \
          "25.6177, 29.2541, 37.7843, 51.2492, 60.4335, 71.7288, 102.362, 149.503, 227.068" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.474, 10.6667, 16.7204, 28.942, 39.072, 53.4047, 102.369, 200.295, 396.121", \
          "8.512, 10.6553, 16.722, 28.9331, 39.0642, 53.4071, 102.369, 200.295, 396.119", \
          "9.1536, 11.1832, 17.0596, 29.0252, 39.0654, 53.3979, 102.37, 200.295, 396.121", \
          "9.4846, 11.4926, 17.3038, 29.1754, 39.164, 53.3965, 102.37, 200.295, 396.121", \
          "10.9562, 12.8578, 18.4317, 30.0108, 39.8177, 53.8315, 102.366, 200.295, 396.12", \
          "14.1904, 16.4013, 22.1965, 33.1679, 42.5557, 56.0943, 103.485, 200.35, 396.12", \
          "19.6382, 22.233, 28.8659, 40.839, 50.0967, 62.8818, 108.373, 202.808, 396.291", \
          "28.1585, 31.4869, 39.6404, 53.6855, 64.2014, 78.1635, 122.407, 212.968, 401.436", \
          "33.8066, 37.646, 46.9881, 62.654, 74.152, 89.196, 135.573, 223.925, 408.861", \
          "40.772, 45.1629, 55.875, 73.731, 86.503, 103.038, 152.752, 241.463, 422.163" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "6.41681, 8.04051, 12.4861, 21.3888, 28.7746, 39.2164, 74.9248, 146.335, 289.14", \
          "6.42028, 8.04698, 12.4829, 21.3915, 28.7699, 39.2243, 74.9265, 146.333, 289.14", \
          "6.86901, 8.42489, 12.7878, 21.5486, 28.8519, 39.2419, 74.9253, 146.334, 289.14", \
          "7.14857, 8.68881, 13.0002, 21.7054, 28.9679, 39.3134, 74.9276, 146.333, 289.14", \
          "8.20428, 9.80747, 13.9853, 22.48, 29.6071, 39.8023, 75.0453, 146.333, 289.14", \
          "10.6518, 12.4131, 16.9778, 25.3772, 32.1723, 41.9844, 76.3518, 146.646, 289.14", \
          "15.2122, 17.29, 22.4839, 31.6519, 38.757, 48.4031, 81.1727, 149.496, 289.844", \
          "23.3096, 25.9036, 32.1734, 42.7895, 50.7228, 61.2381, 94.56, 159.642, 295.803", \
          "29.3894, 32.2624, 39.2804, 51.0528, 59.6285, 70.8835, 105.728, 170.355, 303.417", \
          "37.0465, 40.3977, 48.3839, 61.6334, 71.1649, 83.396, 120.453, 186.935, 316.61" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "7.84078, 8.53678, 10.2102, 13.2278, 19.0712, 30.699, 53.9552, 100.47", \
          "8.61748, 9.29986, 10.9876, 14.0266, 19.8881, 31.5271, 54.7845, 101.302", \
          "9.83244, 10.537, 12.2294, 15.2918, 21.1713, 32.8224, 56.0859, 102.607", \
          "10.2574, 10.9738, 12.7043, 15.7767, 21.6609, 33.3129, 56.579, 103.101", \
          "11.6864, 12.4104, 14.1759, 17.3102, 23.2313, 34.8943, 58.1649, 104.689", \
          "14.3382, 15.11, 16.9306, 20.1129, 26.0951, 37.8363, 61.1125, 107.639", \
          "17.7788, 18.621, 20.5537, 23.8235, 29.8435, 41.5932, 64.9615, 111.498", \
          "21.7555, 22.7552, 24.9438, 28.405, 34.5149, 46.2955, 69.653, 116.266", \
          "25.9837, 27.2247, 29.8952, 33.8218, 40.199, 52.1062, 75.569, 122.205" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "9.174, 10.0936, 12.4515, 16.9204, 25.6575, 43.0007, 77.6056, 146.769", \
          "10.169, 11.0897, 13.4531, 17.9292, 26.6748, 44.0211, 78.6284, 147.792", \
          "12.0035, 12.9153, 15.2632, 19.7552, 28.5164, 45.8767, 80.4924, 149.661", \
          "12.7265, 13.6376, 15.9841, 20.4769, 29.2433, 46.6087, 81.2276, 150.398", \
          "15.0506, 15.976, 18.3502, 22.8443, 31.6227, 49.0004, 83.6295, 152.805", \
          "19.4038, 20.3513, 22.7403, 27.2489, 36.064, 53.4542, 88.094, 157.278", \
          "25.4793, 26.4744, 28.9121, 33.4149, 42.211, 59.6385, 94.3019, 163.487", \
          "33.8951, 34.9875, 37.5432, 42.0767, 50.8396, 68.2465, 102.929, 172.145", \
          "45.876, 47.1224, 49.9245, 54.5781, 63.3277, 80.719, 115.4, 184.629" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "4.21993, 5.26642, 8.32179, 14.5028, 27.0129, 52.2588, 102.929, 204.345", \
          "4.20872, 5.25913, 8.32721, 14.5011, 27.0251, 52.2637, 102.933, 204.343", \
          "4.20949, 5.35719, 8.33918, 14.5221, 27.036, 52.2761, 102.945, 204.355", \
          "4.35352, 5.39441, 8.42286, 14.5655, 27.06, 52.2787, 102.946, 204.357", \
          "4.54767, 5.57814, 8.60456, 14.7057, 27.1513, 52.3419, 102.956, 204.36", \
          "4.99087, 5.97939, 8.95762, 14.9934, 27.3679, 52.4778, 103.064, 204.398", \
          "5.86546, 6.89053, 9.66717, 15.4676, 27.658, 52.6754, 103.185, 204.517", \
          "7.4177, 8.4004, 11.0534, 16.5653, 28.3632, 53.0225, 103.394, 204.654", \
          "9.7199, 10.872, 13.6285, 18.809, 30.0353, 54.0819, 103.964, 205.03" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "5.49, 7.06283, 11.4212, 20.2728, 38.075, 73.7557, 145.14, 287.923", \
          "5.499, 7.0313, 11.4241, 20.2684, 38.0702, 73.7528, 145.139, 287.916", \
          "5.4984, 7.0368, 11.4231, 20.2641, 38.076, 73.7523, 145.142, 287.922", \
          "5.4997, 7.0771, 11.4435, 20.2757, 38.0789, 73.7534, 145.142, 287.922", \
          "5.7771, 7.2782, 11.5958, 20.3614, 38.1076, 73.7627, 145.145, 287.925", \
          "6.2434, 7.6984, 11.8605, 20.5831, 38.2373, 73.8475, 145.181, 287.932", \
          "7.0545, 8.4306, 12.4262, 20.9256, 38.4184, 73.9725, 145.286, 288", \
          "8.2266, 9.6281, 13.4558, 21.6087, 38.8138, 74.1395, 145.425, 288.122", \
          "10.063, 11.3818, 15.0907, 22.8412, 39.582, 74.576, 145.667, 288.316" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.122, 7.24726, 10.236, 16.0526, 20.827, 27.5596, 37.0638, 50.4902, 69.4682, 96.2991, 187.889", \
          "6.952, 8.08809, 11.1072, 16.9563, 21.7443, 28.4859, 37.997, 51.4297, 70.4119, 97.2461, 188.839", \
          "8.62458, 9.7426, 12.7666, 18.6393, 23.4401, 30.1935, 39.7162, 53.1563, 72.1451, 98.9842, 190.583", \
          "9.2762, 10.4644, 13.4796, 19.3565, 24.1606, 30.9181, 40.4439, 53.8868, 72.8778, 99.7184, 191.32", \
          "11.2219, 12.6986, 16.168, 22.0709, 26.8835, 33.6498, 43.1823, 56.6342, 75.6318, 102.477, 194.086", \
          "14.7742, 16.725, 21.3201, 28.6966, 33.8431, 40.623, 50.1655, 63.6246, 82.6298, 109.483, 201.103", \
          "19.5536, 22.1482, 28.3118, 38.2042, 45.0631, 53.5665, 64.1179, 77.6749, 96.6874, 123.541, 215.159", \
          "22.5128, 25.5101, 32.6583, 44.1412, 52.1018, 61.9581, 74.1255, 89.1629, 108.357, 135.219, 226.827", \
          "26.0206, 29.4339, 37.6756, 50.989, 60.25, 71.7126, 85.822, 103.181, 124.569, 151.743, 243.354", \
          "30.17, 34.0843, 43.503, 58.9237, 69.66, 82.983, 99.41, 119.546, 144.258, 174.632, 266.76", \
          "35.129, 39.6047, 50.393, 68.085, 80.547, 96.01, 115.093, 138.552, 167.223, 202.337, 299.861" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.96786, 5.84371, 8.13171, 12.5279, 16.1354, 21.2193, 28.3961, 38.5353, 52.8668, 73.1278, 142.285", \
          "5.65093, 6.55712, 8.89086, 13.3312, 16.9545, 22.0497, 29.235, 39.3814, 53.7173, 73.9811, 143.142", \
          "6.6419, 7.64675, 10.0717, 14.5799, 18.2256, 23.3423, 30.544, 40.7012, 55.0449, 75.3152, 144.484", \
          "6.9906, 8.03672, 10.5663, 15.0962, 18.7563, 23.88, 31.0876, 41.2502, 55.598, 75.8705, 145.042", \
          "8.14232, 9.3307, 12.1921, 17.05, 20.746, 25.9013, 33.1327, 43.3143, 57.6763, 77.9591, 147.144", \
          "10.3147, 11.8714, 15.4595, 21.2667, 25.4786, 30.9914, 38.3325, 48.5634, 62.9625, 83.2724, 152.491", \
          "13.0251, 15.2098, 20.1286, 27.6509, 32.8513, 39.4175, 47.8585, 58.8726, 73.5156, 93.8916, 163.188", \
          "14.5147, 17.1394, 22.9685, 31.7945, 37.7443, 45.1451, 54.4575, 66.4016, 81.9738, 102.664, 172.043", \
          "16.0731, 19.208, 26.1558, 36.567, 43.5358, 52.023, 62.5357, 75.7314, 92.6293, 114.647, 184.55", \
          "17.7292, 21.4485, 29.6855, 41.989, 50.1984, 60.1495, 72.2253, 87.1359, 105.822, 129.725, 202.189", \
          "19.5153, 23.8728, 33.5814, 48.1366, 57.7897, 69.4985, 83.661, 100.808, 121.935, 148.384, 226.209" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.474, 10.6396, 16.7281, 28.9309, 39.067, 53.4061, 73.6843, 102.37, 142.933, 200.295, 396.12", \
          "8.537, 10.6352, 16.6718, 28.93, 39.0698, 53.4056, 73.6876, 102.37, 142.932, 200.294, 396.121", \
          "9.528, 11.4681, 17.1736, 29.0103, 39.0382, 53.3953, 73.6839, 102.37, 142.933, 200.295, 396.12", \
          "10.0261, 11.9541, 17.5307, 29.2071, 39.1424, 53.3847, 73.682, 102.37, 142.933, 200.295, 396.121", \
          "12.2026, 13.9916, 19.2382, 30.4259, 40.0353, 53.8813, 73.7987, 102.361, 142.933, 200.294, 396.12", \
          "15.8834, 18.403, 24.5373, 34.9788, 43.9958, 57.1018, 76.1498, 103.687, 143.349, 200.289, 396.121", \
          "21.445, 24.6898, 32.3779, 45.1058, 54.1959, 66.5793, 84.4936, 110.55, 148.441, 203.312, 396.146", \
          "25.1787, 28.8692, 37.6569, 51.9521, 62.18, 75.2255, 92.7718, 118.057, 154.843, 208.332, 397.669", \
          "29.667, 33.9986, 44.0568, 60.3008, 71.773, 86.3494, 104.956, 129.809, 165.536, 217.478, 402.559", \
          "35.208, 40.1559, 51.8402, 70.4073, 83.428, 99.815, 120.539, 146.984, 182.194, 232.681, 412.814", \
          "42.103, 47.7905, 61.208, 82.639, 97.517, 116.132, 139.46, 168.89, 206.406, 256.268, 431.326" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.25029, 6.86706, 11.3281, 20.2342, 27.6211, 38.0622, 52.8444, 73.751, 103.323, 145.141, 287.922", \
          "5.26629, 6.87014, 11.3233, 20.2422, 27.623, 38.0709, 52.8516, 73.7567, 103.322, 145.141, 287.924", \
          "5.73156, 7.2616, 11.5992, 20.3663, 27.6714, 38.0842, 52.8593, 73.7624, 103.328, 145.144, 287.924", \
          "6.05503, 7.53326, 11.8074, 20.5135, 27.7852, 38.1374, 52.8658, 73.7675, 103.328, 145.145, 287.925", \
          "7.09825, 8.70546, 12.8145, 21.2732, 28.4044, 38.6032, 53.1492, 73.8648, 103.34, 145.152, 287.928", \
          "9.42177, 11.2216, 15.8535, 24.2283, 30.9724, 40.7653, 54.8885, 75.1365, 104.108, 145.447, 287.937", \
          "13.8137, 15.9956, 21.2603, 30.5027, 37.6039, 47.2574, 60.5688, 79.9363, 107.952, 148.26, 288.623", \
          "17.1757, 19.6003, 25.3983, 35.2946, 42.7369, 52.7458, 66.3524, 85.1498, 112.423, 151.937, 290.516", \
          "21.7282, 24.3934, 30.8359, 41.57, 49.5366, 60.0681, 74.1922, 93.3882, 119.92, 158.385, 294.544", \
          "27.7542, 30.7217, 37.8589, 49.7898, 58.4109, 69.6892, 84.5887, 104.548, 131.642, 169.114, 302.143", \
          "35.2855, 38.7399, 46.9, 60.301, 69.907, 82.1909, 98.191, 119.277, 147.483, 185.751, 315.332" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "7.37003, 8.05621, 9.68782, 12.6686, 18.4815, 30.0912, 53.3359, 99.8506", \
          "8.22319, 8.91576, 10.5745, 13.5776, 19.4019, 31.0177, 54.2649, 100.78", \
          "9.68814, 10.3835, 12.0759, 15.1192, 20.973, 32.6006, 55.8519, 102.368", \
          "10.1525, 10.8786, 12.6112, 15.6727, 21.5341, 33.1644, 56.418, 102.934", \
          "11.7071, 12.4111, 14.1602, 17.3136, 23.2407, 34.885, 58.141, 104.659", \
          "14.5497, 15.2751, 17.0309, 20.1726, 26.1592, 37.9422, 61.2054, 107.722", \
          "18.3048, 19.0916, 20.9068, 24.0589, 30.029, 41.7812, 65.1944, 111.736", \
          "22.9676, 23.8846, 25.8865, 29.133, 35.1026, 46.8359, 70.1948, 116.852", \
          "28.3315, 29.4533, 31.8515, 35.4172, 41.485, 53.2642, 76.6808, 123.312" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.825, 9.59317, 11.6546, 15.7848, 24.2243, 41.3511, 75.8211, 144.905", \
          "9.736, 10.5211, 12.616, 16.7817, 25.235, 42.364, 76.8304, 145.91", \
          "11.314, 12.1231, 14.273, 18.4949, 26.9797, 44.1131, 78.5748, 147.649", \
          "11.9076, 12.7325, 14.9017, 19.1386, 27.6343, 44.7698, 79.2293, 148.301", \
          "13.8553, 14.6984, 16.8859, 21.1822, 29.7046, 46.8444, 81.2964, 150.359", \
          "17.4492, 18.3561, 20.6696, 25.0211, 33.5147, 50.6681, 85.1018, 154.143", \
          "22.4045, 23.3827, 25.7932, 30.2417, 38.8924, 56.0303, 90.3788, 159.382", \
          "29.3406, 30.4265, 32.9859, 37.5092, 46.2139, 63.4702, 97.882, 166.737", \
          "39.193, 40.4567, 43.323, 48.0502, 56.8117, 74.145, 108.669, 177.625" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "4.13969, 5.29874, 8.34365, 14.5385, 27.0583, 52.2897, 102.96, 204.372", \
          "4.23897, 5.31573, 8.34995, 14.5448, 27.0415, 52.2912, 102.961, 204.373", \
          "4.34176, 5.44055, 8.43102, 14.581, 27.0709, 52.2923, 102.962, 204.379", \
          "4.44959, 5.48004, 8.52281, 14.6497, 27.0992, 52.2957, 102.961, 204.378", \
          "4.5806, 5.61533, 8.69586, 14.8031, 27.238, 52.4063, 102.973, 204.377", \
          "5.02889, 6.00061, 8.93657, 14.9831, 27.4451, 52.5866, 103.163, 204.442", \
          "5.96871, 6.84144, 9.55387, 15.3519, 27.587, 52.7348, 103.315, 204.639", \
          "7.4267, 8.354, 10.8085, 16.2587, 28.1013, 52.9035, 103.442, 204.8", \
          "9.6753, 10.7515, 13.2005, 18.148, 29.4268, 53.7005, 103.855, 205.079" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1056, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "6.597, 8.22476, 12.6437, 21.4652, 39.2413, 74.9259, 146.333, 289.137", \
          "6.648, 8.2077, 12.6262, 21.4674, 39.2401, 74.9245, 146.331, 289.138", \
          "6.7806, 8.355, 12.7083, 21.4938, 39.2467, 74.9274, 146.334, 289.14", \
          "6.7595, 8.3196, 12.701, 21.5067, 39.2534, 74.9277, 146.334, 289.14", \
          "6.7147, 8.294, 12.609, 21.3902, 39.1909, 74.9414, 146.335, 289.14", \
          "6.8402, 8.3341, 12.6024, 21.3439, 39.0394, 74.713, 146.234, 289.14", \
          "7.4379, 8.917, 13.0194, 21.4893, 38.9649, 74.6026, 146.026, 288.943", \
          "8.5186, 9.9831, 13.9132, 22.1384, 39.2895, 74.5736, 145.947, 288.778", \
          "10.276, 11.8165, 15.7107, 23.5158, 40.2043, 75.066, 146.066, 288.781" \
          );
        }
      }
    }
  }
}
