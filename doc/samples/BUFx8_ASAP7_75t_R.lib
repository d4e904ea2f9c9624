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
      capacitance : 0.331734;
      rise_capacitance : 0.329714;
      fall_capacitance : 0.331734;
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
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "15.4687, 18.8254, 24.9197, 36.6864, 60.0205, 106.582, 199.651", \
          "17.0184, 20.371, 26.4653, 38.2366, 61.571, 108.134, 201.204", \
          "17.4386, 20.7909, 26.8869, 38.6576, 61.9949, 108.558, 201.628", \
          "20.1096, 23.457, 29.553, 41.3314, 64.674, 111.242, 204.314", \
          "25.8148, 29.1697, 35.2615, 47.0416, 70.3914, 116.967, 210.044", \
          "34.2847, 37.7722, 43.9202, 55.6981, 79.0163, 125.578, 218.651", \
          "46.0274, 49.8018, 56.0703, 67.8199, 91.1191, 137.634, 230.666", \
          "61.7195, 66.1003, 72.7608, 84.5343, 107.708, 154.157, 247.135", \
          "73.0057, 77.9157, 85.074, 96.993, 120.098, 166.463, 259.396" \
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "16.7982, 19.9365, 25.3416, 35.4022, 55.1058, 94.3453, 172.746", \
          "18.3706, 21.5085, 26.9175, 36.9786, 56.6835, 95.9241, 174.326", \
          "18.8025, 21.9393, 27.3462, 37.4101, 57.1158, 96.3564, 174.758", \
          "21.5414, 24.677, 30.0872, 40.1575, 59.8675, 99.1117, 177.515", \
          "27.6795, 30.8211, 36.2394, 46.317, 66.0343, 105.283, 183.69", \
          "37.236, 40.5924, 46.1658, 56.2819, 75.9607, 115.185, 193.581", \
          "50.4124, 54.1437, 60.0446, 70.3261, 90.0265, 129.174, 207.494", \
          "68.0077, 72.3421, 78.846, 89.4906, 109.205, 148.283, 226.52", \
          "80.8431, 85.6347, 92.6733, 103.726, 123.53, 162.527, 240.695" \
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "9.91075, 15.9112, 28.1858, 53.1772, 103.683, 205.044, 407.878", \
          "9.86732, 15.8841, 28.1772, 53.1836, 103.684, 205.044, 407.88", \
          "9.91722, 15.9181, 28.1882, 53.1777, 103.683, 205.044, 407.878", \
          "9.9208, 15.9089, 28.1925, 53.1842, 103.684, 205.044, 407.879", \
          "10.3448, 16.1908, 28.3298, 53.2351, 103.693, 205.045, 407.88", \
          "11.7336, 17.2937, 29.047, 53.6008, 103.837, 205.074, 407.88", \
          "14.2761, 19.4176, 30.5465, 54.4842, 104.225, 205.243, 407.96", \
          "18.4185, 23.3103, 33.5388, 56.3741, 105.189, 205.627, 408.147", \
          "21.7825, 26.7703, 36.472, 58.3862, 106.315, 206.159, 408.38" \
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 11.3668, 20, 40, 80, 160, 320, 480");
          index_2 ("5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64");
          values ( \
          "9.12418, 13.8422, 23.3031, 42.5396, 81.6085, 160.416, 318.422", \
          "9.15417, 13.8696, 23.3135, 42.5405, 81.6103, 160.415, 318.423", \
          "9.12603, 13.8449, 23.3041, 42.5401, 81.6091, 160.416, 318.422", \
          "9.15882, 13.8765, 23.3132, 42.5412, 81.6106, 160.415, 318.422", \
          "9.48827, 14.0997, 23.4285, 42.592, 81.6244, 160.417, 318.422", \
          "11.1345, 15.5434, 24.4874, 43.208, 81.8875, 160.47, 318.424", \
          "14.0267, 18.2093, 26.7167, 44.773, 82.7453, 160.829, 318.543", \
          "18.4504, 22.5542, 30.5642, 47.6614, 84.5724, 161.709, 318.887", \
          "21.9017, 26.0963, 33.8969, 50.3244, 86.3374, 162.678, 319.301" \
          );
        }
      }
    }
  }
}
