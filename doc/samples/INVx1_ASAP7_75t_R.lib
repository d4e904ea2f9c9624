/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
   INVx1_ASAP7_75t_R group of zupathcheck_asap7_R_tt.lib. Run it again to change. */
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
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
    index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04, 46.08");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_footprint : "INV";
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
      capacitance : 0.248156;
      rise_capacitance : 0.246018;
      fall_capacitance : 0.248156;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04, 46.08");
          values ( \
          "5.44803, 6.68332, 8.42298, 10.8588, 14.2878, 19.1227, 25.9485, 35.5925, 49.2273, 95.7605, 188.815", \
          "7.01854, 8.26489, 10.0008, 12.4452, 15.8824, 20.7268, 27.5638, 37.2173, 50.8563, 97.3983, 190.457", \
          "7.45, 8.68991, 10.4317, 12.8786, 16.3191, 21.1668, 28.0041, 37.6576, 51.2997, 97.8432, 190.903", \
          "9.78754, 11.3397, 13.184, 15.637, 19.0798, 23.9352, 30.783, 40.4471, 54.0955, 100.651, 193.718", \
          "13.6874, 15.9467, 18.6174, 21.7699, 25.5115, 30.3795, 37.2381, 46.9137, 60.574, 107.15, 200.23", \
          "18.9668, 22.2996, 26.2321, 30.8497, 36.2636, 42.6276, 50.1578, 59.8666, 73.5471, 120.152, 213.253", \
          "22.2213, 26.2391, 31.0081, 36.62, 43.1914, 50.8814, 59.9056, 70.5734, 84.2925, 130.928, 224.044", \
          "25.9623, 30.7716, 36.5203, 43.3203, 51.3072, 60.6443, 71.5524, 84.3399, 99.4439, 146.165, 239.306", \
          "30.27, 35.9831, 42.8569, 51.0522, 60.7289, 72.0772, 85.324, 100.785, 118.895, 167.69, 260.889", \
          "35.2412, 41.9838, 50.146, 59.9436, 71.6008, 85.3481, 101.448, 120.226, 142.125, 198.013, 291.399", \
          "42.0523, 50.1939, 60.0945, 72.0585, 86.4101, 103.482, 123.62, 147.204, 174.703, 244.2, 343.392" \
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04, 46.08");
          values ( \
          "4.87438, 5.91481, 7.37018, 9.41696, 12.3015, 16.37, 22.1173, 30.239, 41.7202, 80.9133, 159.292", \
          "6.40389, 7.45421, 8.91987, 10.9769, 13.8686, 17.9462, 23.6991, 31.8265, 43.3129, 82.5105, 160.892", \
          "6.79645, 7.87338, 9.34432, 11.4018, 14.2972, 18.3753, 24.1309, 32.259, 43.7453, 82.9448, 161.326", \
          "8.85098, 10.2867, 12.0051, 14.099, 17.0001, 21.0876, 26.8504, 34.9847, 46.4776, 85.6838, 164.07", \
          "12.2727, 14.3493, 16.8082, 19.7238, 23.1851, 27.3875, 33.1625, 41.306, 52.8061, 92.0244, 170.417", \
          "16.9044, 19.9207, 23.5049, 27.73, 32.7131, 38.5905, 45.5497, 53.9615, 65.4786, 104.713, 183.114", \
          "19.7559, 23.3776, 27.695, 32.7998, 38.8129, 45.886, 54.2164, 64.0744, 75.9746, 115.231, 193.637", \
          "22.9928, 27.3408, 32.5293, 38.6804, 45.9404, 54.4819, 64.5134, 76.3165, 90.2731, 130.111, 208.525", \
          "26.656, 31.8488, 38.0665, 45.4604, 54.2148, 64.5263, 76.6388, 90.8543, 107.569, 151.133, 229.588", \
          "30.7584, 36.9408, 44.3658, 53.227, 63.7493, 76.1815, 90.8098, 107.976, 128.107, 179.72, 259.375", \
          "36.1114, 43.6687, 52.7704, 63.6741, 76.6687, 92.0818, 110.282, 131.687, 156.793, 220.764, 310.144" \
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04, 46.08");
          values ( \
          "7.23759, 9.75406, 13.4531, 18.6864, 26.1136, 36.623, 51.4735, 72.4769, 102.182, 203.603, 406.448", \
          "7.96316, 10.3161, 13.7999, 18.839, 26.141, 36.616, 51.4681, 72.4743, 102.18, 203.602, 406.448", \
          "8.23166, 10.5127, 13.963, 18.9404, 26.1799, 36.6236, 51.4729, 72.4774, 102.181, 203.603, 406.448", \
          "10.1807, 12.2563, 15.3926, 20.0762, 26.9715, 37.0054, 51.5566, 72.4749, 102.18, 203.602, 406.448", \
          "14.7697, 17.1168, 19.9321, 24.0785, 30.3394, 39.6434, 53.364, 73.3949, 102.407, 203.602, 406.448", \
          "21.7186, 25.0304, 28.9622, 33.6887, 39.4699, 47.7979, 60.2747, 78.8395, 106.204, 204.118, 406.448", \
          "26.386, 30.3748, 35.0999, 40.7081, 47.4438, 55.6785, 67.4612, 85.0903, 111.319, 206.475, 406.448", \
          "32.0659, 36.9081, 42.6147, 49.3591, 57.3458, 66.8969, 78.5969, 95.2762, 120.189, 211.904, 407.556", \
          "39.0005, 44.8363, 51.7663, 59.925, 69.5332, 80.8737, 94.4257, 111.007, 134.608, 222.222, 412.357", \
          "47.5429, 54.5539, 62.9094, 72.8077, 84.4254, 98.0675, 114.158, 133.354, 156.852, 240.033, 423.308", \
          "60.2129, 68.8246, 79.1601, 91.4708, 106.001, 123.063, 143.053, 166.569, 194.533, 275.235, 448.873" \
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04, 46.08");
          values ( \
          "5.72842, 7.66141, 10.4712, 14.5795, 20.3459, 28.5281, 40.1049, 56.4698, 79.6116, 158.64, 316.696", \
          "6.4166, 8.2916, 10.9236, 14.7914, 20.4376, 28.535, 40.0971, 56.4638, 79.6135, 158.638, 316.695", \
          "6.74123, 8.49572, 11.0825, 14.9358, 20.5017, 28.5408, 40.1049, 56.4697, 79.6109, 158.64, 316.696", \
          "8.63837, 10.1936, 12.6001, 16.1441, 21.4076, 29.1118, 40.3099, 56.4707, 79.6128, 158.639, 316.695", \
          "12.4908, 14.502, 16.9845, 20.2014, 24.9054, 31.972, 42.4479, 57.786, 80.1031, 158.64, 316.695", \
          "18.5716, 21.2868, 24.6188, 28.6886, 33.7332, 40.2032, 49.6461, 63.7148, 84.5574, 159.724, 316.696", \
          "22.8149, 26.0497, 29.9363, 34.6839, 40.4574, 47.6142, 56.7854, 70.1343, 90.005, 162.693, 316.832", \
          "28.1628, 32.0322, 36.6636, 42.2031, 48.9282, 57.1134, 67.2611, 80.2509, 99.1178, 168.801, 318.96", \
          "34.9103, 39.5422, 45.0667, 51.6575, 59.5478, 69.078, 80.6919, 95.0418, 113.441, 179.791, 324.993", \
          "43.3783, 48.9904, 55.6221, 63.4969, 72.8757, 84.0772, 97.5828, 114.032, 134.338, 198.099, 337.303", \
          "56.217, 63.2021, 71.4782, 81.252, 92.8118, 106.523, 122.877, 142.523, 166.391, 232.899, 364.418" \
          );
        }
      }
    }
  }
}
