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
    index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 226.274, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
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
      capacitance : 0.46432;
      rise_capacitance : 0.427497;
      fall_capacitance : 0.46432;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.449151;
      rise_capacitance : 0.404263;
      fall_capacitance : 0.449151;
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
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "6.73343, 7.83369, 10.7911, 16.5895, 21.3589, 28.0862, 51.0101, 96.8159, 188.404", \
          "7.58727, 8.69909, 11.6785, 17.4949, 22.2725, 29.0054, 51.9373, 97.7474, 189.337", \
          "9.0072, 10.1135, 13.1073, 18.9463, 23.7337, 30.4758, 53.4207, 99.2384, 190.832", \
          "9.54586, 10.7064, 13.6977, 19.5439, 24.3344, 31.0807, 54.0309, 99.8517, 191.447", \
          "11.167, 12.4976, 15.8199, 21.7344, 26.5388, 33.2969, 56.2674, 102.101, 193.703", \
          "14.2232, 15.8845, 19.9365, 26.8651, 32.0186, 38.8546, 61.8831, 107.753, 199.376", \
          "18.3063, 20.5218, 25.8021, 34.4915, 40.7364, 48.7971, 73.0271, 119.004, 210.682", \
          "23.7727, 26.7276, 33.8044, 45.283, 53.3048, 63.4287, 92.5963, 141.356, 233.234", \
          "27.3276, 30.7269, 38.8637, 52.1077, 61.3728, 72.9097, 105.632, 158.833, 251.848", \
          "31.5935, 35.4925, 44.8695, 60.0964, 70.7903, 84.118, 121.273, 180.198, 278.027" \
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "5.78636, 6.62495, 8.86991, 13.2568, 16.862, 21.9448, 39.2575, 73.8436, 142.992", \
          "6.52882, 7.38131, 9.64592, 14.0484, 17.6586, 22.7457, 40.0637, 74.6526, 143.802", \
          "7.67309, 8.58544, 10.8922, 15.3247, 18.9463, 24.0421, 41.3729, 75.9685, 145.122", \
          "8.08398, 9.03541, 11.4161, 15.8634, 19.4909, 24.5912, 41.9277, 76.5266, 145.681", \
          "9.44949, 10.5195, 13.1824, 17.8753, 21.5265, 26.6443, 44.0051, 78.6176, 147.78", \
          "12.1318, 13.4894, 16.774, 22.308, 26.4096, 31.8322, 49.3038, 83.9563, 153.14", \
          "15.6854, 17.5683, 21.9919, 29.0659, 34.0821, 40.4931, 59.7214, 94.6293, 163.866", \
          "20.0691, 22.7198, 28.8918, 38.6218, 45.2848, 53.5122, 76.8296, 115.5, 185.286", \
          "22.6575, 25.7696, 33.0631, 44.5027, 52.3401, 61.9548, 88.4299, 130.691, 202.968", \
          "25.621, 29.2578, 37.787, 51.2523, 60.436, 71.7306, 102.363, 149.503, 227.067" \
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.47628, 10.6515, 16.722, 28.9305, 39.0653, 53.4031, 102.368, 200.294, 396.12", \
          "8.46718, 10.6256, 16.7086, 28.9293, 39.066, 53.4034, 102.368, 200.293, 396.12", \
          "9.05347, 11.133, 17.0103, 29.0011, 39.057, 53.3998, 102.368, 200.293, 396.12", \
          "9.36822, 11.414, 17.2378, 29.1508, 39.144, 53.3959, 102.368, 200.294, 396.12", \
          "10.7904, 12.7168, 18.3264, 29.9545, 39.7752, 53.8038, 102.364, 200.293, 396.12", \
          "13.9346, 16.1736, 22.0161, 33.0448, 42.4609, 56.0313, 103.459, 200.344, 396.12", \
          "19.3296, 21.9576, 28.6349, 40.6625, 49.9556, 62.7672, 108.312, 202.783, 396.287", \
          "27.9976, 31.3102, 39.4603, 53.5246, 64.0517, 78.0262, 122.317, 212.921, 401.417", \
          "33.7494, 37.5577, 46.8837, 62.5311, 74.0324, 89.0788, 135.477, 223.867, 408.833", \
          "40.7379, 45.1394, 55.8387, 73.6643, 86.4423, 102.95, 152.665, 241.398, 422.128" \
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "6.37858, 7.9887, 12.4579, 21.3775, 28.7627, 39.2166, 74.9228, 146.332, 289.139", \
          "6.42735, 8.02679, 12.4683, 21.3797, 28.7644, 39.2175, 74.9227, 146.332, 289.139", \
          "6.87016, 8.44037, 12.7947, 21.5466, 28.851, 39.235, 74.9222, 146.333, 289.139", \
          "7.13263, 8.67109, 12.9818, 21.696, 28.9636, 39.3059, 74.9241, 146.333, 289.139", \
          "8.17576, 9.7899, 13.9564, 22.4531, 29.599, 39.7958, 75.0393, 146.333, 289.139", \
          "10.612, 12.4025, 16.9628, 25.3558, 32.154, 41.9793, 76.3462, 146.645, 289.139", \
          "15.1754, 17.2601, 22.4592, 31.6472, 38.742, 48.3909, 81.1671, 149.493, 289.843", \
          "23.2851, 25.8705, 32.1516, 42.783, 50.7159, 61.2302, 94.5522, 159.637, 295.802", \
          "29.3575, 32.2387, 39.2598, 51.0385, 59.6186, 70.8749, 105.72, 170.349, 303.415", \
          "37.0147, 40.3719, 48.3625, 61.619, 71.1518, 83.3883, 120.448, 186.935, 316.607" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "7.81045, 8.50927, 10.1836, 13.2098, 19.0603, 30.6929, 53.9482, 100.464", \
          "8.58583, 9.28408, 10.9699, 14.0129, 19.8762, 31.5163, 54.7757, 101.294", \
          "9.81549, 10.5159, 12.2216, 15.2881, 21.1684, 32.8194, 56.084, 102.606", \
          "10.2566, 10.9752, 12.6954, 15.7717, 21.659, 33.313, 56.5798, 103.102", \
          "11.6693, 12.399, 14.1636, 17.3079, 23.2285, 34.8926, 58.1639, 104.689", \
          "14.3357, 15.1007, 16.9192, 20.1068, 26.0939, 37.8362, 61.1136, 107.64", \
          "17.7697, 18.6115, 20.5439, 23.8134, 29.8347, 41.5885, 64.9566, 111.494", \
          "21.7529, 22.7524, 24.9393, 28.3988, 34.5099, 46.292, 69.6515, 116.265", \
          "25.9838, 27.2295, 29.8943, 33.8209, 40.1947, 52.1046, 75.5676, 122.203" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "9.14908, 10.0748, 12.4414, 16.915, 25.6544, 42.9978, 77.6034, 146.767", \
          "10.1575, 11.0779, 13.4439, 17.9233, 26.6697, 44.0172, 78.6254, 147.79", \
          "11.983, 12.8965, 15.2559, 19.745, 28.5081, 45.8695, 80.4855, 149.654", \
          "12.7162, 13.6283, 15.9857, 20.477, 29.2457, 46.6122, 81.2314, 150.402", \
          "15.04, 15.964, 18.3397, 22.8357, 31.6156, 48.9952, 83.6239, 152.8", \
          "19.3992, 20.3428, 22.7299, 27.2421, 36.0588, 53.4512, 88.0907, 157.274", \
          "25.4796, 26.472, 28.9043, 33.4112, 42.2088, 59.6382, 94.3016, 163.487", \
          "33.8948, 34.986, 37.5372, 42.0687, 50.8346, 68.2417, 102.925, 172.141", \
          "45.8785, 47.1289, 49.9258, 54.5777, 63.3274, 80.7197, 115.402, 184.63" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "4.10281, 5.21312, 8.27974, 14.4829, 27.0102, 52.2578, 102.928, 204.342", \
          "4.12217, 5.2223, 8.2878, 14.4888, 27.0154, 52.2643, 102.935, 204.348", \
          "4.21855, 5.28926, 8.33942, 14.5132, 27.0264, 52.2726, 102.942, 204.354", \
          "4.28403, 5.3733, 8.39079, 14.5478, 27.0455, 52.2781, 102.944, 204.356", \
          "4.4522, 5.54768, 8.57309, 14.697, 27.154, 52.3364, 102.954, 204.361", \
          "4.8956, 5.93891, 8.89736, 14.953, 27.3546, 52.4766, 103.062, 204.396", \
          "5.77472, 6.78923, 9.58606, 15.4322, 27.638, 52.6699, 103.183, 204.516", \
          "7.3195, 8.3488, 11.0287, 16.5418, 28.3391, 53.0151, 103.393, 204.652", \
          "9.6338, 10.816, 13.583, 18.7779, 30.0063, 54.0704, 103.959, 205.028" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "5.43867, 7.00261, 11.4029, 20.2626, 38.0702, 73.7516, 145.14, 287.921", \
          "5.43629, 7.01445, 11.4024, 20.2626, 38.0685, 73.7525, 145.14, 287.922", \
          "5.47305, 7.03374, 11.4196, 20.2686, 38.0708, 73.7526, 145.14, 287.922", \
          "5.51146, 7.06225, 11.4371, 20.2756, 38.0731, 73.753, 145.14, 287.922", \
          "5.73238, 7.26068, 11.5716, 20.3537, 38.1075, 73.7605, 145.143, 287.924", \
          "6.15642, 7.64262, 11.8515, 20.5654, 38.2366, 73.845, 145.18, 287.931", \
          "6.94563, 8.37141, 12.4162, 20.9023, 38.4069, 73.9699, 145.285, 288", \
          "8.1666, 9.5558, 13.4026, 21.5875, 38.8001, 74.1352, 145.424, 288.121", \
          "9.9665, 11.3372, 15.0369, 22.8041, 39.5675, 74.571, 145.664, 288.315" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.11839, 7.24313, 10.2324, 16.0509, 20.8274, 27.5599, 37.0635, 50.4902, 69.4682, 96.2993, 187.889", \
          "6.95, 8.08634, 11.1055, 16.955, 21.744, 28.4862, 37.9975, 51.4299, 70.4121, 97.2464, 188.84", \
          "8.62491, 9.73992, 12.7644, 18.6378, 23.4399, 30.1951, 39.717, 53.1577, 72.1462, 98.9852, 190.584", \
          "9.28033, 10.4696, 13.4825, 19.36, 24.1656, 30.9245, 40.4498, 53.8933, 72.8842, 99.7249, 191.326", \
          "11.2317, 12.6992, 16.1695, 22.072, 26.8839, 33.6504, 43.1843, 56.6358, 75.6335, 102.48, 194.089", \
          "14.7845, 16.7309, 21.3241, 28.6977, 33.844, 40.6235, 50.1661, 63.626, 82.6315, 109.485, 201.105", \
          "19.5545, 22.1551, 28.3161, 38.2068, 45.0649, 53.5671, 64.1185, 77.6751, 96.6884, 123.542, 215.161", \
          "22.5205, 25.5162, 32.6623, 44.1436, 52.1031, 61.9594, 74.1265, 89.1635, 108.357, 135.22, 226.828", \
          "26.0232, 29.439, 37.6761, 50.9911, 60.2521, 71.7129, 85.8222, 103.182, 124.57, 151.744, 243.355", \
          "30.1758, 34.0887, 43.5038, 58.9262, 69.6603, 82.9837, 99.41, 119.546, 144.259, 174.633, 266.761", \
          "35.1347, 39.61, 50.3954, 68.0863, 80.5481, 96.0106, 115.093, 138.553, 167.222, 202.338, 299.861" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.9538, 5.83704, 8.12381, 12.5249, 16.1322, 21.2167, 28.3945, 38.5344, 52.866, 73.127, 142.284", \
          "5.63015, 6.54445, 8.88521, 13.3302, 16.953, 22.049, 29.2353, 39.3814, 53.7174, 73.9816, 143.143", \
          "6.63858, 7.64496, 10.0654, 14.5748, 18.2241, 23.3406, 30.5417, 40.6994, 55.0438, 75.3141, 144.483", \
          "6.99095, 8.0372, 10.5687, 15.0977, 18.7566, 23.8817, 31.0899, 41.2521, 55.6004, 75.8734, 145.045", \
          "8.13764, 9.33167, 12.1899, 17.0503, 20.7439, 25.901, 33.1334, 43.3147, 57.6768, 77.9602, 147.145", \
          "10.314, 11.8729, 15.4603, 21.2666, 25.4789, 30.9914, 38.3326, 48.5637, 62.9626, 83.2732, 152.492", \
          "13.0266, 15.2121, 20.1315, 27.6518, 32.8523, 39.4182, 47.8587, 58.8728, 73.5154, 93.8921, 163.188", \
          "14.5146, 17.1408, 22.9702, 31.7968, 37.7456, 45.1462, 54.4582, 66.4021, 81.9741, 102.664, 172.043", \
          "16.0749, 19.2098, 26.1575, 36.5688, 43.5373, 52.0245, 62.5364, 75.7318, 92.6296, 114.647, 184.551", \
          "17.7295, 21.4499, 29.6879, 41.9913, 50.2005, 60.1511, 72.2265, 87.1366, 105.823, 129.725, 202.189", \
          "19.5155, 23.8743, 33.5833, 48.1386, 57.7911, 69.5001, 83.6621, 100.808, 121.935, 148.384, 226.209" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "8.44101, 10.6276, 16.7089, 28.9291, 39.0651, 53.4041, 73.6846, 102.368, 142.931, 200.294, 396.12", \
          "8.50943, 10.622, 16.6708, 28.9212, 39.0637, 53.4034, 73.6841, 102.368, 142.932, 200.294, 396.12", \
          "9.48311, 11.4463, 17.1551, 29.0094, 39.0343, 53.396, 73.6844, 102.368, 142.931, 200.294, 396.12", \
          "10.0014, 11.9247, 17.5166, 29.2099, 39.1387, 53.383, 73.6829, 102.368, 142.931, 200.294, 396.12", \
          "12.1903, 13.9534, 19.2241, 30.4132, 40.0225, 53.8756, 73.7955, 102.362, 142.932, 200.293, 396.12", \
          "15.8748, 18.3828, 24.5124, 34.968, 43.9832, 57.0959, 76.1459, 103.681, 143.347, 200.288, 396.12", \
          "21.4107, 24.653, 32.3515, 45.0904, 54.1818, 66.5701, 84.4873, 110.547, 148.438, 203.31, 396.146", \
          "25.1408, 28.8544, 37.6405, 51.9444, 62.1702, 75.2173, 92.7638, 118.056, 154.838, 208.331, 397.669", \
          "29.6502, 33.965, 44.0362, 60.2894, 71.7684, 86.3421, 104.948, 129.807, 165.534, 217.475, 402.559", \
          "35.1727, 40.1369, 51.8191, 70.4008, 83.4181, 99.8055, 120.532, 146.98, 182.19, 232.679, 412.813", \
          "42.0801, 47.7661, 61.2005, 82.6332, 97.51, 116.123, 139.455, 168.885, 206.402, 256.265, 431.324" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 113.137, 160, 226.274, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.19052, 6.82941, 11.3052, 20.2256, 27.6111, 38.0606, 52.8425, 73.75, 103.32, 145.139, 287.922", \
          "5.22979, 6.83523, 11.3042, 20.2291, 27.6161, 38.0653, 52.8462, 73.7526, 103.322, 145.14, 287.923", \
          "5.68663, 7.23913, 11.5883, 20.3562, 27.6738, 38.0768, 52.8547, 73.7591, 103.326, 145.143, 287.924", \
          "6.04591, 7.49434, 11.7869, 20.5015, 27.7768, 38.1298, 52.8607, 73.7638, 103.329, 145.145, 287.924", \
          "7.03502, 8.65673, 12.7907, 21.2507, 28.3916, 38.5956, 53.141, 73.8599, 103.34, 145.152, 287.927", \
          "9.38474, 11.2067, 15.8245, 24.2149, 30.9572, 40.7623, 54.8787, 75.1319, 104.105, 145.447, 287.935", \
          "13.7614, 15.9493, 21.248, 30.4881, 37.5874, 47.2422, 60.5672, 79.9325, 107.947, 148.256, 288.622", \
          "17.1452, 19.5706, 25.3762, 35.2733, 42.7194, 52.7362, 66.3432, 85.1435, 112.421, 151.934, 290.514", \
          "21.7068, 24.3638, 30.807, 41.5609, 49.5235, 60.0545, 74.1882, 93.3829, 119.919, 158.381, 294.542", \
          "27.7178, 30.6879, 37.8329, 49.773, 58.3983, 69.6824, 84.5813, 104.543, 131.638, 169.11, 302.141", \
          "35.2555, 38.7106, 46.8873, 60.2875, 69.9024, 82.186, 98.1827, 119.27, 147.478, 185.748, 315.33" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "7.3391, 8.02834, 9.67222, 12.6577, 18.4727, 30.0844, 53.331, 99.8467", \
          "8.20226, 8.88955, 10.5503, 13.5601, 19.3902, 31.0073, 54.2555, 100.771", \
          "9.67438, 10.3727, 12.0648, 15.1145, 20.9706, 32.6001, 55.852, 102.369", \
          "10.1529, 10.8795, 12.6034, 15.6688, 21.5336, 33.1666, 56.4202, 102.938", \
          "11.6918, 12.4026, 14.1511, 17.3148, 23.2414, 34.8871, 58.144, 104.662", \
          "14.5459, 15.2673, 17.02, 20.1673, 26.1589, 37.9429, 61.2079, 107.725", \
          "18.3033, 19.0841, 20.8925, 24.05, 30.0199, 41.775, 65.1898, 111.731", \
          "22.9691, 23.8831, 25.8822, 29.1251, 35.0962, 46.8324, 70.1918, 116.85", \
          "28.3355, 29.4575, 31.8509, 35.4155, 41.4833, 53.2659, 76.6826, 123.314" \
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.93184, 9.72754, 11.8384, 16.0242, 24.509, 41.6691, 76.1596, 145.254", \
          "9.81913, 10.6262, 12.7709, 16.9929, 25.4972, 42.6616, 77.1499, 146.242", \
          "11.3734, 12.2061, 14.406, 18.6894, 27.2344, 44.4131, 78.9031, 147.993", \
          "11.9673, 12.8088, 15.0247, 19.3249, 27.8831, 45.0674, 79.5579, 148.647", \
          "13.88, 14.737, 16.9661, 21.3229, 29.914, 47.1122, 81.6033, 150.689", \
          "17.4648, 18.3764, 20.7068, 25.1065, 33.6719, 50.8956, 85.3832, 154.458", \
          "22.4358, 23.4105, 25.82, 30.2856, 38.9876, 56.1989, 90.6189, 159.673", \
          "29.3626, 30.4477, 33.0039, 37.5334, 46.2578, 63.5676, 98.0562, 166.983", \
          "39.1954, 40.4593, 43.3223, 48.0463, 56.8129, 74.1671, 108.749, 177.788" \
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "4.11017, 5.23303, 8.31512, 14.5273, 27.0462, 52.2889, 102.959, 204.374", \
          "4.12912, 5.25078, 8.32051, 14.5243, 27.0456, 52.2888, 102.96, 204.377", \
          "4.29709, 5.39014, 8.40216, 14.5571, 27.0588, 52.2908, 102.96, 204.377", \
          "4.38575, 5.47972, 8.48883, 14.6293, 27.0837, 52.2971, 102.961, 204.377", \
          "4.48413, 5.58189, 8.66663, 14.7937, 27.2412, 52.4008, 102.971, 204.377", \
          "4.93661, 5.96438, 8.86732, 14.9401, 27.4332, 52.5842, 103.16, 204.441", \
          "5.85506, 6.79502, 9.50216, 15.3078, 27.567, 52.7282, 103.313, 204.639", \
          "7.3693, 8.2926, 10.7746, 16.2103, 28.0729, 52.9024, 103.442, 204.799", \
          "9.6283, 10.6828, 13.1462, 18.1326, 29.4002, 53.6916, 103.852, 205.078" \
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "6.52204, 8.12476, 12.5638, 21.4345, 39.2311, 74.9231, 146.332, 289.139", \
          "6.5524, 8.15181, 12.5733, 21.4376, 39.2324, 74.9234, 146.332, 289.139", \
          "6.70173, 8.27512, 12.6404, 21.45, 39.2334, 74.923, 146.333, 289.139", \
          "6.67533, 8.25763, 12.6541, 21.4827, 39.2398, 74.9232, 146.333, 289.139", \
          "6.6391, 8.21325, 12.5636, 21.373, 39.181, 74.9341, 146.333, 289.139", \
          "6.74787, 8.27843, 12.5409, 21.313, 39.0287, 74.7133, 146.239, 289.139", \
          "7.34249, 8.83464, 12.9574, 21.4542, 38.9484, 74.5972, 146.026, 288.946", \
          "8.4242, 9.909, 13.8809, 22.0981, 39.2728, 74.5682, 145.945, 288.778", \
          "10.2529, 11.77, 15.6599, 23.4911, 40.1838, 75.0564, 146.062, 288.781" \
          );
        }
      }
    }
  }
}
