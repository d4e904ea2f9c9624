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
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 226.274, 320, 480");
    index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
    index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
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
      capacitance : 0.462937;
      rise_capacitance : 0.426923;
      fall_capacitance : 0.462937;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.451829;
      rise_capacitance : 0.404086;
      fall_capacitance : 0.451829;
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
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.36782, 11.2849, 17.1127, 21.949, 28.6336, 51.5796, 97.4035, 189.006", \
          "9.57503, 12.506, 18.3543, 23.1493, 29.8975, 52.8603, 98.6958, 190.307", \
          "9.89765, 12.8284, 18.6783, 23.4757, 30.2275, 53.1938, 99.0317, 190.644", \
          "11.8681, 14.8534, 20.7161, 25.5214, 32.2833, 55.2685, 101.12, 192.741", \
          "15.248, 18.9658, 25.4026, 30.2238, 37.0056, 60.0223, 105.9, 197.539", \
          "20.0201, 24.9504, 33.0502, 38.8371, 46.2947, 69.5144, 115.437, 207.105", \
          "26.5988, 33.3475, 44.1567, 51.6639, 61.0688, 88.0198, 134.508, 226.239", \
          "30.8278, 38.6971, 51.2945, 60.0053, 70.8108, 101.137, 150.264, 242.092", \
          "35.8324, 44.9987, 59.6935, 69.8523, 82.3918, 117.05, 171.46, 264.49", \
          "42.8327, 53.7892, 71.3886, 83.5644, 98.5925, 139.712, 202.429, 302.581" \
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "7.16127, 9.42712, 13.8312, 17.4418, 22.5289, 39.8482, 74.4371, 143.587", \
          "8.23309, 10.5239, 14.952, 18.5727, 23.6679, 40.9989, 75.5942, 144.747", \
          "8.51188, 10.8123, 15.2469, 18.8703, 23.9683, 41.3019, 75.8992, 145.054", \
          "10.1286, 12.6378, 17.1278, 20.7694, 25.8819, 43.2383, 77.8488, 147.01", \
          "13.0971, 16.1721, 21.3574, 25.2119, 30.3704, 47.7779, 82.4193, 151.599", \
          "17.2972, 21.4783, 28.1046, 32.7811, 38.7703, 56.8715, 91.5796, 160.793", \
          "22.6629, 28.6493, 37.8941, 44.1544, 51.8591, 73.5853, 109.888, 179.192", \
          "25.8691, 32.9963, 44.0224, 51.4451, 60.4811, 85.195, 124.612, 194.429", \
          "29.5449, 37.9529, 51.0526, 59.8868, 70.6019, 99.3397, 143.228, 215.941", \
          "34.4839, 44.649, 60.5798, 71.3747, 84.4863, 119.377, 170.687, 251.133" \
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "10.6281, 16.7307, 28.9354, 39.0704, 53.4044, 102.369, 200.294, 396.121", \
          "10.8858, 16.8106, 28.9237, 39.0665, 53.4009, 102.37, 200.294, 396.121", \
          "11.0332, 16.9179, 28.9252, 39.0605, 53.407, 102.368, 200.295, 396.12", \
          "12.087, 17.7657, 29.4708, 39.3536, 53.4818, 102.37, 200.295, 396.121", \
          "15.442, 20.7785, 31.7771, 41.2443, 54.9053, 102.71, 200.295, 396.12", \
          "21.3664, 27.5257, 38.4227, 47.1729, 60.0168, 105.863, 201.155, 396.121", \
          "30.9625, 38.5513, 51.4264, 61.0287, 73.752, 116.627, 207.825, 398.021", \
          "37.4004, 46.1201, 60.5996, 71.1364, 84.8555, 127.601, 216.022, 402.54", \
          "45.2613, 55.3858, 71.9695, 83.7845, 98.9313, 144.252, 229.865, 411.746", \
          "56.9009, 69.0017, 88.6474, 102.471, 119.897, 170.363, 256.774, 432.216" \
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.03647, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.02664, 12.4858, 21.3799, 28.7702, 39.2251, 74.9257, 146.333, 289.14", \
          "8.26241, 12.6116, 21.3993, 28.776, 39.2272, 74.9255, 146.333, 289.14", \
          "8.38561, 12.7085, 21.4689, 28.7909, 39.2233, 74.925, 146.335, 289.14", \
          "9.22536, 13.4285, 21.9821, 29.1805, 39.4518, 74.9296, 146.333, 289.14", \
          "11.8695, 16.1132, 24.1374, 30.9924, 40.9077, 75.5551, 146.341, 289.14", \
          "16.8053, 21.5726, 30.0816, 36.659, 45.872, 78.8562, 147.792, 289.188", \
          "25.8842, 31.6102, 41.3433, 48.5949, 58.2695, 89.5219, 154.87, 292.275", \
          "32.6264, 39.104, 49.8533, 57.712, 67.9953, 100.112, 163.141, 297.31", \
          "41.1136, 48.6883, 60.8959, 69.6028, 80.809, 114.739, 176.905, 306.922", \
          "53.6528, 63.0412, 77.7352, 87.8984, 100.687, 137.992, 202.706, 327.656" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "9.08616, 10.7551, 13.7894, 19.6448, 31.2851, 54.5423, 101.06", \
          "10.203, 11.8793, 14.93, 20.7999, 32.4481, 55.7096, 102.23", \
          "10.4791, 12.1748, 15.2286, 21.1034, 32.7505, 56.015, 102.535", \
          "12.0887, 13.8342, 16.9297, 22.8283, 34.489, 57.7578, 104.281", \
          "14.8269, 16.6244, 19.802, 25.7954, 37.4855, 60.7635, 107.29", \
          "18.4472, 20.3604, 23.6137, 29.6298, 41.397, 64.7404, 111.267", \
          "22.7646, 24.9412, 28.3877, 34.485, 46.2617, 69.63, 116.244", \
          "27.4679, 30.1384, 34.0748, 40.4468, 52.3445, 75.7879, 122.414", \
          "29.9935, 33.0573, 37.4721, 44.2024, 56.2704, 79.8902, 126.638" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "10.6963, 13.0604, 17.5305, 26.275, 43.6195, 78.2269, 147.39", \
          "12.249, 14.5965, 19.0793, 27.8332, 45.1898, 79.8019, 148.969", \
          "12.6583, 15.016, 19.4941, 28.2552, 45.6131, 80.2282, 149.396", \
          "15.1664, 17.5144, 21.9955, 30.772, 48.1468, 82.773, 151.948", \
          "19.6231, 21.9984, 26.5078, 35.2954, 52.6853, 87.3258, 156.51", \
          "25.9252, 28.3397, 32.8426, 41.6431, 59.0709, 93.7151, 162.905", \
          "34.7601, 37.2876, 41.8081, 50.5721, 67.9839, 102.679, 171.866", \
          "47.3655, 50.1378, 54.7744, 63.5161, 80.9017, 115.577, 184.813", \
          "57.3309, 60.3352, 65.1423, 73.9163, 91.3105, 126.007, 195.24" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "5.30207, 8.31282, 14.4989, 27.0181, 52.2667, 102.936, 204.348", \
          "5.32595, 8.32774, 14.5069, 27.022, 52.2736, 102.943, 204.353", \
          "5.28502, 8.36172, 14.5161, 27.0324, 52.2729, 102.943, 204.355", \
          "5.56065, 8.52012, 14.6292, 27.0905, 52.2906, 102.949, 204.36", \
          "5.9689, 8.88681, 14.9482, 27.3026, 52.436, 103.017, 204.366", \
          "6.80199, 9.56245, 15.3951, 27.6204, 52.6321, 103.155, 204.482", \
          "8.38855, 11.0203, 16.53, 28.3063, 52.9988, 103.358, 204.621", \
          "10.9181, 13.7034, 18.872, 30.0399, 54.054, 103.913, 204.972", \
          "12.938, 15.8766, 21.028, 31.8221, 55.3615, 104.76, 205.522" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "7.06216, 11.4218, 20.272, 38.0667, 73.7531, 145.14, 287.92", \
          "7.0544, 11.4219, 20.2718, 38.0763, 73.7557, 145.141, 287.92", \
          "7.0722, 11.4273, 20.2739, 38.0672, 73.7534, 145.14, 287.919", \
          "7.17786, 11.4998, 20.306, 38.0785, 73.757, 145.143, 287.923", \
          "7.53544, 11.816, 20.4924, 38.1813, 73.8031, 145.152, 287.927", \
          "8.22658, 12.2967, 20.7991, 38.3839, 73.9303, 145.245, 287.951", \
          "9.4225, 13.2686, 21.477, 38.7224, 74.107, 145.388, 288.082", \
          "11.2414, 14.9518, 22.711, 39.4892, 74.5011, 145.602, 288.272", \
          "12.7317, 16.3713, 23.8776, 40.2786, 74.9879, 145.921, 288.474" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 11.52, 23.04");
          values ( \
          "7.72279, 10.7448, 13.188, 16.5995, 21.3924, 28.138, 37.6512, 51.0866, 96.9057, 188.5", \
          "9.08315, 12.1045, 14.5539, 17.9798, 22.7845, 29.5443, 39.0707, 52.515, 98.3481, 189.95", \
          "9.46494, 12.4821, 14.9337, 18.3605, 23.1685, 29.9296, 39.4577, 52.9047, 98.7407, 190.345", \
          "11.9031, 14.9285, 17.3718, 20.7958, 25.6072, 32.3759, 41.913, 55.37, 101.222, 192.836", \
          "16.0374, 20.1374, 23.0048, 26.5578, 31.3554, 38.1165, 47.652, 61.1124, 106.979, 198.607", \
          "21.6836, 27.383, 31.3635, 36.2854, 42.3297, 49.7359, 59.2688, 72.7085, 118.55, 210.174", \
          "25.1954, 31.8973, 36.6012, 42.4276, 49.573, 58.2805, 68.8842, 82.3788, 128.184, 219.782", \
          "29.3023, 37.1268, 42.663, 49.5513, 58.0136, 68.3221, 80.812, 95.9477, 141.863, 233.406", \
          "34.1425, 43.226, 49.698, 57.7922, 67.791, 80.0063, 94.8035, 112.655, 161.262, 252.733", \
          "39.8957, 50.403, 57.9173, 67.3672, 79.1085, 93.532, 111.068, 132.228, 188.31, 280.154", \
          "48.1095, 60.5286, 69.433, 80.6712, 94.7157, 112.092, 133.371, 159.173, 227.475, 327.055" \
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 11.52, 23.04");
          values ( \
          "6.3274, 8.66024, 10.5219, 13.1131, 16.7365, 21.8355, 29.0238, 39.1712, 73.773, 142.935", \
          "7.3165, 9.68566, 11.5753, 14.1923, 17.8392, 22.9581, 30.1618, 40.3211, 74.9383, 144.109", \
          "7.57878, 9.96179, 11.8533, 14.473, 18.1295, 23.2521, 30.4589, 40.6212, 75.2437, 144.416", \
          "9.00307, 11.6818, 13.636, 16.2881, 19.9725, 25.125, 32.3571, 42.5389, 77.1869, 146.374", \
          "11.5809, 14.9329, 17.3086, 20.3539, 24.3065, 29.5249, 36.804, 47.0242, 81.7276, 150.947", \
          "15.0476, 19.7204, 22.8782, 26.7671, 31.6087, 37.7353, 45.6306, 56.0256, 90.8291, 160.107", \
          "17.0484, 22.6792, 26.4389, 31.0032, 36.5728, 43.4623, 52.144, 63.3061, 98.3756, 167.701", \
          "19.2101, 25.9961, 30.5118, 35.9474, 42.5006, 50.4484, 60.234, 72.5283, 109.041, 178.444", \
          "21.5625, 29.6849, 35.0993, 41.6085, 49.4119, 58.7714, 70.0822, 83.9624, 123.675, 193.636", \
          "24.1353, 33.7729, 40.229, 48.0115, 57.3378, 68.4786, 81.8018, 97.8616, 142.151, 215.092", \
          "27.3234, 39.051, 46.9415, 56.4865, 67.9507, 81.6551, 97.9879, 117.471, 169.372, 250.162" \
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 11.52, 23.04");
          values ( \
          "10.5999, 16.6965, 21.7715, 28.9356, 39.0697, 53.4075, 73.6878, 102.37, 200.295, 396.12", \
          "11.0397, 16.8274, 21.7593, 28.9, 39.0542, 53.4058, 73.6864, 102.368, 200.295, 396.12", \
          "11.2396, 16.9525, 21.8561, 28.8942, 39.0537, 53.4018, 73.6868, 102.37, 200.295, 396.121", \
          "12.918, 18.2291, 22.8787, 29.6107, 39.3702, 53.4431, 73.6795, 102.37, 200.295, 396.121", \
          "17.4511, 22.4398, 26.6692, 32.8888, 41.9995, 55.3135, 74.6609, 102.641, 200.295, 396.12", \
          "23.7295, 30.6284, 35.5696, 41.5995, 50.0376, 62.332, 80.3804, 106.809, 201.052, 396.121", \
          "28.0162, 35.9832, 41.6112, 48.699, 57.4615, 69.4021, 86.7546, 112.2, 203.818, 396.138", \
          "33.2806, 42.5637, 49.0578, 57.1579, 67.2844, 79.8989, 96.8123, 121.301, 209.825, 397.858", \
          "39.747, 50.5627, 58.1291, 67.5106, 79.1413, 93.5885, 111.603, 135.563, 220.842, 403.606", \
          "47.7133, 60.3459, 69.1616, 80.0969, 93.6008, 110.227, 130.796, 156.42, 239.25, 415.853", \
          "59.5965, 74.6802, 85.2314, 98.3399, 114.503, 134.338, 158.65, 188.565, 273.923, 443.221" \
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 113.137, 160, 226.274, 320, 480");
          index_2 ("0.36, 0.72, 1.01823, 1.44, 2.03647, 2.88, 4.07294, 5.76, 11.52, 23.04");
          values ( \
          "6.82285, 11.3124, 15.0158, 20.2289, 27.6166, 38.0704, 52.8476, 73.7547, 145.141, 287.923", \
          "7.065, 11.4064, 15.0624, 20.2348, 27.6217, 38.0781, 52.8538, 73.7589, 145.142, 287.924", \
          "7.18414, 11.5156, 15.1438, 20.2867, 27.6339, 38.0715, 52.8563, 73.7588, 145.144, 287.924", \
          "8.19436, 12.2804, 15.7702, 20.8022, 27.9867, 38.27, 52.9079, 73.7724, 145.147, 287.926", \
          "10.7619, 15.1024, 18.3416, 23.0114, 29.8203, 39.7143, 53.944, 74.3605, 145.164, 287.931", \
          "15.6242, 20.5087, 24.1643, 29.0375, 35.6408, 44.7429, 58.1392, 77.6534, 146.576, 287.985", \
          "19.4537, 24.7741, 28.6792, 33.8502, 40.7093, 50.0053, 62.8098, 81.639, 148.982, 288.741", \
          "24.5808, 30.4454, 34.7282, 40.2825, 47.5642, 57.2486, 70.322, 88.3929, 153.647, 291.039", \
          "31.2801, 37.8982, 42.6488, 48.7691, 56.6624, 66.9743, 80.6403, 99.0832, 161.944, 296.064", \
          "39.6604, 47.4267, 52.8916, 59.7868, 68.5495, 79.7867, 94.4014, 113.73, 175.77, 305.68", \
          "51.9646, 61.6753, 68.3565, 76.6161, 86.8643, 99.7012, 115.996, 137.025, 201.69, 326.454" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.56682, 10.224, 13.2193, 19.0409, 30.6524, 53.8998, 100.416", \
          "9.91433, 11.5776, 14.6048, 20.4505, 32.0733, 55.322, 101.836", \
          "10.2606, 11.9344, 14.9681, 20.8158, 32.4412, 55.691, 102.206", \
          "12.0384, 13.8015, 16.8992, 22.781, 34.4206, 57.6738, 104.189", \
          "14.9729, 16.7209, 19.8755, 25.9062, 37.5983, 60.8586, 107.373", \
          "18.9376, 20.7364, 23.8897, 29.8669, 41.6561, 65.0375, 111.549", \
          "23.9453, 25.9345, 29.1699, 35.1364, 46.875, 70.2605, 116.931", \
          "29.7442, 32.1406, 35.7072, 41.7706, 53.5403, 76.9453, 123.582", \
          "33.2272, 35.9589, 39.912, 46.1747, 58.0177, 81.5508, 128.271" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "10.1102, 12.1905, 16.3494, 24.8054, 41.9387, 76.4091, 145.492", \
          "11.5401, 13.6657, 17.8674, 26.3484, 43.4826, 77.9453, 147.021", \
          "11.9181, 14.0564, 18.2717, 26.7576, 43.8933, 78.3552, 147.428", \
          "14.085, 16.2871, 20.5556, 29.0734, 46.2155, 80.668, 149.731", \
          "17.8703, 20.1486, 24.4378, 33.0043, 50.1551, 84.5915, 153.633", \
          "23.081, 25.4696, 29.911, 38.5452, 55.6346, 90.0538, 159.059", \
          "30.4125, 32.9454, 37.4535, 46.1589, 63.4183, 97.7388, 166.69", \
          "40.8381, 43.6822, 48.386, 57.1377, 74.4636, 108.988, 177.879", \
          "48.9744, 52.0983, 57.0565, 65.9008, 83.2985, 117.919, 186.95" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "5.26922, 8.36882, 14.5371, 27.0514, 52.2891, 102.958, 204.372", \
          "5.34734, 8.38848, 14.5465, 27.0574, 52.2862, 102.959, 204.376", \
          "5.38763, 8.39894, 14.5635, 27.0441, 52.2925, 102.963, 204.378", \
          "5.69003, 8.62897, 14.7229, 27.1608, 52.3128, 102.962, 204.377", \
          "5.95919, 8.89413, 15.0211, 27.4007, 52.5354, 103.086, 204.38", \
          "6.72937, 9.45387, 15.2887, 27.5753, 52.7195, 103.283, 204.585", \
          "8.31761, 10.737, 16.1819, 28.0529, 52.8925, 103.457, 204.772", \
          "10.7971, 13.204, 18.1789, 29.4117, 53.6626, 103.809, 205.073", \
          "12.774, 15.3884, 20.1584, 30.9204, 54.7159, 104.494, 205.503" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
          "8.20355, 12.6305, 21.4698, 39.2391, 74.9242, 146.33, 289.137", \
          "8.30073, 12.6798, 21.4701, 39.2416, 74.9259, 146.334, 289.14", \
          "8.29532, 12.6729, 21.4759, 39.2407, 74.9258, 146.334, 289.139", \
          "8.31804, 12.6746, 21.5063, 39.2691, 74.9276, 146.334, 289.14", \
          "8.2752, 12.6323, 21.371, 39.079, 74.8081, 146.336, 289.14", \
          "8.7895, 12.904, 21.4019, 39.0281, 74.6267, 146.079, 289.081", \
          "9.82774, 13.7901, 22.0268, 39.2058, 74.5855, 145.965, 288.805", \
          "11.7241, 15.5958, 23.4214, 40.1132, 74.9779, 145.981, 288.778", \
          "13.3683, 17.2264, 24.83, 41.1426, 75.64, 146.388, 288.923" \
          );
        }
      }
    }
  }
}
