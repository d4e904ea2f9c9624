/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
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
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 226.274, 320, 480");
    index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
    index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
      capacitance : 0.462817;
      rise_capacitance : 0.426771;
      fall_capacitance : 0.462817;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.450091;
      rise_capacitance : 0.403591;
      fall_capacitance : 0.450091;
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
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.65652, 11.5621, 17.3843, 22.2249, 28.9038, 51.8478, 97.6709, 189.274", \
          "10.0429, 12.9766, 18.8229, 23.6149, 30.3604, 53.3186, 99.152, 190.761", \
          "10.6264, 13.5597, 19.4128, 24.2082, 30.9577, 53.9214, 99.7577, 191.369", \
          "12.4046, 15.6739, 21.6062, 26.4136, 33.1759, 56.1588, 102.008, 193.627", \
          "15.7721, 19.7742, 26.7296, 31.8918, 38.7386, 61.7769, 107.66, 199.299", \
          "20.4132, 25.6497, 34.3587, 40.6093, 48.6852, 72.9324, 118.918, 210.608", \
          "26.6786, 33.7194, 45.1881, 53.2048, 63.3359, 92.5129, 141.284, 233.168", \
          "30.7074, 38.8217, 52.0463, 61.3046, 72.8376, 105.559, 158.767, 251.788", \
          "35.4871, 44.8575, 60.0685, 70.7611, 84.0709, 121.215, 180.14, 277.975", \
          "42.1999, 53.2725, 71.2895, 83.8728, 99.608, 143.304, 210.877, 319.49" \
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "7.3845, 9.6495, 14.0498, 17.6603, 22.7467, 40.0637, 74.6521, 143.802", \
          "8.58635, 10.8957, 15.3259, 18.9487, 24.0441, 41.3736, 75.969, 145.122", \
          "9.03373, 11.4152, 15.8615, 19.4891, 24.5888, 41.924, 76.5227, 145.677", \
          "10.5198, 13.1827, 17.8757, 21.5276, 26.6452, 44.0048, 78.6171, 147.779", \
          "13.4874, 16.7719, 22.3071, 26.4088, 31.8318, 49.3035, 83.9553, 153.139", \
          "17.5666, 21.9876, 29.0636, 34.0807, 40.4923, 59.7209, 94.629, 163.866", \
          "22.7189, 28.8889, 38.6201, 45.2825, 53.5108, 76.8291, 115.5, 185.286", \
          "25.7657, 33.0594, 44.5014, 52.338, 61.9532, 88.4292, 130.691, 202.968", \
          "29.2543, 37.7842, 51.2494, 60.4335, 71.7287, 102.362, 149.503, 227.068", \
          "33.9384, 44.1723, 60.3593, 71.4611, 85.0401, 121.912, 176.841, 263.201" \
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "10.65, 16.7214, 28.9356, 39.0659, 53.4078, 102.368, 200.295, 396.12", \
          "11.1616, 17.0593, 29.0231, 39.0639, 53.3984, 102.37, 200.294, 396.121", \
          "11.4508, 17.304, 29.1717, 39.1608, 53.3991, 102.369, 200.294, 396.12", \
          "12.7895, 18.4324, 30.0082, 39.8154, 53.8344, 102.366, 200.294, 396.121", \
          "16.3209, 22.1898, 33.1664, 42.5503, 56.0954, 103.486, 200.349, 396.121", \
          "22.1291, 28.8667, 40.8391, 50.1023, 62.8815, 108.371, 202.807, 396.291", \
          "31.4339, 39.6407, 53.6857, 64.2123, 78.1637, 122.407, 212.969, 401.436", \
          "37.6261, 46.9865, 62.6544, 74.1513, 89.1956, 135.573, 223.926, 408.86", \
          "45.158, 55.8787, 73.7281, 86.5042, 103.04, 152.752, 241.463, 422.163", \
          "56.2967, 68.9268, 89.7835, 104.674, 123.486, 178.597, 272.968, 449.238" \
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.04932, 12.4853, 21.3929, 28.7723, 39.2225, 74.9259, 146.335, 289.14", \
          "8.42727, 12.7918, 21.5515, 28.8486, 39.2421, 74.9269, 146.334, 289.14", \
          "8.68934, 13.0013, 21.7062, 28.9699, 39.3118, 74.9276, 146.335, 289.14", \
          "9.80802, 13.9855, 22.4804, 29.6084, 39.8004, 75.0449, 146.335, 289.14", \
          "12.4115, 16.9838, 25.3688, 32.1712, 41.9865, 76.3472, 146.647, 289.141", \
          "17.2904, 22.4854, 31.6506, 38.7568, 48.4024, 81.1719, 149.497, 289.843", \
          "25.9044, 32.1757, 42.7902, 50.7237, 61.2378, 94.56, 159.641, 295.803", \
          "32.2618, 39.2809, 51.0542, 59.6294, 70.8842, 105.728, 170.355, 303.417", \
          "40.3962, 48.3832, 61.6334, 71.1647, 83.3956, 120.453, 186.935, 316.609", \
          "52.4097, 62.1181, 77.6493, 88.6536, 102.642, 143.406, 213.846, 343.124" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "9.29929, 10.9881, 14.0271, 19.8884, 31.5269, 54.7847, 101.302", \
          "10.537, 12.2295, 15.2908, 21.1709, 32.8216, 56.0853, 102.606", \
          "10.9728, 12.7035, 15.7759, 21.66, 33.3117, 56.5781, 103.099", \
          "12.4111, 14.1718, 17.3107, 23.2316, 34.8949, 58.1649, 104.69", \
          "15.1108, 16.9312, 20.1135, 26.0955, 37.8353, 61.1129, 107.639", \
          "18.6207, 20.5538, 23.8234, 29.8434, 41.5932, 64.9614, 111.498", \
          "22.7553, 24.9438, 28.405, 34.5151, 46.2956, 69.6531, 116.266", \
          "27.2252, 29.8944, 33.8218, 40.1989, 52.1061, 75.5691, 122.205", \
          "29.6886, 32.7223, 37.1058, 43.8206, 55.8916, 79.5309, 126.318" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "11.0901, 13.4528, 17.9295, 26.6748, 44.0213, 78.6284, 147.793", \
          "12.9151, 15.2632, 19.7547, 28.5157, 45.8763, 80.4919, 149.661", \
          "13.6363, 15.9828, 20.4754, 29.2416, 46.6073, 81.2256, 150.397", \
          "15.9762, 18.3499, 22.8443, 31.6225, 49.0005, 83.6297, 152.806", \
          "20.351, 22.7398, 27.2485, 36.0633, 53.4545, 88.0935, 157.277", \
          "26.4744, 28.9122, 33.4152, 42.2111, 59.6385, 94.3019, 163.487", \
          "34.9878, 37.5432, 42.0767, 50.8396, 68.2465, 102.929, 172.145", \
          "47.123, 49.9242, 54.5781, 63.3275, 80.7185, 115.4, 184.629", \
          "56.6949, 59.723, 64.5551, 73.3411, 90.7489, 125.466, 194.71" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "5.25613, 8.32989, 14.503, 27.0252, 52.2616, 102.932, 204.342", \
          "5.3563, 8.34274, 14.5258, 27.0383, 52.2746, 102.943, 204.355", \
          "5.39193, 8.42425, 14.5669, 27.0601, 52.2768, 102.944, 204.356", \
          "5.57798, 8.60376, 14.7036, 27.1545, 52.3421, 102.956, 204.362", \
          "5.98032, 8.95891, 14.9944, 27.3636, 52.4801, 103.064, 204.397", \
          "6.8932, 9.66765, 15.4679, 27.6573, 52.6751, 103.185, 204.517", \
          "8.40141, 11.056, 16.568, 28.3636, 53.0224, 103.394, 204.654", \
          "10.8696, 13.6309, 18.8124, 30.0359, 54.0793, 103.963, 205.03", \
          "12.7189, 15.6798, 20.8473, 31.7031, 55.3259, 104.806, 205.591" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "7.02683, 11.4222, 20.2657, 38.0733, 73.7521, 145.137, 287.916", \
          "7.04184, 11.4185, 20.2682, 38.0773, 73.7552, 145.141, 287.922", \
          "7.0801, 11.4464, 20.2793, 38.0799, 73.7561, 145.141, 287.923", \
          "7.28202, 11.6002, 20.3596, 38.1106, 73.7601, 145.144, 287.925", \
          "7.69778, 11.8604, 20.5723, 38.2461, 73.8469, 145.18, 287.932", \
          "8.42765, 12.4247, 20.9253, 38.4189, 73.9735, 145.286, 288", \
          "9.62378, 13.4536, 21.6075, 38.8145, 74.1399, 145.424, 288.122", \
          "11.3803, 15.0926, 22.8423, 39.5786, 74.5748, 145.666, 288.317", \
          "12.8463, 16.4912, 23.9928, 40.3724, 75.0642, 146.009, 288.528" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.08847, 11.1073, 16.9564, 21.7444, 28.4857, 37.9971, 51.4295, 70.4117, 97.2457, 188.839", \
          "9.74224, 12.766, 18.6389, 23.4397, 30.1933, 39.7156, 53.1562, 72.1447, 98.9839, 190.583", \
          "10.4629, 13.4781, 19.3549, 24.159, 30.9168, 40.4422, 53.8855, 72.8765, 99.7175, 191.319", \
          "12.6985, 16.1677, 22.0708, 26.8835, 33.6496, 43.1817, 56.6341, 75.6317, 102.478, 194.086", \
          "16.7248, 21.3196, 28.6963, 33.8431, 40.6229, 50.1653, 63.6243, 82.6294, 109.483, 201.102", \
          "22.1481, 28.3117, 38.2042, 45.0631, 53.5665, 64.118, 77.6749, 96.6877, 123.541, 215.16", \
          "25.51, 32.6581, 44.1411, 52.1017, 61.9581, 74.1255, 89.1627, 108.357, 135.219, 226.827", \
          "29.4337, 37.6752, 50.9889, 60.2503, 71.7126, 85.8215, 103.181, 124.569, 151.743, 243.354", \
          "34.084, 43.5028, 58.9242, 69.6596, 82.9824, 99.4091, 119.546, 144.258, 174.632, 266.76", \
          "39.6046, 50.3923, 68.0851, 80.5464, 96.0099, 115.092, 138.552, 167.222, 202.337, 299.86", \
          "47.4837, 60.11, 80.8286, 95.4742, 113.842, 136.587, 164.518, 198.815, 240.614, 354.287" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.55716, 8.89101, 13.331, 16.9547, 22.0499, 29.2348, 39.3812, 53.7174, 73.9813, 143.142", \
          "7.64649, 10.0715, 14.5796, 18.2255, 23.3417, 30.5436, 40.7009, 55.0448, 75.3146, 144.483", \
          "8.03592, 10.5652, 15.095, 18.7553, 23.879, 31.0862, 41.2489, 55.5969, 75.8695, 145.041", \
          "9.33118, 12.1926, 17.0503, 20.7462, 25.9016, 33.1329, 43.3144, 57.6766, 77.9595, 147.144", \
          "11.871, 15.4591, 21.2663, 25.4782, 30.991, 38.3328, 48.5633, 62.9618, 83.2723, 152.491", \
          "15.2097, 20.1285, 27.6508, 32.8513, 39.4175, 47.8584, 58.8726, 73.5156, 93.8917, 163.187", \
          "17.1394, 22.9683, 31.7944, 37.7443, 45.145, 54.4575, 66.4016, 81.9738, 102.664, 172.043", \
          "19.2079, 26.1557, 36.5668, 43.5356, 52.023, 62.5356, 75.7313, 92.6293, 114.647, 184.551", \
          "21.4484, 29.6855, 41.989, 50.1984, 60.1494, 72.2253, 87.1359, 105.822, 129.725, 202.189", \
          "23.8728, 33.5814, 48.1368, 57.7896, 69.4985, 83.6608, 100.808, 121.935, 148.384, 226.209", \
          "26.9045, 38.6131, 56.2307, 67.9743, 82.1256, 99.2339, 119.905, 144.871, 175.458, 262.197" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "10.6329, 16.675, 28.9291, 39.0697, 53.4028, 73.6859, 102.371, 142.933, 200.295, 396.121", \
          "11.47, 17.1802, 29.0083, 39.0354, 53.3978, 73.6844, 102.369, 142.933, 200.294, 396.12", \
          "11.9542, 17.5301, 29.2079, 39.139, 53.3869, 73.6833, 102.369, 142.933, 200.294, 396.12", \
          "13.9911, 19.2363, 30.4263, 40.0364, 53.8807, 73.8006, 102.363, 142.931, 200.295, 396.12", \
          "18.4031, 24.5421, 34.9829, 43.9893, 57.1064, 76.1491, 103.685, 143.351, 200.289, 396.12", \
          "24.6904, 32.3787, 45.1065, 54.1959, 66.5784, 84.494, 110.551, 148.439, 203.313, 396.147", \
          "28.8692, 37.6591, 51.9539, 62.1805, 75.2255, 92.7713, 118.058, 154.842, 208.333, 397.669", \
          "33.9989, 44.0578, 60.3009, 71.7748, 86.3492, 104.955, 129.809, 165.537, 217.478, 402.559", \
          "40.1537, 51.8391, 70.4087, 83.4285, 99.814, 120.539, 146.985, 182.193, 232.681, 412.813", \
          "47.7918, 61.21, 82.6383, 97.5179, 116.132, 139.46, 168.889, 206.405, 256.268, 431.325", \
          "59.1746, 74.9303, 100.256, 117.807, 139.57, 166.709, 200.576, 243.149, 297.21, 468.638" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.87106, 11.3247, 20.243, 27.6248, 38.0686, 52.8512, 73.7557, 103.324, 145.143, 287.923", \
          "7.26349, 11.6079, 20.3685, 27.6747, 38.084, 52.861, 73.7637, 103.327, 145.145, 287.924", \
          "7.53288, 11.8074, 20.5136, 27.7866, 38.1354, 52.8658, 73.7671, 103.331, 145.147, 287.925", \
          "8.69786, 12.8143, 21.2727, 28.4049, 38.6007, 53.1487, 73.8647, 103.342, 145.154, 287.927", \
          "11.2223, 15.8512, 24.2375, 30.9637, 40.7731, 54.885, 75.134, 104.11, 145.448, 287.937", \
          "15.9962, 21.2618, 30.5033, 37.6041, 47.2581, 60.5703, 79.9349, 107.953, 148.261, 288.622", \
          "19.6005, 25.3985, 35.2935, 42.7365, 52.7459, 66.3524, 85.1491, 112.425, 151.938, 290.516", \
          "24.393, 30.835, 41.5709, 49.5354, 60.0683, 74.1917, 93.3885, 119.922, 158.384, 294.544", \
          "30.7208, 37.8575, 49.7887, 58.4115, 69.6904, 84.5887, 104.549, 131.642, 169.114, 302.143", \
          "38.7396, 46.8988, 60.3017, 69.9055, 82.1917, 98.1919, 119.277, 147.483, 185.751, 315.332", \
          "50.5417, 60.5315, 76.2867, 87.3728, 101.431, 119.247, 142.253, 172.452, 212.671, 341.881" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.91621, 10.5745, 13.5775, 19.4016, 31.0181, 54.2646, 100.78", \
          "10.3826, 12.0753, 15.1185, 20.9721, 32.5992, 55.8508, 102.367", \
          "10.8775, 12.6101, 15.6715, 21.5329, 33.1629, 56.4167, 102.933", \
          "12.4117, 14.1558, 17.3141, 23.2409, 34.8855, 58.1411, 104.659", \
          "15.2749, 17.0302, 20.1721, 26.1585, 37.9406, 61.205, 107.721", \
          "19.0919, 20.9068, 24.059, 30.0291, 41.7812, 65.1947, 111.736", \
          "23.8848, 25.8865, 29.133, 35.1025, 46.8356, 70.1948, 116.852", \
          "29.4534, 31.8508, 35.4173, 41.4851, 53.2642, 76.681, 123.312", \
          "32.8138, 35.5301, 39.4676, 45.7283, 57.5772, 81.13, 127.88" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "10.5226, 12.6161, 16.7819, 25.2349, 42.3639, 76.8306, 145.911", \
          "12.1239, 14.2735, 18.4956, 26.9806, 44.114, 78.5754, 147.649", \
          "12.7315, 14.9004, 19.1371, 27.6329, 44.7685, 79.2278, 148.3", \
          "14.6976, 16.8859, 21.1824, 29.7049, 46.8448, 81.2965, 150.36", \
          "18.355, 20.6682, 25.0196, 33.5133, 50.6663, 85.1002, 154.142", \
          "23.3827, 25.7932, 30.2418, 38.8925, 56.0304, 90.3788, 159.382", \
          "30.4265, 32.9859, 37.5094, 46.2139, 63.4702, 97.8818, 166.737", \
          "40.4568, 43.3231, 48.05, 56.8116, 74.1448, 108.669, 177.625", \
          "48.2704, 51.4031, 56.3776, 65.2369, 82.6554, 117.296, 186.337" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "5.31877, 8.34834, 14.5431, 27.0382, 52.2916, 102.961, 204.375", \
          "5.4379, 8.43365, 14.5833, 27.0716, 52.2889, 102.96, 204.377", \
          "5.48176, 8.52372, 14.6503, 27.0983, 52.2988, 102.962, 204.378", \
          "5.61488, 8.69512, 14.802, 27.2411, 52.4064, 102.974, 204.379", \
          "6.0024, 8.93886, 14.9846, 27.4449, 52.5854, 103.162, 204.442", \
          "6.83378, 9.55337, 15.3517, 27.5873, 52.735, 103.316, 204.64", \
          "8.35521, 10.8118, 16.2597, 28.1009, 52.9039, 103.442, 204.799", \
          "10.7546, 13.1975, 18.1477, 29.4269, 53.6998, 103.855, 205.079", \
          "12.6222, 15.2503, 20.0374, 30.8499, 54.7178, 104.554, 205.566" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.21196, 12.6286, 21.467, 39.2424, 74.9265, 146.332, 289.137", \
          "8.35485, 12.7074, 21.4898, 39.2464, 74.9269, 146.335, 289.141", \
          "8.31919, 12.6996, 21.5101, 39.2523, 74.9263, 146.334, 289.141", \
          "8.29378, 12.6069, 21.3929, 39.1876, 74.9398, 146.334, 289.141", \
          "8.33361, 12.6038, 21.3353, 39.0427, 74.7149, 146.235, 289.141", \
          "8.91786, 13.0197, 21.4901, 38.9674, 74.6022, 146.027, 288.944", \
          "9.98758, 13.9159, 22.1387, 39.2881, 74.5732, 145.946, 288.779", \
          "11.8106, 15.7093, 23.515, 40.2046, 75.0664, 146.066, 288.782", \
          "13.3996, 17.313, 24.9173, 41.2134, 75.7227, 146.498, 288.938" \
          );
        }
      }
    }
  }
}
