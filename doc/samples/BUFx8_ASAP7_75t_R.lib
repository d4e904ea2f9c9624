/* Generated on 2026-12-21 by `make samples` (python -m zupathcheck samples) from the header and the
   BUFx8_ASAP7_75t_R group of zupathcheck_asap7_R_tt.lib. Run it again to change. */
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
    index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
  }
  cell (BUFx8_ASAP7_75t_R) {
    area : 0.17496;
    cell_footprint : "BUF";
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
      capacitance : 0.332183;
      rise_capacitance : 0.330414;
      fall_capacitance : 0.332183;
      driver_waveform_rise : "PreDriver20.5:rise";
      driver_waveform_fall : "PreDriver20.5:fall";
    }
    pin (Y) {
      direction : output;
      function : "(A)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 368.64;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "10.1284, 11.2757, 14.7878, 18.1451, 24.2406, 36.0117, 59.3451, 105.907, 198.977", \
          "11.1758, 12.3216, 15.832, 19.1886, 25.2857, 37.0565, 60.391, 106.954, 200.023", \
          "13.0541, 14.1996, 17.7002, 21.0524, 27.152, 38.9277, 62.2658, 108.83, 201.901", \
          "13.8513, 14.9954, 18.4909, 21.8416, 27.942, 39.7199, 63.0602, 109.626, 202.698", \
          "16.7234, 17.8688, 21.3544, 24.7004, 30.8015, 42.5861, 65.933, 112.504, 205.578", \
          "22.3019, 23.5653, 27.2702, 30.6756, 36.7974, 48.5701, 71.9131, 118.485, 211.561", \
          "30.0598, 31.4792, 35.5942, 39.1422, 45.3179, 57.1023, 80.4329, 126.976, 220.038", \
          "40.6296, 42.2037, 46.9839, 50.8427, 57.1617, 68.9202, 92.2004, 138.739, 231.743", \
          "54.68, 56.3725, 62.0232, 66.4998, 73.2519, 85.0613, 108.233, 154.671, 247.66" \
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "11.5396, 12.6675, 16.1281, 19.2646, 24.6712, 34.7326, 54.4369, 93.6767, 172.078", \
          "12.6059, 13.7318, 17.1896, 20.3282, 25.7361, 35.7987, 55.5028, 94.743, 173.145", \
          "14.5247, 15.6494, 19.0992, 22.237, 27.648, 37.714, 57.4206, 96.6621, 175.064", \
          "15.3405, 16.464, 19.9103, 23.0478, 28.4603, 38.5281, 58.2361, 97.4784, 175.881", \
          "18.3578, 19.4725, 22.9055, 26.0422, 31.4598, 41.5343, 61.2478, 100.493, 178.898", \
          "24.6878, 25.8928, 29.5342, 32.7546, 38.2161, 48.2909, 67.9983, 107.242, 185.647", \
          "33.5315, 34.8636, 38.925, 42.3836, 48.0505, 58.2305, 77.9282, 117.117, 195.493", \
          "45.5726, 47.0339, 51.6817, 55.5259, 61.5384, 71.8961, 91.6034, 130.777, 209.055", \
          "61.5895, 63.1701, 68.5588, 72.9983, 79.6337, 90.3816, 110.127, 149.195, 227.433" \
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "3.76163, 4.91332, 9.84214, 15.8739, 28.167, 53.1766, 103.682, 205.043, 407.879", \
          "3.74871, 4.91916, 9.8422, 15.87, 28.1673, 53.1775, 103.682, 205.043, 407.879", \
          "3.74704, 4.92426, 9.85495, 15.8783, 28.1715, 53.1777, 103.682, 205.043, 407.879", \
          "3.74067, 4.92564, 9.86094, 15.8829, 28.1734, 53.1785, 103.682, 205.043, 407.879", \
          "3.93231, 5.09744, 9.94882, 15.9408, 28.1981, 53.1858, 103.684, 205.043, 407.879", \
          "4.93644, 6.08872, 10.7319, 16.5108, 28.529, 53.3407, 103.726, 205.045, 407.879", \
          "6.54024, 7.69199, 12.2354, 17.7221, 29.366, 53.7989, 103.933, 205.132, 407.888", \
          "8.9986, 10.1584, 14.8245, 19.9422, 30.95, 54.7561, 104.396, 205.322, 408.012", \
          "12.7225, 13.8066, 18.8833, 23.8406, 34.0116, 56.728, 105.425, 205.791, 408.232" \
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("2.2, 5, 10, 12.1188, 20, 40, 80, 160, 320");
          index_2 ("0.23, 1.151, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "4.13304, 5.05921, 9.07267, 13.816, 23.2921, 42.5309, 81.6068, 160.414, 318.422", \
          "4.10336, 5.04912, 9.08431, 13.8233, 23.2897, 42.5327, 81.6076, 160.414, 318.422", \
          "4.09923, 5.04448, 9.09273, 13.8313, 23.2931, 42.5336, 81.6077, 160.414, 318.422", \
          "4.10705, 5.05597, 9.09806, 13.8351, 23.2949, 42.5342, 81.6077, 160.414, 318.422", \
          "4.20216, 5.1238, 9.14491, 13.8676, 23.3123, 42.5406, 81.6092, 160.415, 318.422", \
          "5.31574, 6.19407, 10.0158, 14.5278, 23.7382, 42.7571, 81.6775, 160.424, 318.422", \
          "7.18769, 8.06115, 11.828, 16.179, 25.0679, 43.6264, 82.1243, 160.581, 318.439", \
          "10.112, 10.9174, 14.7094, 18.9099, 27.3628, 45.2982, 83.13, 161.021, 318.634", \
          "14.4001, 15.176, 19.0877, 23.2509, 31.2611, 48.2608, 85.0133, 162.013, 319.049" \
          );
        }
      }
    }
  }
}
