/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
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
      capacitance : 0.238507;
      rise_capacitance : 0.236228;
      fall_capacitance : 0.238507;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.468631;
      rise_capacitance : 0.457697;
      fall_capacitance : 0.468631;
    }
    pin (C) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.489777;
      rise_capacitance : 0.486203;
      fall_capacitance : 0.489777;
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "14.877, 18.2088, 24.287, 36.0491, 59.3816, 105.949, 199.028", \
          "16.2326, 19.5575, 25.6381, 37.406, 60.7405, 107.31, 200.388", \
          "16.6025, 19.9334, 26.0149, 37.7817, 61.1189, 107.688, 200.766", \
          "19.0051, 22.3289, 28.4126, 40.1885, 63.5339, 110.108, 203.189", \
          "23.7683, 27.16, 33.2672, 45.0517, 68.4061, 114.989, 208.076", \
          "30.4336, 33.848, 40.0208, 51.95, 75.3203, 121.904, 214.993", \
          "39.6448, 43.1818, 49.3498, 61.178, 84.6615, 131.356, 224.436", \
          "51.8634, 55.8254, 62.1557, 73.9508, 97.3332, 144.031, 237.285", \
          "60.5623, 64.9778, 71.5981, 83.4516, 106.858, 153.536, 246.786" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "16.472, 19.6514, 25.2094, 35.3642, 55.0972, 94.3526, 172.774", \
          "17.7015, 20.9061, 26.4655, 36.6225, 56.3575, 95.6138, 174.036", \
          "18.06, 21.2656, 26.8269, 36.9854, 56.7205, 95.9769, 174.399", \
          "20.4201, 23.6279, 29.1941, 39.3607, 59.1003, 98.3605, 176.783", \
          "25.4584, 28.7304, 34.34, 44.5277, 64.2783, 103.545, 181.974", \
          "32.6238, 36.0492, 41.8641, 52.2755, 72.0775, 111.341, 189.774", \
          "42.4641, 46.1922, 52.2435, 62.7236, 82.672, 122.115, 200.53", \
          "55.7391, 60.0407, 66.6259, 77.3844, 97.3146, 136.705, 215.394", \
          "65.6387, 70.402, 77.5045, 88.6215, 108.66, 148.007, 226.608" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.28565, 15.3433, 27.6704, 52.7207, 103.25, 204.618, 407.453", \
          "9.28692, 15.337, 27.6702, 52.7225, 103.25, 204.618, 407.448", \
          "9.26722, 15.3442, 27.6797, 52.7163, 103.247, 204.617, 407.451", \
          "9.29021, 15.3606, 27.6874, 52.7178, 103.248, 204.617, 407.452", \
          "9.75605, 15.7026, 27.9092, 52.8239, 103.267, 204.618, 407.453", \
          "10.5171, 16.3178, 28.4219, 53.2, 103.541, 204.741, 407.453", \
          "12.1287, 17.4885, 29.0704, 53.6402, 103.848, 205.022, 407.696", \
          "15.1208, 20.0055, 30.8005, 54.5349, 104.294, 205.35, 407.976", \
          "17.5987, 22.3978, 32.657, 55.7553, 104.929, 205.736, 408.252" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.97156, 13.7035, 23.1567, 42.2839, 81.2052, 159.886, 317.85", \
          "8.97522, 13.7133, 23.1587, 42.2868, 81.2031, 159.886, 317.85", \
          "8.90979, 13.6909, 23.1494, 42.2801, 81.2068, 159.884, 317.85", \
          "8.94546, 13.7205, 23.1605, 42.2843, 81.2076, 159.884, 317.849", \
          "9.5781, 14.213, 23.4698, 42.4327, 81.2522, 159.894, 317.849", \
          "10.8153, 15.3173, 24.4793, 43.2018, 81.7286, 160.09, 317.86", \
          "12.9279, 17.2332, 25.9486, 44.2538, 82.4848, 160.584, 318.203", \
          "16.0498, 20.4124, 28.6772, 46.1485, 83.5346, 161.211, 318.604", \
          "18.4967, 22.9798, 31.1245, 48.0765, 84.7223, 161.755, 318.929" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B * !C";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "14.5926, 18.0537, 24.2121, 35.9891, 59.3105, 105.864, 198.928", \
          "15.9313, 19.3853, 25.5481, 37.3325, 60.6561, 107.211, 200.276", \
          "16.3034, 19.7555, 25.9219, 37.7066, 61.0338, 107.589, 200.654", \
          "18.6625, 22.1105, 28.2835, 40.0795, 63.4169, 109.978, 203.046", \
          "23.218, 26.7644, 32.9842, 44.7951, 68.1421, 114.711, 207.784", \
          "29.6669, 33.2815, 39.5909, 51.5584, 74.9352, 121.505, 214.579", \
          "38.5495, 42.4105, 48.8095, 60.7072, 84.1826, 130.869, 223.933", \
          "50.2725, 54.7384, 61.5053, 73.4689, 96.8526, 143.529, 236.767", \
          "58.6015, 63.6109, 70.8612, 83.011, 106.433, 153.09, 246.316" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "16.9335, 20.0336, 25.404, 35.4407, 55.1391, 94.3845, 172.798", \
          "18.1971, 21.2949, 26.6661, 36.705, 56.4054, 95.6513, 174.065", \
          "18.5574, 21.6524, 27.0261, 37.0657, 56.7652, 96.012, 174.425", \
          "20.9139, 24.005, 29.382, 39.4279, 59.1325, 98.3824, 176.798", \
          "26.1329, 29.2657, 34.6627, 44.7203, 64.4325, 103.688, 182.107", \
          "33.5811, 36.8356, 42.3814, 52.6242, 72.3586, 111.603, 190.018", \
          "43.8103, 47.2756, 52.9325, 63.1513, 83.0189, 122.424, 200.809", \
          "57.599, 61.5156, 67.4937, 77.8088, 97.5836, 136.945, 215.591", \
          "67.832, 72.1508, 78.5045, 89.0046, 108.804, 148.114, 226.679" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.66769, 15.6811, 27.9338, 52.8464, 103.257, 204.572, 407.402", \
          "9.66429, 15.6866, 27.93, 52.8506, 103.258, 204.568, 407.398", \
          "9.66724, 15.7076, 27.9364, 52.8441, 103.256, 204.57, 407.398", \
          "9.72451, 15.7497, 27.9545, 52.8504, 103.258, 204.571, 407.402", \
          "10.3406, 16.226, 28.2685, 53.0057, 103.295, 204.574, 407.402", \
          "11.3708, 17.0409, 28.9384, 53.4752, 103.61, 204.718, 407.404", \
          "13.3825, 18.641, 29.9542, 54.115, 104.004, 205.008, 407.657", \
          "16.6701, 21.7238, 32.2818, 55.4623, 104.654, 205.381, 407.934", \
          "19.273, 24.4909, 34.6243, 57.1044, 105.538, 205.835, 408.218" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.42065, 13.1704, 22.6462, 41.9338, 81.0481, 159.889, 317.907", \
          "8.41686, 13.1705, 22.6473, 41.9327, 81.0454, 159.889, 317.906", \
          "8.41217, 13.1539, 22.6581, 41.9282, 81.0512, 159.888, 317.906", \
          "8.4322, 13.1608, 22.6646, 41.9286, 81.0514, 159.888, 317.906", \
          "8.83002, 13.4789, 22.8378, 42.0062, 81.0718, 159.89, 317.906", \
          "9.81334, 14.3785, 23.6463, 42.6189, 81.4539, 160.041, 317.908", \
          "11.6352, 15.8841, 24.6957, 43.3744, 82.0216, 160.475, 318.236", \
          "14.5471, 18.5701, 26.8088, 44.7087, 82.7148, 160.957, 318.622", \
          "16.8821, 20.8901, 28.8336, 46.1537, 83.5578, 161.338, 318.916" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * C";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "15.9313, 19.2781, 25.3752, 37.1546, 60.5014, 107.084, 200.178", \
          "17.1917, 20.5308, 26.6282, 38.4112, 61.7587, 108.341, 201.434", \
          "17.5427, 20.8856, 26.9836, 38.7652, 62.115, 108.697, 201.79", \
          "19.8705, 23.2016, 29.2993, 41.0882, 64.445, 111.029, 204.124", \
          "24.7207, 28.1144, 34.2304, 46.0309, 69.3978, 115.991, 209.088", \
          "31.5594, 34.981, 41.1725, 53.1276, 76.5185, 123.119, 216.22", \
          "41.1091, 44.641, 50.8202, 62.6727, 86.1957, 132.923, 226.025", \
          "54.0264, 57.9358, 64.2406, 76.042, 99.4545, 146.203, 239.508", \
          "63.5073, 67.8171, 74.3593, 86.1902, 109.598, 156.317, 249.632" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "17.2719, 20.3594, 25.923, 36.0867, 55.8314, 95.1028, 173.541", \
          "18.3399, 21.469, 27.0342, 37.2012, 56.9489, 96.2234, 174.665", \
          "18.6422, 21.7694, 27.3342, 37.5012, 57.2505, 96.5245, 174.966", \
          "20.5624, 23.7017, 29.2702, 39.4421, 59.1925, 98.4681, 176.911", \
          "24.3652, 27.706, 33.378, 43.5869, 63.3424, 102.618, 181.062", \
          "29.7107, 33.2404, 39.2071, 49.8057, 69.7259, 108.99, 187.423", \
          "37.5259, 41.3216, 47.528, 58.2131, 78.3513, 117.986, 196.381", \
          "48.4768, 52.6911, 59.3307, 70.365, 90.5401, 130.102, 209.003", \
          "56.525, 61.1366, 68.1477, 79.5835, 99.9635, 139.516, 218.28" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.32569, 15.3812, 27.7149, 52.7773, 103.31, 204.678, 407.511", \
          "9.32238, 15.3729, 27.7101, 52.7719, 103.305, 204.675, 407.505", \
          "9.29677, 15.3737, 27.7196, 52.7637, 103.301, 204.673, 407.508", \
          "9.31444, 15.3812, 27.7191, 52.7588, 103.293, 204.665, 407.503", \
          "9.75527, 15.7054, 27.9258, 52.849, 103.309, 204.661, 407.495", \
          "10.4947, 16.3117, 28.4492, 53.2581, 103.604, 204.793, 407.5", \
          "12.0587, 17.4249, 29.082, 53.691, 103.934, 205.116, 407.775", \
          "14.839, 19.7409, 30.6272, 54.4687, 104.328, 205.455, 408.101", \
          "17.1409, 21.8947, 32.2758, 55.5048, 104.842, 205.785, 408.375" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.8415, 13.6385, 23.1238, 42.2661, 81.2018, 159.884, 317.85", \
          "8.83317, 13.6419, 23.125, 42.2662, 81.2017, 159.884, 317.85", \
          "8.87035, 13.6678, 23.131, 42.2731, 81.197, 159.885, 317.848", \
          "8.85493, 13.6634, 23.1349, 42.2694, 81.2022, 159.884, 317.85", \
          "9.61849, 14.3902, 23.6533, 42.5406, 81.2918, 159.901, 317.85", \
          "10.2816, 15.2388, 24.7358, 43.593, 82.0701, 160.286, 317.875", \
          "11.733, 16.5506, 25.8338, 44.5914, 83.0204, 161.031, 318.486", \
          "14.3109, 19.0326, 28.0311, 46.2495, 84.0606, 161.851, 319.105", \
          "16.5168, 21.2188, 30.1316, 47.9746, 85.2762, 162.458, 319.566" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !C";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "15.2537, 18.7077, 24.8671, 36.6402, 59.9599, 106.509, 199.572", \
          "16.3371, 19.7859, 25.9491, 37.7276, 61.0499, 107.6, 200.663", \
          "16.6193, 20.0746, 26.2362, 38.0172, 61.3392, 107.892, 200.954", \
          "18.4214, 21.8717, 28.0397, 39.8309, 63.1598, 109.716, 202.78", \
          "21.7884, 25.4284, 31.737, 43.5581, 66.8988, 113.46, 206.528", \
          "26.8101, 30.5172, 36.9498, 49.0554, 72.5134, 119.082, 212.153", \
          "33.8251, 37.7498, 44.3073, 56.3623, 79.9839, 126.811, 219.879", \
          "43.0173, 47.3434, 54.2984, 66.5142, 90.0842, 136.916, 230.331", \
          "49.3636, 54.1453, 61.4851, 73.9724, 97.6624, 144.507, 237.907" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "18.177, 21.2888, 26.67, 36.7191, 56.4321, 95.6942, 174.126", \
          "19.3042, 22.4105, 27.7911, 37.8405, 57.5527, 96.8134, 175.244", \
          "19.6388, 22.7419, 28.1239, 38.1731, 57.8847, 97.1452, 175.575", \
          "21.8858, 24.9825, 30.3658, 40.4197, 60.1342, 99.3957, 177.825", \
          "27.1352, 30.2611, 35.6621, 45.7292, 65.4529, 104.719, 183.15", \
          "34.7776, 38.0361, 43.5935, 53.854, 73.6077, 112.872, 191.301", \
          "45.3899, 48.8443, 54.5014, 64.739, 84.6457, 124.089, 202.504", \
          "59.9132, 63.7911, 69.7419, 80.0558, 99.8623, 139.277, 217.984", \
          "70.9317, 75.1714, 81.4484, 91.9127, 111.725, 151.087, 229.726" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.55657, 15.643, 27.9037, 52.8351, 103.255, 204.567, 407.399", \
          "9.56766, 15.647, 27.9035, 52.8363, 103.255, 204.568, 407.397", \
          "9.59418, 15.6381, 27.9106, 52.8381, 103.255, 204.572, 407.402", \
          "9.65918, 15.6861, 27.9172, 52.8482, 103.258, 204.572, 407.403", \
          "10.3205, 16.3288, 28.4198, 53.1404, 103.335, 204.577, 407.402", \
          "10.8977, 16.949, 29.1411, 53.7563, 103.852, 204.864, 407.409", \
          "12.3648, 18.1096, 29.9273, 54.4046, 104.378, 205.308, 407.855", \
          "15.1507, 20.7299, 31.9412, 55.69, 105.111, 205.844, 408.285", \
          "17.5564, 23.1139, 34.024, 57.2268, 106.09, 206.407, 408.69" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.4297, 13.1822, 22.6701, 41.9682, 81.0991, 159.947, 317.968", \
          "8.43026, 13.183, 22.6669, 41.9623, 81.0922, 159.941, 317.963", \
          "8.43822, 13.186, 22.6812, 41.9637, 81.0934, 159.94, 317.963", \
          "8.46041, 13.1782, 22.6859, 41.956, 81.0878, 159.932, 317.955", \
          "8.79979, 13.4534, 22.8228, 42.0198, 81.1044, 159.929, 317.948", \
          "9.77618, 14.3431, 23.6636, 42.6519, 81.5043, 160.089, 317.961", \
          "11.5592, 15.8089, 24.6753, 43.3922, 82.0979, 160.573, 318.326", \
          "14.3511, 18.364, 26.6454, 44.6231, 82.7357, 161.062, 318.763", \
          "16.5051, 20.506, 28.4756, 45.916, 83.4708, 161.397, 319.069" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A * B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "15.2574, 18.5894, 24.6792, 36.4588, 59.8105, 106.397, 199.493", \
          "16.389, 19.7181, 25.8079, 37.5879, 60.9392, 107.525, 200.62", \
          "16.688, 20.0232, 26.1116, 37.8902, 61.2416, 107.827, 200.922", \
          "18.5824, 21.9097, 28.0008, 39.7868, 63.1411, 109.728, 202.824", \
          "22.4446, 25.8322, 31.9629, 43.7606, 67.1243, 113.716, 206.814", \
          "28.2833, 31.7529, 37.9403, 49.8012, 73.1943, 119.792, 212.894", \
          "36.4734, 40.1246, 46.403, 58.2667, 81.69, 128.339, 221.44", \
          "47.4616, 51.527, 58.0576, 70.0017, 93.4317, 140.088, 233.254", \
          "55.3747, 59.8599, 66.6966, 78.7777, 102.288, 148.992, 242.165" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "17.4575, 20.4598, 25.8399, 35.8909, 55.6061, 94.8716, 173.305", \
          "18.6953, 21.7036, 27.0875, 37.1427, 56.8627, 96.1328, 174.569", \
          "19.0208, 22.0283, 27.4109, 37.4673, 57.1888, 96.4591, 174.898", \
          "21.0458, 24.0472, 29.4351, 39.496, 59.2212, 98.4953, 176.936", \
          "25.3248, 28.3768, 33.7978, 43.8753, 63.6085, 102.889, 181.334", \
          "31.6783, 34.911, 40.4909, 50.687, 70.453, 109.731, 188.175", \
          "40.6343, 44.1908, 50.0026, 60.307, 80.1266, 119.458, 197.874", \
          "53.1712, 57.2272, 63.4608, 74.0247, 93.8977, 133.211, 211.704", \
          "62.6387, 67.0814, 73.711, 84.5607, 104.562, 143.908, 222.38" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.3016, 15.3732, 27.7128, 52.7721, 103.306, 204.675, 407.509", \
          "9.30135, 15.3718, 27.7082, 52.7654, 103.299, 204.669, 407.503", \
          "9.31122, 15.3821, 27.718, 52.7619, 103.297, 204.668, 407.504", \
          "9.34344, 15.3891, 27.7134, 52.7649, 103.294, 204.664, 407.501", \
          "9.72801, 15.6871, 27.9145, 52.8573, 103.32, 204.667, 407.499", \
          "10.3913, 16.2592, 28.3334, 53.1203, 103.48, 204.749, 407.513", \
          "11.7988, 17.3905, 29.0843, 53.5863, 103.726, 204.898, 407.639", \
          "14.4237, 19.675, 30.7853, 54.6316, 104.288, 205.209, 407.833", \
          "16.6172, 21.7838, 32.5056, 55.8454, 105.024, 205.645, 408.104" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.40648, 13.1327, 22.6514, 41.9224, 81.0505, 159.887, 317.906", \
          "8.40988, 13.1399, 22.6575, 41.9258, 81.0513, 159.888, 317.906", \
          "8.42076, 13.1775, 22.6501, 41.9348, 81.0469, 159.889, 317.906", \
          "8.42416, 13.1634, 22.6635, 41.9311, 81.0514, 159.889, 317.906", \
          "8.8047, 13.4546, 22.8494, 42.0186, 81.0847, 159.896, 317.909", \
          "9.67255, 14.3098, 23.5645, 42.532, 81.3712, 160.015, 317.929", \
          "11.2793, 15.7877, 24.7526, 43.3911, 81.8988, 160.296, 318.108", \
          "13.791, 18.225, 26.8695, 44.9344, 82.8267, 160.797, 318.375", \
          "15.8363, 20.2927, 28.7698, 46.4248, 83.8275, 161.344, 318.679" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A * !B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "15.2392, 18.5635, 24.6399, 36.4043, 59.7385, 106.308, 199.386", \
          "16.4258, 19.748, 25.828, 37.5938, 60.93, 107.5, 200.579", \
          "16.7314, 20.0594, 26.1374, 37.9024, 61.239, 107.809, 200.889", \
          "18.6407, 21.9618, 28.0449, 39.8178, 63.159, 109.732, 202.813", \
          "22.5114, 25.8977, 32.0216, 43.8084, 67.1596, 113.738, 206.823", \
          "28.3293, 31.8034, 37.9898, 49.8446, 73.2275, 119.813, 212.901", \
          "36.4155, 40.0856, 46.3733, 58.2341, 81.6499, 128.29, 221.378", \
          "47.1839, 51.3024, 57.8691, 69.8211, 93.2437, 139.889, 233.046", \
          "54.9634, 59.5266, 66.4271, 78.5311, 102.037, 148.727, 241.887" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "17.5299, 20.5695, 25.9524, 36.0086, 55.7322, 95.0073, 173.452", \
          "18.7301, 21.7705, 27.1554, 37.2139, 56.9398, 96.2168, 174.663", \
          "19.048, 22.0891, 27.473, 37.5312, 57.2586, 96.5353, 174.982", \
          "21.05, 24.0871, 29.4748, 39.5376, 59.267, 98.5454, 176.992", \
          "25.3207, 28.4074, 33.8261, 43.9046, 63.6406, 102.923, 181.372", \
          "31.7256, 34.9854, 40.5555, 50.746, 70.5118, 109.793, 188.238", \
          "40.8436, 44.3983, 50.1866, 60.4789, 80.2993, 119.632, 198.056", \
          "53.6006, 57.6123, 63.7948, 74.3282, 94.2, 133.523, 212.024", \
          "63.1912, 67.5732, 74.1257, 84.9233, 104.914, 144.272, 222.758" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "9.26702, 15.3292, 27.6668, 52.7217, 103.25, 204.618, 407.451", \
          "9.26042, 15.3351, 27.6698, 52.7208, 103.25, 204.618, 407.452", \
          "9.28296, 15.3489, 27.6785, 52.7188, 103.249, 204.618, 407.453", \
          "9.30147, 15.3562, 27.6777, 52.7246, 103.251, 204.618, 407.453", \
          "9.70098, 15.6554, 27.8853, 52.8244, 103.281, 204.625, 407.455", \
          "10.3943, 16.2538, 28.3224, 53.0995, 103.448, 204.711, 407.47", \
          "11.8441, 17.4354, 29.1075, 53.5855, 103.706, 204.866, 407.602", \
          "14.5517, 19.8097, 30.8965, 54.6949, 104.289, 205.181, 407.796", \
          "16.8054, 22.0242, 32.7063, 55.9695, 105.056, 205.622, 408.063" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "8.44375, 13.1674, 22.6848, 41.9594, 81.0946, 159.939, 317.963", \
          "8.44247, 13.175, 22.6847, 41.9592, 81.0897, 159.934, 317.957", \
          "8.44785, 13.2018, 22.6744, 41.9639, 81.0837, 159.934, 317.956", \
          "8.45314, 13.1934, 22.6881, 41.9607, 81.0863, 159.931, 317.953", \
          "8.82661, 13.4726, 22.8671, 42.0432, 81.1169, 159.935, 317.952", \
          "9.66954, 14.2925, 23.56, 42.5338, 81.3914, 160.048, 317.971", \
          "11.2461, 15.7046, 24.6989, 43.3564, 81.8985, 160.318, 318.143", \
          "13.7083, 18.0955, 26.7256, 44.8206, 82.7885, 160.801, 318.407", \
          "15.6923, 20.0855, 28.5435, 46.2551, 83.7429, 161.337, 318.712" \
          );
        }
      }
    }
  }
}
