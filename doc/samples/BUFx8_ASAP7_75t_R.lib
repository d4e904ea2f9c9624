/* Generated on 2026-12-20 by `make samples` (python -m zupathcheck samples) from the header and the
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
    index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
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
      capacitance : 0.331683;
      rise_capacitance : 0.329783;
      fall_capacitance : 0.331683;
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "15.8428, 19.1945, 25.2891, 37.0593, 60.3926, 106.955, 200.024", \
          "17.7106, 21.0605, 27.1562, 38.931, 62.2671, 108.832, 201.902", \
          "18.4958, 21.8438, 27.9406, 39.7181, 63.0564, 109.623, 202.694", \
          "21.3618, 24.7078, 30.8053, 42.5872, 65.9324, 112.503, 205.576", \
          "27.2749, 30.6817, 36.7997, 48.5734, 71.9147, 118.487, 211.562", \
          "35.598, 39.1474, 45.3245, 57.105, 80.4347, 126.977, 220.039", \
          "46.9837, 50.8445, 57.1666, 68.9226, 92.2008, 138.738, 231.744", \
          "62.0247, 66.5017, 73.2549, 85.0631, 108.234, 154.67, 247.66", \
          "72.8617, 77.8446, 85.0874, 97.0581, 120.179, 166.559, 259.483" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "17.1935, 20.3317, 25.7379, 35.7986, 55.5024, 94.7422, 173.143", \
          "19.1011, 22.2389, 27.6507, 37.7131, 57.419, 96.6603, 175.062", \
          "19.9068, 23.0442, 28.4553, 38.5217, 58.2292, 97.4714, 175.873", \
          "22.91, 26.0468, 31.4649, 41.5362, 61.2489, 100.495, 178.899", \
          "29.5361, 32.7571, 38.2187, 48.2922, 67.9981, 107.242, 185.646", \
          "38.9224, 42.3843, 48.0545, 58.231, 77.9284, 117.117, 195.493", \
          "51.6824, 55.525, 61.5403, 71.8965, 91.6024, 130.776, 209.055", \
          "68.5549, 72.9982, 79.6312, 90.38, 110.125, 149.192, 227.431", \
          "80.8631, 85.7297, 92.8781, 104.044, 123.907, 162.912, 241.072" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "9.88894, 15.9124, 28.1782, 53.18, 103.682, 205.043, 407.878", \
          "9.86362, 15.9069, 28.1756, 53.1833, 103.683, 205.044, 407.879", \
          "9.87431, 15.9138, 28.1773, 53.1832, 103.683, 205.044, 407.879", \
          "9.97735, 15.9455, 28.2105, 53.1922, 103.686, 205.045, 407.879", \
          "10.7933, 16.5393, 28.542, 53.3475, 103.727, 205.046, 407.879", \
          "12.2718, 17.7671, 29.394, 53.8012, 103.934, 205.132, 407.888", \
          "14.8822, 19.9849, 30.9721, 54.7709, 104.399, 205.321, 408.012", \
          "18.9036, 23.8798, 34.0402, 56.7363, 105.428, 205.789, 408.231", \
          "22.1547, 27.2242, 36.9016, 58.7473, 106.582, 206.345, 408.522" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 12.1011, 20, 40, 80, 160, 320, 480");
          index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "9.15773, 13.8684, 23.314, 42.538, 81.6083, 160.416, 318.422", \
          "9.17104, 13.8804, 23.3205, 42.5413, 81.6096, 160.416, 318.423", \
          "9.17478, 13.8832, 23.3199, 42.5408, 81.6091, 160.416, 318.423", \
          "9.22197, 13.9177, 23.3382, 42.5486, 81.6113, 160.416, 318.422", \
          "10.0635, 14.5686, 23.7647, 42.7659, 81.6798, 160.425, 318.423", \
          "11.8525, 16.2149, 25.0925, 43.6337, 82.1293, 160.58, 318.439", \
          "14.7603, 18.9384, 27.3722, 45.3153, 83.137, 161.02, 318.634", \
          "19.0999, 23.297, 31.2803, 48.2748, 85.0217, 162.015, 319.049", \
          "22.433, 26.6763, 34.509, 50.8953, 86.7953, 163.002, 319.536" \
          );
        }
      }
    }
  }
}
