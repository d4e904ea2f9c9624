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
  lu_table_template (delay_template_12x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
    index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
    index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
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
      capacitance : 0.244259;
      rise_capacitance : 0.244259;
      fall_capacitance : 0.234791;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (A2) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.238502;
      rise_capacitance : 0.237279;
      fall_capacitance : 0.238502;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.248471;
      rise_capacitance : 0.241829;
      fall_capacitance : 0.248471;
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
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.625, 7.66387, 10.6725, 16.5122, 21.3593, 28.0386, 37.5512, 50.9849, 69.97, 96.8084, 188.412", \
          "7.75072, 8.95661, 12.0038, 17.8955, 22.7051, 29.4699, 39.0002, 52.4494, 71.4461, 98.293, 189.908", \
          "8.1648, 9.44355, 12.5604, 18.4636, 23.2808, 30.0527, 39.591, 53.0451, 72.0464, 98.8967, 190.516", \
          "9.49556, 10.9546, 14.4974, 20.5836, 25.4235, 32.2197, 41.7796, 55.2529, 74.2694, 101.132, 192.767", \
          "11.9749, 13.8284, 18.2135, 25.4539, 30.7457, 37.6825, 47.2884, 60.8035, 79.8547, 106.745, 198.42", \
          "15.201, 17.7124, 23.5066, 32.6488, 39.0984, 47.3431, 57.9728, 71.8558, 90.9842, 117.934, 209.688", \
          "17.1869, 20.0971, 26.8212, 37.3147, 44.6058, 53.786, 65.4779, 80.5271, 100.163, 127.179, 219.011", \
          "19.5052, 22.8857, 30.6563, 42.8138, 51.1578, 61.5227, 74.5626, 91.1288, 112.427, 140.195, 232.178", \
          "22.2335, 26.137, 35.1388, 49.1868, 58.8267, 70.6994, 85.4569, 103.953, 127.409, 157.542, 250.75", \
          "25.366, 29.9093, 40.3339, 56.5907, 67.7483, 81.4869, 98.3767, 119.315, 145.524, 178.723, 276.876", \
          "29.5393, 34.9685, 47.4261, 66.7928, 80.0126, 96.2993, 116.354, 140.942, 171.274, 209.164, 318.213", \
          "30.2121, 35.7865, 48.5855, 68.4659, 82.0437, 98.7424, 119.317, 144.545, 175.584, 214.298, 325.274" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.90153, 6.73368, 8.96877, 13.3507, 16.9544, 22.0354, 29.2092, 39.3461, 53.6739, 73.9303, 143.078", \
          "7.50706, 8.41531, 10.6813, 15.0827, 18.6954, 23.7838, 30.9635, 41.104, 55.4354, 75.6946, 144.845", \
          "8.07234, 9.05899, 11.4094, 15.818, 19.4333, 24.5242, 31.7058, 41.8479, 56.1805, 76.4407, 145.592", \
          "9.82171, 11.0327, 13.9163, 18.5911, 22.2129, 27.3112, 34.4992, 44.6462, 58.9816, 79.2449, 148.4", \
          "12.9654, 14.6163, 18.5084, 24.7156, 29.0203, 34.4034, 41.6078, 51.7621, 66.1025, 86.3683, 155.529", \
          "17.1637, 19.4035, 24.6923, 33.1337, 38.9509, 46.149, 55.0207, 66.0056, 80.3849, 100.654, 169.808", \
          "19.7596, 22.3454, 28.5169, 38.3653, 45.1738, 53.556, 63.8693, 76.536, 92.1693, 112.505, 181.656", \
          "22.7664, 25.7614, 32.9067, 44.4248, 52.3548, 62.164, 74.1838, 88.9126, 106.952, 129.164, 198.43", \
          "26.2208, 29.6957, 37.9794, 51.3728, 60.6683, 72.1001, 86.1636, 103.34, 124.316, 149.959, 222.166", \
          "30.2187, 34.2392, 43.8542, 59.3606, 70.1885, 83.5906, 99.9947, 120.083, 144.559, 174.375, 255.455", \
          "35.6541, 40.4552, 51.8759, 70.3436, 83.1833, 99.1705, 118.906, 143.005, 172.366, 208.126, 304.493", \
          "36.5462, 41.4743, 53.2013, 72.1502, 85.33, 101.727, 121.999, 146.783, 176.938, 213.699, 312.663" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.12295, 9.33674, 15.4159, 27.6408, 37.7705, 52.11, 72.381, 101.05, 141.599, 198.939, 394.72", \
          "7.85511, 9.91572, 15.7687, 27.7298, 37.7825, 52.1047, 72.3797, 101.052, 141.598, 198.941, 394.72", \
          "8.22332, 10.2451, 16.0173, 27.8842, 37.8674, 52.1114, 72.3776, 101.052, 141.598, 198.94, 394.72", \
          "9.84869, 11.7859, 17.2106, 28.7295, 38.52, 52.5296, 72.5312, 101.053, 141.598, 198.941, 394.72", \
          "13.0379, 15.2854, 21.1285, 31.9794, 41.3089, 54.8063, 74.2505, 102.154, 142.053, 198.993, 394.72", \
          "18.3795, 21.0658, 27.7631, 39.775, 49.0528, 61.7034, 80.2097, 107.058, 145.782, 201.431, 394.885", \
          "22.1541, 25.1504, 32.5052, 45.4367, 55.2417, 68.4052, 86.3518, 112.464, 150.365, 205.053, 396.303", \
          "26.7994, 30.1742, 38.466, 52.6016, 63.1069, 77.0967, 95.7766, 121.213, 158.089, 211.617, 400.01", \
          "32.4505, 36.3198, 45.7731, 61.55, 73.0828, 88.1397, 108.007, 134.484, 170.52, 222.62, 407.44", \
          "39.4246, 43.9069, 54.6991, 72.6547, 85.4569, 102.008, 123.471, 151.693, 189.229, 240.244, 420.765", \
          "49.8335, 55.1564, 67.9013, 88.8073, 103.726, 122.558, 146.593, 177.61, 218.179, 271.881, 447.906", \
          "51.65, 57.0985, 70.1841, 91.5857, 106.84, 126.1, 150.584, 182.117, 223.225, 277.511, 453.416" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.61935, 8.14346, 12.4817, 21.3561, 28.7543, 39.2146, 54.0007, 74.9184, 104.5, 146.329, 289.135", \
          "7.55934, 9.00421, 13.1035, 21.6409, 28.8653, 39.2208, 54.0045, 74.9206, 104.497, 146.328, 289.136", \
          "8.0628, 9.47325, 13.4949, 21.9098, 29.042, 39.3039, 54.0061, 74.9207, 104.497, 146.328, 289.136", \
          "9.89606, 11.4817, 15.286, 23.2934, 30.1562, 40.0921, 54.414, 75.0019, 104.499, 146.33, 289.136", \
          "13.1245, 15.0973, 19.8509, 27.9728, 34.4232, 43.7705, 57.3494, 77.0673, 105.563, 146.596, 289.135", \
          "18.4132, 20.8833, 26.8233, 36.7405, 44.0217, 53.4052, 66.2801, 84.8277, 111.807, 151.055, 289.78", \
          "22.1285, 24.9816, 31.6995, 42.7547, 50.7521, 61.0979, 74.4629, 92.6758, 118.854, 156.93, 292.62", \
          "26.7042, 30.0169, 37.7836, 50.2784, 59.186, 70.5752, 85.2541, 104.241, 130.008, 166.978, 299.043", \
          "32.5299, 36.3552, 45.3396, 59.6386, 69.6855, 82.4108, 98.6051, 119.419, 146.348, 182.805, 310.995", \
          "39.8925, 44.3801, 54.7816, 71.3237, 82.7611, 97.1195, 115.24, 138.248, 167.747, 205.889, 331.287", \
          "51.0926, 56.5493, 69.0506, 88.6146, 102.195, 118.988, 139.882, 166.184, 199.429, 241.896, 369.821", \
          "53.0755, 58.6767, 71.5435, 91.6169, 105.537, 122.777, 144.145, 171.002, 204.898, 248.109, 377.218" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * B";
        cell_rise (delay_template_12x12) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.03613, 7.17862, 10.2248, 12.681, 16.0971, 20.8921, 27.6375, 37.1491, 50.5831, 69.5652, 96.3991, 187.991", \
          "7.50754, 8.74408, 11.8089, 14.2729, 17.723, 22.5433, 29.3126, 38.8475, 52.2966, 71.2917, 98.1351, 189.74", \
          "8.00422, 9.36348, 12.4956, 14.9636, 18.4173, 23.2446, 30.0215, 39.5637, 53.0187, 72.0186, 98.8656, 190.475", \
          "9.54535, 11.2021, 14.9899, 17.6026, 21.0603, 25.9042, 32.7009, 42.2604, 55.7339, 74.7485, 101.608, 193.233", \
          "12.3305, 14.538, 19.5831, 23.0737, 27.3915, 32.7353, 39.5753, 49.1579, 62.654, 81.6913, 108.57, 200.226", \
          "16.0457, 19.0084, 25.7892, 30.4877, 36.291, 43.421, 52.1774, 62.9462, 76.6037, 95.6629, 122.558, 214.24", \
          "18.3817, 21.7734, 29.6343, 35.0818, 41.8231, 50.1183, 60.2695, 72.7071, 87.9721, 107.278, 134.188, 225.875", \
          "21.1037, 25.0093, 34.0468, 40.3791, 48.2117, 57.8463, 69.6698, 84.0942, 101.739, 123.363, 150.657, 242.362", \
          "24.2963, 28.7838, 39.1681, 46.4612, 55.5582, 66.7655, 80.4997, 97.3137, 117.785, 142.794, 173.414, 265.72", \
          "28.0389, 33.2065, 45.1588, 53.5306, 63.9979, 77.0098, 92.9978, 112.532, 136.406, 165.43, 200.855, 298.763", \
          "33.2136, 39.3459, 53.4439, 63.3237, 75.6497, 90.9636, 109.974, 133.323, 161.777, 196.532, 238.723, 353.004", \
          "34.0695, 40.3616, 54.8208, 64.944, 77.5815, 93.2688, 112.756, 136.729, 165.945, 201.636, 244.971, 362.218" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.08617, 5.95912, 8.23066, 10.0726, 12.6449, 16.252, 21.3382, 28.515, 38.6523, 52.9797, 73.2363, 142.383", \
          "6.46402, 7.51178, 9.90463, 11.7619, 14.3485, 17.9785, 23.0788, 30.2672, 40.4149, 54.7503, 75.0119, 144.166", \
          "6.915, 8.05134, 10.6107, 12.4794, 15.071, 18.7072, 23.8126, 31.0053, 41.1566, 55.4947, 75.7584, 144.915", \
          "8.29038, 9.70618, 12.8959, 15.0873, 17.8032, 21.4539, 26.5741, 33.7799, 43.9408, 58.2877, 78.5585, 147.723", \
          "10.7452, 12.6575, 16.9829, 19.9482, 23.6026, 28.0806, 33.6048, 40.8404, 51.0195, 65.3796, 85.6623, 154.843", \
          "13.989, 16.5718, 22.4571, 26.4923, 31.4698, 37.549, 44.9739, 54.0418, 65.1846, 79.6109, 99.907, 169.101", \
          "15.9721, 18.9664, 25.813, 30.5411, 36.3403, 43.4545, 52.1176, 62.6719, 75.5432, 91.3394, 111.728, 180.93", \
          "18.1971, 21.6957, 29.6484, 35.161, 41.9625, 50.2603, 60.3967, 72.7182, 87.6964, 105.948, 128.327, 197.681", \
          "20.6974, 24.7637, 34.0412, 40.4389, 48.3667, 58.1026, 69.9409, 84.3531, 101.848, 123.083, 148.945, 221.385", \
          "23.4378, 28.1977, 39.0063, 46.4758, 55.6807, 67.0288, 80.9213, 97.7688, 118.229, 143.04, 173.126, 254.607", \
          "26.9153, 32.6194, 45.5952, 54.5224, 65.5611, 79.1021, 95.7014, 116.005, 140.612, 170.392, 206.516, 303.423", \
          "27.4575, 33.3156, 46.6538, 55.8231, 67.1618, 81.0787, 98.1146, 118.975, 144.288, 174.883, 212.023, 311.553" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "7.25075, 9.33139, 15.4089, 20.4808, 27.6424, 37.7769, 52.1074, 72.3816, 101.052, 141.597, 198.94, 394.72", \
          "8.30906, 10.2529, 15.9039, 20.7329, 27.7312, 37.7716, 52.1077, 72.3773, 101.052, 141.598, 198.94, 394.72", \
          "8.88389, 10.7788, 16.2722, 21.0291, 27.9296, 37.8545, 52.1089, 72.3781, 101.052, 141.598, 198.94, 394.72", \
          "11.1281, 12.9733, 18.0733, 22.5894, 29.1615, 38.7474, 52.5781, 72.494, 101.05, 141.598, 198.939, 394.72", \
          "14.5093, 17.1598, 23.4414, 27.7448, 33.8376, 42.7721, 55.8271, 74.828, 102.347, 142.004, 198.941, 394.72", \
          "19.7375, 23.1472, 31.1029, 36.7785, 44.0005, 53.1617, 65.4295, 83.2618, 109.247, 147.085, 201.928, 394.745", \
          "23.2686, 27.2105, 36.2626, 42.6598, 50.7792, 61.0794, 74.1956, 91.6096, 116.815, 153.518, 206.955, 396.248", \
          "27.6187, 32.1138, 42.5367, 49.8504, 59.0364, 70.6118, 85.2561, 103.924, 128.644, 164.277, 216.134, 401.126", \
          "33.0772, 38.2104, 50.1952, 58.5793, 69.0667, 82.1957, 98.6633, 119.448, 145.948, 181.012, 231.403, 411.389", \
          "39.9659, 45.8579, 59.5345, 69.2121, 81.2675, 96.244, 114.951, 138.341, 167.811, 205.348, 255.074, 429.937", \
          "50.3734, 57.3328, 73.3859, 84.6909, 98.9063, 116.586, 138.427, 165.622, 199.512, 242.1, 296.155, 467.341", \
          "52.2078, 59.3232, 75.7927, 87.355, 101.913, 120.041, 142.421, 170.251, 204.894, 248.372, 303.413, 474.811" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.41947, 6.91348, 11.2576, 14.9465, 20.1637, 27.5567, 38.0163, 52.7969, 73.7063, 103.277, 145.096, 287.879", \
          "6.52383, 7.90463, 11.9216, 15.3982, 20.4251, 27.6497, 38.0148, 52.7996, 73.7078, 103.275, 145.096, 287.88", \
          "7.08367, 8.40682, 12.3259, 15.7341, 20.6876, 27.8214, 38.0831, 52.7997, 73.7078, 103.275, 145.096, 287.88", \
          "8.59473, 10.2893, 14.1552, 17.3871, 22.0809, 28.9271, 38.8574, 53.1775, 73.7733, 103.278, 145.097, 287.88", \
          "11.6798, 13.7191, 18.6215, 22.2676, 26.831, 33.2251, 42.5439, 56.1008, 75.8075, 104.303, 145.345, 287.879", \
          "16.6297, 19.2369, 25.3739, 29.8029, 35.4678, 42.8013, 52.2335, 65.0569, 83.577, 110.531, 149.772, 288.503", \
          "20.0651, 23.1239, 30.1171, 35.0772, 41.3878, 49.4651, 59.8573, 73.2774, 91.4404, 117.589, 155.641, 291.324", \
          "24.4532, 27.9467, 36.066, 41.6894, 48.7957, 57.8083, 69.2698, 83.9988, 103.045, 128.761, 165.703, 297.733", \
          "30.0468, 34.1014, 43.4407, 49.9562, 58.0656, 68.2133, 81.0348, 97.2968, 118.166, 145.138, 181.547, 309.681", \
          "37.1006, 41.9151, 52.7335, 60.2427, 69.6255, 81.2122, 95.6691, 113.881, 136.948, 166.489, 204.672, 329.987", \
          "47.9231, 53.748, 66.824, 75.7363, 86.8019, 100.539, 117.497, 138.487, 164.853, 198.146, 240.643, 368.551", \
          "49.8333, 55.8274, 69.2725, 78.4489, 89.7954, 103.873, 121.269, 142.745, 169.668, 203.613, 246.856, 375.953" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * A2";
        cell_rise (delay_template_12x12) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "4.7788, 5.34518, 6.86327, 9.82126, 12.2459, 15.6712, 20.5007, 27.3229, 36.9661, 50.5987, 69.8734, 97.1301", \
          "6.4381, 7.13703, 8.78281, 11.7647, 14.1977, 17.6286, 22.4633, 29.2895, 38.9364, 52.5711, 71.8477, 99.1053", \
          "6.99898, 7.7673, 9.56558, 12.584, 15.0195, 18.4542, 23.2912, 30.1193, 39.7669, 53.4029, 72.6801, 99.9385", \
          "8.73418, 9.71391, 11.992, 15.594, 18.1021, 21.5489, 26.3954, 33.2307, 42.8838, 56.5239, 75.8041, 103.065", \
          "11.8519, 13.2257, 16.4519, 21.4752, 24.8937, 29.0802, 34.2329, 41.1016, 50.7748, 64.4279, 83.7191, 110.987", \
          "15.9551, 17.8992, 22.4623, 29.581, 34.4033, 40.254, 47.3621, 55.9712, 66.4701, 80.1921, 99.5222, 126.814", \
          "18.4795, 20.7442, 26.1438, 34.6278, 40.3687, 47.3546, 55.772, 65.9479, 78.23, 93.1654, 112.572, 139.903", \
          "21.3573, 24.0206, 30.3423, 40.4321, 47.2781, 55.5875, 65.6431, 77.6997, 92.2202, 109.701, 130.913, 158.364", \
          "24.6704, 27.7734, 35.1807, 47.0419, 55.2, 65.122, 77.0775, 91.4838, 108.695, 129.366, 154.2, 184.293", \
          "28.4863, 32.1, 40.7296, 54.6201, 64.2256, 76.0312, 90.3191, 107.446, 128.012, 152.52, 181.89, 217.128", \
          "33.6639, 37.9841, 48.2978, 64.9571, 76.5101, 90.7554, 108.22, 129.32, 154.513, 184.68, 220.578, 263.458", \
          "34.5144, 38.9464, 49.543, 66.6484, 78.5288, 93.1691, 111.14, 132.894, 158.885, 189.979, 227.023, 271.179" \
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "5.53385, 6.35301, 8.59369, 12.9718, 16.5738, 21.653, 28.8249, 38.9591, 53.285, 73.5405, 102.182, 142.686", \
          "6.64293, 7.5753, 9.90699, 14.3133, 17.9315, 23.0229, 30.2047, 40.348, 54.6806, 74.9402, 103.585, 144.091", \
          "7.03854, 8.00725, 10.4399, 14.866, 18.4881, 23.5842, 30.7701, 40.9155, 55.2509, 75.5126, 104.159, 144.666", \
          "8.32005, 9.427, 12.1564, 16.9148, 20.5563, 25.6671, 32.8661, 43.0227, 57.3669, 77.6356, 106.287, 146.798", \
          "10.6877, 12.1532, 15.5894, 21.2444, 25.394, 30.857, 38.1504, 48.334, 62.6997, 82.9858, 111.651, 152.171", \
          "13.644, 15.7205, 20.4609, 27.8003, 32.9146, 39.4019, 47.7764, 58.7384, 73.3344, 93.6626, 122.357, 162.899", \
          "15.3452, 17.8246, 23.436, 32.0577, 37.9084, 45.2179, 54.4478, 66.323, 81.8415, 102.484, 131.215, 171.78", \
          "17.2278, 20.1721, 26.8253, 36.9813, 43.8333, 52.211, 62.6249, 75.7324, 92.5576, 114.519, 143.711, 184.324", \
          "19.4045, 22.8588, 30.6925, 42.6376, 50.6931, 60.5039, 72.4525, 87.2518, 105.842, 129.666, 160.737, 202.018", \
          "21.953, 25.979, 35.1316, 49.1721, 58.601, 70.1141, 84.1011, 101.095, 122.093, 148.433, 182.151, 226.103", \
          "25.3954, 30.2007, 41.1931, 58.0574, 69.4484, 83.278, 100.111, 120.54, 145.301, 175.721, 213.759, 262.212", \
          "25.9467, 30.8809, 42.1777, 59.5128, 71.2264, 85.452, 102.746, 123.752, 149.198, 180.333, 219.17, 268.435" \
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "4.69563, 5.81924, 8.80043, 14.9994, 20.2281, 27.6518, 38.1482, 53.0124, 74.024, 103.744, 145.763, 205.19", \
          "5.93459, 6.90968, 9.71833, 15.5847, 20.6051, 27.8216, 38.1807, 53.0109, 74.0251, 103.743, 145.764, 205.19", \
          "6.55189, 7.49983, 10.2036, 15.9493, 20.9065, 28.0322, 38.2936, 53.0184, 74.0239, 103.744, 145.763, 205.19", \
          "8.40135, 9.58638, 12.3456, 17.7209, 22.4189, 29.2502, 39.1803, 53.5135, 74.1479, 103.744, 145.763, 205.19", \
          "12.0208, 13.6004, 17.2908, 23.2256, 27.5599, 33.8472, 43.1193, 56.6674, 76.3918, 104.943, 146.097, 205.19", \
          "17.5257, 19.6993, 24.7427, 32.6682, 38.1261, 44.9867, 53.7177, 66.2152, 84.5959, 111.531, 150.831, 207.792", \
          "21.1269, 23.7889, 29.7854, 39.0456, 45.3881, 53.2312, 63.0132, 75.4127, 93.0323, 118.963, 156.987, 212.499", \
          "25.5794, 28.7038, 35.9018, 46.8507, 54.279, 63.3739, 74.5885, 88.5107, 106.088, 130.962, 167.569, 221.276", \
          "31.0711, 34.7592, 43.274, 56.3566, 65.1144, 75.7895, 88.7981, 104.782, 124.566, 149.465, 184.602, 236.307", \
          "37.8735, 42.2649, 52.2964, 67.8998, 78.3192, 90.9015, 106.193, 124.745, 147.473, 175.546, 210.813, 260.461", \
          "48.1225, 53.4421, 65.6597, 84.5464, 97.354, 112.852, 131.401, 153.825, 180.939, 214.022, 254.737, 305.457", \
          "49.9332, 55.3747, 67.966, 87.3942, 100.589, 116.576, 135.697, 158.779, 186.659, 220.607, 262.303, 314.098" \
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 16.2917, 23.04");
          values ( \
          "5.34166, 6.90163, 11.2815, 20.1744, 27.565, 38.0107, 52.7963, 73.7047, 103.278, 145.097, 204.239, 287.879", \
          "5.92869, 7.41203, 11.6772, 20.3734, 27.6581, 38.0254, 52.7997, 73.7078, 103.276, 145.097, 204.239, 287.88", \
          "6.29206, 7.74084, 11.9061, 20.5379, 27.7821, 38.1008, 52.803, 73.7066, 103.277, 145.097, 204.239, 287.88", \
          "7.39228, 8.97338, 13.0296, 21.3717, 28.4568, 38.6122, 53.1355, 73.8254, 103.278, 145.097, 204.239, 287.88", \
          "9.96205, 11.6555, 16.1869, 24.4797, 31.1592, 40.8922, 54.9529, 75.159, 104.102, 145.414, 204.263, 287.88", \
          "14.4944, 16.5637, 21.7355, 30.8655, 37.9147, 47.531, 60.7845, 80.0775, 108.033, 148.293, 206.05, 288.589", \
          "17.9334, 20.2625, 25.8943, 35.6982, 43.0995, 53.0662, 66.6298, 85.3675, 112.573, 152.022, 208.884, 290.512", \
          "22.5197, 25.0582, 31.3387, 41.9843, 49.9116, 60.4112, 74.5067, 93.6613, 120.14, 158.532, 214.236, 294.576", \
          "28.4168, 31.2693, 38.2797, 50.1217, 58.727, 69.9999, 84.8937, 104.839, 131.901, 169.323, 223.534, 302.225", \
          "35.6018, 38.9869, 47.0543, 60.4367, 70.0431, 82.3581, 98.3874, 119.504, 147.721, 185.979, 238.878, 315.466", \
          "46.0589, 50.2114, 60.0665, 75.857, 87.0289, 101.172, 119.092, 142.215, 172.511, 212.801, 267.241, 342.038", \
          "47.8665, 52.1434, 62.2916, 78.5362, 89.9701, 104.443, 122.73, 146.21, 176.905, 217.588, 272.404, 347.356" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * !A2";
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.84266, 5.41301, 6.93849, 9.90964, 12.3572, 15.7953, 20.654, 27.5119, 37.1885, 50.8436, 97.395", \
          "6.51494, 7.21101, 8.8483, 11.854, 14.2967, 17.7533, 22.6169, 29.4791, 39.1592, 52.8165, 99.3706", \
          "7.09141, 7.84811, 9.63865, 12.6725, 15.1214, 18.5788, 23.445, 30.3089, 39.9902, 53.6484, 100.204", \
          "8.86894, 9.8316, 12.1082, 15.6915, 18.2032, 21.6741, 26.5498, 33.4211, 43.1079, 56.7702, 103.33", \
          "12.0898, 13.4441, 16.643, 21.6438, 25.0543, 29.239, 34.3916, 41.2931, 51.0017, 64.6773, 111.253", \
          "16.4075, 18.3177, 22.8233, 29.8943, 34.6978, 40.5331, 47.6268, 56.2216, 66.7068, 80.4457, 127.083", \
          "19.0856, 21.3161, 26.6505, 35.0609, 40.7734, 47.7293, 56.1174, 66.2659, 78.5187, 93.4258, 140.174", \
          "22.2176, 24.8128, 31.0459, 41.0363, 47.8526, 56.0871, 66.0917, 78.0984, 92.5731, 110.01, 158.637", \
          "25.8635, 28.8743, 36.146, 47.8635, 55.9401, 65.7761, 77.6532, 91.9819, 109.125, 129.737, 184.575", \
          "30.1496, 33.61, 42.0413, 55.6971, 65.2419, 76.8723, 91.0401, 108.063, 128.538, 152.968, 217.46", \
          "36.0754, 40.1327, 50.096, 66.3931, 77.7855, 91.8448, 109.154, 130.11, 155.181, 185.246, 263.868", \
          "37.0397, 41.1932, 51.4208, 68.1457, 79.8589, 94.2986, 112.109, 133.714, 159.576, 190.566, 271.602" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.5074, 7.3432, 9.59956, 14.001, 17.6136, 22.702, 29.8818, 40.0223, 54.3535, 74.6128, 143.763", \
          "7.76523, 8.64892, 10.9238, 15.3496, 18.9748, 24.0741, 31.2632, 41.4123, 55.7493, 76.0126, 145.169", \
          "8.20841, 9.13255, 11.4705, 15.903, 19.5327, 24.6362, 31.8287, 41.9799, 56.3198, 76.5851, 145.744", \
          "9.67359, 10.7071, 13.3147, 17.9623, 21.605, 26.7218, 33.9264, 44.0879, 58.4364, 78.7085, 147.876", \
          "12.5122, 13.8181, 17.0175, 22.4754, 26.5478, 31.9503, 39.2147, 49.4015, 63.7706, 84.0593, 153.25", \
          "16.2796, 18.0898, 22.3928, 29.3496, 34.3146, 40.6817, 48.9623, 59.8515, 74.4087, 94.7378, 163.978", \
          "18.5195, 20.6534, 25.7337, 33.8506, 39.5019, 46.6465, 55.7441, 67.5196, 82.9613, 103.562, 172.858", \
          "21.0199, 23.5587, 29.5433, 39.0981, 45.6823, 53.8373, 64.0739, 77.041, 93.7621, 115.643, 185.404", \
          "23.8686, 26.8483, 33.9134, 45.1324, 52.8696, 62.3924, 74.1022, 88.7171, 107.16, 130.876, 203.1", \
          "27.169, 30.6516, 38.9153, 52.1012, 61.1582, 72.334, 86.0195, 102.763, 123.569, 149.757, 227.235", \
          "31.6334, 35.809, 45.7367, 61.5963, 72.5293, 85.947, 102.423, 122.532, 147.019, 177.237, 263.448", \
          "32.3539, 36.6451, 46.8515, 63.1518, 74.3958, 88.1935, 105.124, 125.8, 150.962, 181.883, 269.69" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.18993, 7.10673, 10.0602, 16.2429, 21.5492, 28.9007, 39.4068, 54.2697, 75.284, 105.004, 206.458", \
          "7.25835, 8.22671, 10.9734, 16.8359, 21.8616, 29.0749, 39.4367, 54.2703, 75.2839, 105.005, 206.458", \
          "7.87264, 8.78922, 11.4593, 17.1997, 22.1624, 29.2849, 39.5542, 54.2774, 75.2851, 105.005, 206.458", \
          "10.021, 11.0413, 13.6051, 18.9773, 23.6807, 30.5073, 40.4431, 54.7749, 75.4105, 105.006, 206.458", \
          "14.1813, 15.5725, 18.9008, 24.5459, 28.8173, 35.1177, 44.3828, 57.9274, 77.6538, 106.207, 206.461", \
          "20.4941, 22.3943, 26.9634, 34.4089, 39.6885, 46.3745, 55.003, 67.484, 85.8637, 112.803, 209.065", \
          "24.6965, 26.9554, 32.3603, 41.0913, 47.186, 54.8186, 64.4138, 76.6968, 94.3053, 120.237, 213.774", \
          "29.7751, 32.4789, 38.963, 49.2533, 56.3923, 65.2083, 76.1874, 89.9248, 107.379, 132.242, 222.556", \
          "36.0347, 39.2085, 46.9283, 59.1716, 67.5719, 77.9273, 90.6618, 106.407, 125.989, 150.766, 237.59", \
          "43.7884, 47.5354, 56.6182, 71.2444, 81.2604, 93.4308, 108.372, 126.635, 149.118, 176.983, 261.752", \
          "55.359, 59.8964, 70.9009, 88.6411, 100.935, 115.916, 134.045, 156.102, 182.901, 215.725, 306.777", \
          "57.3848, 62.0428, 73.3702, 91.6141, 104.273, 119.736, 138.412, 161.122, 188.674, 222.354, 315.433" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "6.4511, 8.03304, 12.4536, 21.3674, 28.7549, 39.2146, 54.0046, 74.9207, 104.497, 146.328, 289.136", \
          "6.97401, 8.48224, 12.7823, 21.5116, 28.8227, 39.2197, 54.0004, 74.918, 104.5, 146.329, 289.135", \
          "7.24971, 8.72431, 12.988, 21.6711, 28.9316, 39.2849, 54.0053, 74.92, 104.499, 146.328, 289.135", \
          "8.46366, 9.98361, 14.0142, 22.4474, 29.5666, 39.7678, 54.3051, 75.0205, 104.499, 146.328, 289.135", \
          "11.0165, 12.7403, 17.1595, 25.4238, 32.1554, 41.9587, 56.0663, 76.3096, 105.282, 146.624, 289.135", \
          "15.7148, 17.7153, 22.7765, 31.8287, 38.8759, 48.4616, 61.7742, 81.1359, 109.144, 149.45, 289.823", \
          "19.2506, 21.4571, 26.9709, 36.6702, 44.0547, 54.0175, 67.5735, 86.354, 113.629, 153.138, 291.721", \
          "23.8516, 26.3496, 32.4842, 43.0057, 50.8984, 61.3684, 75.4511, 94.6077, 121.131, 159.595, 295.756", \
          "29.8248, 32.6251, 39.5314, 51.2112, 59.757, 70.9919, 85.8551, 105.786, 132.851, 170.32, 303.361", \
          "37.2797, 40.5403, 48.4209, 61.6423, 71.1622, 83.3977, 99.387, 120.47, 148.679, 186.938, 316.546", \
          "48.1794, 52.1735, 61.7361, 77.2458, 88.3126, 102.343, 120.166, 143.237, 173.496, 213.768, 343.039", \
          "50.0682, 54.1778, 64.0232, 79.9654, 91.2774, 105.631, 123.818, 147.245, 177.9, 218.561, 348.348" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * A2";
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.25949, 5.81409, 7.32998, 10.288, 12.7192, 16.1404, 20.9722, 27.7958, 37.4387, 51.0706, 97.6032", \
          "7.02876, 7.67998, 9.24861, 12.2252, 14.665, 18.0946, 22.9325, 29.7612, 39.4079, 53.0433, 99.5797", \
          "7.64817, 8.35164, 10.0572, 13.0421, 15.4857, 18.9177, 23.7584, 30.5894, 40.2381, 53.8743, 100.413", \
          "9.55433, 10.4531, 12.6093, 16.0806, 18.5626, 22.007, 26.8575, 33.6965, 43.3516, 56.9929, 103.538", \
          "13.0049, 14.271, 17.3018, 22.1365, 25.4739, 29.5909, 34.6893, 41.5578, 51.235, 64.8925, 111.456", \
          "17.6115, 19.3971, 23.6837, 30.5243, 35.216, 40.9556, 47.9663, 56.4951, 66.9272, 80.6495, 127.278", \
          "20.3994, 22.5127, 27.6074, 35.7576, 41.3499, 48.1933, 56.4897, 66.5631, 78.7595, 93.6269, 140.364", \
          "23.6363, 26.1074, 32.0884, 41.804, 48.4614, 56.6042, 66.5063, 78.4318, 92.8451, 110.236, 158.823", \
          "27.3339, 30.2268, 37.2444, 48.6956, 56.6422, 66.3566, 78.1303, 92.373, 109.445, 130.002, 184.763", \
          "31.5959, 34.9667, 43.1702, 56.5901, 65.9707, 77.5452, 91.61, 108.54, 128.932, 153.29, 217.681", \
          "37.4035, 41.4387, 51.2438, 67.3802, 78.6648, 92.661, 109.877, 130.731, 155.702, 185.676, 264.151", \
          "38.3552, 42.5015, 52.5738, 69.1486, 80.7541, 95.1391, 112.858, 134.362, 160.121, 191.017, 271.898" \
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.00202, 5.66912, 7.37517, 10.7555, 13.5309, 17.4462, 22.9754, 30.7888, 41.8328, 57.4479, 110.752", \
          "6.26646, 7.0475, 8.93565, 12.3439, 15.1335, 19.0604, 24.5987, 32.4177, 43.467, 59.0853, 112.395", \
          "6.7166, 7.53922, 9.54888, 13.0095, 15.8055, 19.7356, 25.2765, 33.098, 44.1494, 59.7695, 113.081", \
          "8.10331, 9.09947, 11.4968, 15.4432, 18.3167, 22.2592, 27.812, 35.6433, 46.7016, 62.3274, 115.646", \
          "10.5425, 11.946, 15.1902, 20.2944, 23.8685, 28.4001, 34.2227, 42.0805, 53.1578, 68.7983, 122.136", \
          "13.5432, 15.5685, 20.1827, 27.208, 31.9732, 37.8347, 45.1255, 54.2999, 66.0292, 81.7219, 135.106", \
          "15.2766, 17.6995, 23.185, 31.5557, 37.1466, 43.9857, 52.3611, 62.7344, 75.7568, 92.3761, 145.844", \
          "17.194, 20.0721, 26.5908, 36.5252, 43.1757, 51.2047, 60.9766, 72.9074, 87.6396, 106.104, 161.011", \
          "19.4121, 22.7847, 30.4688, 42.1964, 50.0795, 59.6212, 71.0958, 85.0116, 101.969, 122.864, 182.337", \
          "22.0028, 25.9297, 34.9103, 48.7266, 57.9945, 69.2745, 82.8962, 99.2398, 119.012, 143.074, 209.726", \
          "25.4861, 30.1708, 40.9583, 57.5751, 68.8063, 82.4236, 98.9462, 118.89, 142.799, 171.593, 249.478", \
          "26.0426, 30.8529, 41.9393, 59.023, 70.574, 84.5913, 101.579, 122.114, 146.749, 176.343, 256.209" \
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "5.09045, 6.11555, 9.17113, 15.3866, 20.615, 28.0486, 38.5634, 53.4217, 74.4363, 104.15, 205.598", \
          "6.20766, 7.17042, 9.97994, 15.9027, 20.9444, 28.1845, 38.5807, 53.4225, 74.4362, 104.151, 205.598", \
          "6.71235, 7.70253, 10.4678, 16.2625, 21.2279, 28.38, 38.6833, 53.4235, 74.4363, 104.15, 205.598", \
          "8.6354, 9.77578, 12.5115, 17.9633, 22.6874, 29.5555, 39.5312, 53.8844, 74.543, 104.151, 205.598", \
          "12.3592, 13.8975, 17.5017, 23.4323, 27.7565, 34.0923, 43.3854, 56.9649, 76.7227, 105.306, 205.599", \
          "17.9477, 20.0555, 25.022, 32.8682, 38.3338, 45.1661, 53.9053, 66.4295, 84.8525, 111.828, 208.151", \
          "21.6724, 24.1933, 30.0813, 39.2766, 45.5903, 53.4141, 63.1815, 75.5781, 93.2467, 119.218, 212.83", \
          "26.1515, 29.1896, 36.2046, 47.0691, 54.4664, 63.5411, 74.7473, 88.6566, 106.241, 131.165, 221.567", \
          "31.6374, 35.2381, 43.6081, 56.5489, 65.2647, 75.9215, 88.9257, 104.906, 124.687, 149.608, 236.551", \
          "38.4945, 42.7215, 52.5816, 68.0348, 78.3978, 90.9661, 106.249, 124.812, 147.557, 175.639, 260.642", \
          "48.6716, 53.8269, 65.8047, 84.5342, 97.3003, 112.746, 131.29, 153.743, 180.896, 214.022, 305.527", \
          "50.4471, 55.739, 68.0837, 87.346, 100.494, 116.437, 135.555, 158.665, 186.587, 220.582, 314.15" \
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 12.1056, 20, 40, 80, 113.137, 160, 226.274, 320, 480, 510");
          index_2 ("0.23, 0.36, 0.72, 1.44, 2.03647, 2.88, 4.07294, 5.76, 8.14587, 11.52, 23.04");
          values ( \
          "4.81031, 6.02331, 9.2968, 16.043, 21.6506, 29.604, 40.8391, 56.7468, 79.2343, 111.041, 219.638", \
          "5.70913, 6.72627, 9.87274, 16.3635, 21.8442, 29.6645, 40.8484, 56.7415, 79.2347, 111.041, 219.637", \
          "6.09239, 7.15932, 10.1979, 16.5995, 22.0301, 29.7876, 40.8968, 56.7418, 79.2354, 111.042, 219.637", \
          "7.46322, 8.70809, 11.7074, 17.8083, 23.0297, 30.5888, 41.4403, 57.0162, 79.2793, 111.04, 219.638", \
          "10.425, 11.822, 15.4541, 21.8695, 26.76, 33.8525, 44.1647, 59.1182, 80.7087, 111.732, 219.638", \
          "15.4253, 17.2037, 21.5913, 29.1318, 34.7489, 42.1689, 52.0521, 66.0858, 86.5437, 116.263, 221.19", \
          "19.1494, 21.1495, 26.0622, 34.3835, 40.4928, 48.4817, 59.0214, 73.0313, 92.823, 121.67, 224.368", \
          "24.044, 26.2617, 31.8132, 41.0842, 47.8389, 56.5649, 67.9306, 82.8632, 102.707, 130.644, 230.587", \
          "30.29, 32.7843, 39.049, 49.6145, 57.1541, 66.8289, 79.2812, 95.415, 116.588, 144.679, 241.624", \
          "37.8803, 40.868, 48.1591, 60.301, 68.9432, 79.8026, 93.6454, 111.377, 134.284, 164.274, 259.783", \
          "48.8935, 52.6093, 61.6037, 76.1601, 86.4141, 99.2789, 115.277, 135.424, 161.11, 194.097, 293.937", \
          "50.8041, 54.633, 63.9138, 78.9004, 89.4261, 102.631, 119.042, 139.607, 165.784, 199.311, 300.366" \
          );
        }
      }
    }
  }
}
