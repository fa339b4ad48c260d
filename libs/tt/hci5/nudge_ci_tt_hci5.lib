/*
BSD 3-Clause License

Copyright 2020 Lawrence T. Clark, Vinay Vashishtha, or Arizona State
University

Redistribution and use in source and binary forms, with or without
modification, are permitted provided that the following conditions are met:

1. Redistributions of source code must retain the above copyright notice,
this list of conditions and the following disclaimer.

2. Redistributions in binary form must reproduce the above copyright
notice, this list of conditions and the following disclaimer in the
documentation and/or other materials provided with the distribution.

3. Neither the name of the copyright holder nor the names of its
contributors may be used to endorse or promote products derived from this
software without specific prior written permission.

THIS SOFTWARE IS PROVIDED BY THE COPYRIGHT HOLDERS AND CONTRIBUTORS "AS IS"
AND ANY EXPRESS OR IMPLIED WARRANTIES, INCLUDING, BUT NOT LIMITED TO, THE
IMPLIED WARRANTIES OF MERCHANTABILITY AND FITNESS FOR A PARTICULAR PURPOSE
ARE DISCLAIMED. IN NO EVENT SHALL THE COPYRIGHT HOLDER OR CONTRIBUTORS BE
LIABLE FOR ANY DIRECT, INDIRECT, INCIDENTAL, SPECIAL, EXEMPLARY, OR
CONSEQUENTIAL DAMAGES (INCLUDING, BUT NOT LIMITED TO, PROCUREMENT OF
SUBSTITUTE GOODS OR SERVICES; LOSS OF USE, DATA, OR PROFITS; OR BUSINESS
INTERRUPTION) HOWEVER CAUSED AND ON ANY THEORY OF LIABILITY, WHETHER IN
CONTRACT, STRICT LIABILITY, OR TORT (INCLUDING NEGLIGENCE OR OTHERWISE)
ARISING IN ANY WAY OUT OF THE USE OF THIS SOFTWARE, EVEN IF ADVISED OF THE
POSSIBILITY OF SUCH DAMAGE.
*/

/* nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 5%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; merged by nudge-lib (nudge char / nudge study ageing), commit a3e7634+uncommitted; generated file */

library (nudge_ci_tt_hci5) {
  comment : "nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 5%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; merged by nudge-lib (nudge char / nudge study ageing), commit a3e7634+uncommitted; generated file";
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
  operating_conditions (nudge_ci_tt_hci5) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : nudge_ci_tt_hci5;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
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
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (QN) {
      direction : output;
      max_capacitance : 46.08;
      function : "IQN";
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      output_voltage : default_VDD_VSS_output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "49.27897, 54.34921, 62.57965, 76.23908, 100.5199, 147.4623, 240.806", \
            "51.08105, 56.15136, 64.38165, 78.04101, 102.3216, 149.264, 242.6077", \
            "54.64194, 59.71258, 67.94301, 81.60225, 105.8824, 152.8246, 246.1682", \
            "60.63225, 65.7047, 73.93602, 87.59508, 111.8748, 158.817, 252.1612", \
            "69.24097, 74.31317, 82.54481, 96.20465, 120.4847, 167.4273, 260.7723", \
            "81.30709, 86.38727, 94.62162, 108.2852, 132.5652, 179.5056, 272.8525", \
            "97.83694, 102.9213, 111.1562, 124.8264, 149.1101, 196.0554, 289.4034" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.44587, 25.53287, 38.11733, 62.20195, 110.98, 210.6211, 413.038", \
            "18.43884, 25.52944, 38.11528, 62.20139, 110.9805, 210.6214, 413.0381", \
            "18.4475, 25.5323, 38.11665, 62.20177, 110.9799, 210.6213, 413.038", \
            "18.44796, 25.53502, 38.1198, 62.20509, 110.9829, 210.6225, 413.0384", \
            "18.44679, 25.53123, 38.11874, 62.20671, 110.987, 210.6252, 413.0391", \
            "18.46431, 25.55182, 38.1397, 62.22274, 110.9935, 210.626, 413.0364", \
            "18.48336, 25.57005, 38.16312, 62.24527, 111.0112, 210.6361, 413.0393" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.56568, 54.08606, 62.79632, 75.77618, 97.3707, 137.4441, 216.2255", \
            "50.38875, 55.90897, 64.61976, 77.59958, 99.19439, 139.2684, 218.0499", \
            "54.01204, 59.53303, 68.24495, 81.2268, 102.8232, 142.8981, 221.6808", \
            "60.13854, 65.6583, 74.37116, 87.35674, 108.9567, 149.0346, 227.8204", \
            "69.00682, 74.52829, 83.24294, 96.23293, 117.8383, 157.921, 236.7118", \
            "81.43643, 86.94158, 95.65104, 108.6478, 130.2633, 170.3586, 249.1566", \
            "98.71628, 104.2028, 112.9012, 125.8994, 147.5238, 187.6246, 266.4319" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.975734, 26.497962, 37.036516, 56.175837, 93.986666, 171.879647, 332.177883", \
            "19.974258, 26.504069, 37.038613, 56.176051, 93.987501, 171.879444, 332.177985", \
            "19.993252, 26.522645, 37.047967, 56.185252, 93.990534, 171.881174, 332.17829", \
            "20.014647, 26.544224, 37.067642, 56.197253, 93.996071, 171.88321, 332.178901", \
            "20.0655, 26.597072, 37.111645, 56.225824, 94.007003, 171.886263, 332.180224", \
            "20.082549, 26.61236, 37.135728, 56.243444, 94.026078, 171.900921, 332.190708", \
            "20.157108, 26.676954, 37.18314, 56.271384, 94.033335, 171.902448, 332.192031" \
          );
        }
      }
    }
    pin (CLK) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      clock : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.46976;
      rise_capacitance : 0.469731;
      fall_capacitance : 0.46976;
    }
    pin (D) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.562876;
      rise_capacitance : 0.562876;
      fall_capacitance : 0.548841;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 20, 80, 140, 200, 260, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "-3.950617, -1.061728, 2.271605, 4.716049, 8.049383, 10.938272, 14.987654", \
            "-7.283951, -4.395062, -1.061728, 1.382716, 4.938272, 7.604938, 11.876543", \
            "-14.395062, -11.061728, -7.506173, -5.061728, -1.506173, 1.160494, 5.209877", \
            "-18.839506, -15.283951, -11.283951, -8.839506, -5.283951, -2.617284, 1.654321", \
            "-22.17284, -18.395062, -14.395062, -11.950617, -7.950617, -5.283951, -1.234568", \
            "-24.938272, -21.209877, -16.987654, -14.320988, -10.395062, -7.654321, -3.333333", \
            "-27.382716, -23.654321, -19.432099, -16.765432, -12.765432, -9.876543, -5.555556" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 20, 80, 140, 200, 260, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "11.742112, 17.075446, 24.853224, 30.60631, 39.100137, 45.569273, 55.643347", \
            "7.964335, 13.297668, 21.445816, 27.272977, 35.914952, 42.482853, 52.754458", \
            "2.631001, 7.964335, 16.507545, 22.828532, 31.668038, 38.23594, 48.532236", \
            "-1.368999, 3.964335, 13.618656, 20.161866, 29.668038, 36.680384, 47.198903", \
            "-3.591221, 1.075446, 10.951989, 17.939643, 27.914952, 35.124829, 46.310014", \
            "-6.356653, -1.591221, 8.211248, 15.445816, 25.914952, 33.495199, 44.754458", \
            "-9.02332, -4.48011, 5.544582, 13.001372, 23.914952, 31.717421, 43.865569" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 20, 80, 200, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "10.041152, 6.041152, 1.81893, -0.847737, -4.847737, -7.736626, -12.699588", \
            "13.81893, 9.596708, 5.374486, 2.485597, -1.514403, -4.403292, -9.366255", \
            "23.102881, 18.1893, 13.078189, 10.041152, 5.81893, 2.707819, -2.255144", \
            "33.917695, 28.559671, 22.213992, 18.584362, 13.695473, 10.263374, 5.078189", \
            "41.621399, 35.868313, 28.979424, 25.053498, 19.497942, 15.572016, 9.99177" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 20, 80, 200, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "2.798354, -3.201646, -12.436214, -19.004115, -28.831276, -36.041152, -47.349794", \
            "6.353909, 0.798354, -8.436214, -15.004115, -24.930041, -32.386831, -43.794239", \
            "18.403292, 12.353909, 3.316872, -3.646091, -14.411523, -22.707819, -35.251029", \
            "32.72428, 26.378601, 17.045267, 10.18107, -0.880658, -9.572016, -23.843621", \
            "42.699588, 36.452675, 26.72428, 19.711934, 8.699588, -0.139918, -14.658436" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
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
    pin (Y) {
      direction : output;
      max_capacitance : 46.08;
      function : "!A";
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      output_voltage : default_VDD_VSS_output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.146911, 10.15931, 16.06168, 27.76943, 51.12419, 97.80042, 191.1347", \
            "9.0156, 12.04553, 17.97922, 29.71385, 53.08616, 99.7724, 193.112", \
            "12.1159, 15.81574, 21.83666, 33.61036, 57.01252, 103.7173, 197.0673", \
            "16.39729, 21.54544, 29.28679, 41.41175, 64.86695, 111.6066, 204.9772", \
            "22.19477, 29.47332, 40.30703, 56.18417, 80.5542, 127.3764, 220.7917", \
            "29.8217, 40.13443, 55.48721, 77.77363, 109.9579, 158.8376, 252.394", \
            "39.94629, 54.14858, 75.82245, 107.437, 152.6778, 217.4942, 315.403" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.922875, 15.24811, 28.02064, 53.57416, 104.6803, 206.8939, 411.324", \
            "9.78888, 15.72879, 28.11481, 53.57412, 104.6803, 206.894, 411.324", \
            "12.48661, 17.8364, 29.47063, 53.98869, 104.6802, 206.8943, 411.324", \
            "17.63487, 23.52423, 34.05514, 57.04539, 105.7759, 206.8942, 411.3239", \
            "25.15791, 33.00482, 45.31939, 66.56114, 112.2666, 209.383, 411.3239", \
            "36.2528, 47.13252, 63.66258, 88.91532, 131.6232, 222.7432, 416.6131", \
            "52.45351, 67.88317, 90.89618, 124.927, 176.1095, 261.7677, 443.7155" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.39488, 8.915042, 13.86613, 23.70376, 43.34091, 82.59389, 161.0888", \
            "8.20935, 10.76743, 15.74493, 25.60172, 45.25067, 84.5101, 163.0084", \
            "10.92385, 14.28598, 19.51773, 29.40487, 49.07347, 88.3444, 166.8489", \
            "14.6691, 19.34332, 26.37505, 37.01806, 56.72476, 96.01592, 174.5313", \
            "19.74041, 26.29072, 36.09739, 50.51278, 72.01499, 111.3625, 189.8987", \
            "26.41548, 35.62799, 49.42201, 69.551, 98.76735, 142.0091, 220.6381", \
            "35.03336, 47.87139, 67.2379, 95.62047, 136.4295, 195.2634, 281.9963" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.135595, 12.078091, 22.201324, 42.450906, 82.95244, 163.95727, 325.969088", \
            "8.06353, 12.697281, 22.399371, 42.45057, 82.95244, 163.95727, 325.969088", \
            "10.678644, 14.888396, 23.934083, 43.10567, 82.953804, 163.95727, 325.969088", \
            "14.87437, 20.002015, 28.646896, 46.520772, 84.570129, 164.007756, 325.969088", \
            "21.466128, 28.072564, 38.706157, 56.261297, 91.760139, 167.527546, 326.121259", \
            "31.701093, 40.601469, 54.441847, 76.1652, 111.533877, 182.277888, 333.460499", \
            "47.593657, 59.990819, 78.786802, 107.162742, 151.101588, 222.101186, 363.334029" \
          );
        }
      }
    }
    pin (A) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.615263;
      rise_capacitance : 0.615263;
      fall_capacitance : 0.615033;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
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
    pin (Y) {
      direction : output;
      max_capacitance : 23.04;
      function : "(!A) + (!B)";
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      output_voltage : default_VDD_VSS_output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.152818, 10.41596, 14.85814, 23.65578, 41.1828, 76.19003, 146.1764", \
            "10.02362, 12.30485, 16.77161, 25.59223, 43.13561, 78.15268, 148.1444", \
            "13.46312, 16.1013, 20.63365, 29.4867, 47.05729, 82.09249, 152.0949", \
            "18.36337, 21.99835, 27.90497, 37.29014, 54.91021, 89.97914, 160.0021", \
            "25.16333, 30.25429, 38.48241, 51.2147, 70.58785, 105.7471, 175.8161", \
            "34.51995, 41.64357, 53.18218, 71.02267, 97.63523, 137.1671, 207.4132", \
            "47.66476, 57.34879, 73.41189, 98.43688, 135.8099, 190.3513, 270.3141" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.902253, 14.65819, 24.2321, 43.40033, 81.72652, 158.3624, 311.6076", \
            "10.62003, 15.1169, 24.39052, 43.40116, 81.7264, 158.3623, 311.6076", \
            "13.06128, 17.16324, 25.86738, 44.08361, 81.75461, 158.3626, 311.6077", \
            "18.20492, 22.65495, 30.62083, 47.60411, 83.59129, 158.5248, 311.6074", \
            "25.84427, 31.76038, 41.49649, 57.70901, 91.21848, 162.663, 312.0628", \
            "36.9984, 45.18807, 58.35456, 78.97466, 111.9575, 178.5081, 320.82", \
            "53.194, 64.72767, 83.02351, 111.153, 153.7742, 220.4563, 353.0991" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.60672, 9.855249, 14.295803, 23.123096, 40.741578, 75.956557, 146.37481", \
            "8.961414, 11.236171, 15.701083, 24.547583, 42.178677, 77.400781, 147.82283", \
            "11.009329, 13.663401, 18.386139, 27.26686, 44.92223, 80.159093, 150.589193", \
            "14.069419, 17.352574, 22.932928, 32.598924, 50.345739, 85.61661, 156.065429", \
            "18.141341, 22.616075, 29.792589, 41.400323, 60.965917, 96.489564, 166.988992", \
            "22.908723, 29.27486, 39.282057, 54.525383, 78.307722, 117.708981, 188.777896", \
            "27.933004, 37.002122, 51.16778, 72.444055, 103.954827, 152.131163, 231.212231" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.591201, 13.125946, 22.230853, 40.458295, 76.916835, 149.834138, 295.670292", \
            "9.063129, 13.464102, 22.390393, 40.4614, 76.916845, 149.834037, 295.670292", \
            "10.618895, 14.707236, 23.33522, 41.030338, 77.019721, 149.833731, 295.670394", \
            "13.425159, 17.946053, 26.342757, 43.252162, 78.348345, 150.146115, 295.67019", \
            "18.575157, 23.694965, 32.910494, 49.899312, 83.252223, 153.033605, 296.385854", \
            "27.674648, 33.845243, 44.479172, 63.128603, 97.030511, 163.367517, 302.439221", \
            "43.430513, 51.086951, 64.206414, 86.124709, 123.693846, 191.385065, 323.65822" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.425717, 9.781946, 14.3005, 23.14359, 40.69348, 75.71109, 145.702", \
            "9.226045, 11.59017, 16.15426, 25.04939, 42.63714, 77.6775, 147.6808", \
            "12.26359, 15.20864, 19.92319, 28.87521, 46.51993, 81.59986, 151.6263", \
            "16.45571, 20.52454, 26.88012, 36.57582, 54.29916, 89.44323, 159.5116", \
            "22.24746, 27.93287, 36.80031, 50.09856, 69.86765, 105.1348, 175.2803", \
            "30.14796, 38.1037, 50.54031, 69.18812, 96.45698, 136.4414, 206.7994", \
            "41.22759, 52.06685, 69.33026, 95.54197, 133.8634, 189.1319, 269.583" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.470824, 13.24804, 22.82261, 41.97395, 80.274, 156.8763, 310.0827", \
            "9.227032, 13.65785, 22.91621, 41.97421, 80.27396, 156.8764, 310.0827", \
            "11.90152, 15.81136, 24.38477, 42.56816, 80.27531, 156.8767, 310.0827", \
            "16.96596, 21.50257, 29.26022, 46.07496, 82.02881, 157.0048, 310.0825", \
            "24.22349, 30.3509, 40.24541, 56.32806, 89.64485, 161.0533, 310.4987", \
            "34.85162, 43.37709, 56.85292, 77.65742, 110.5514, 176.8892, 319.1644", \
            "50.44002, 62.44632, 81.19326, 109.6428, 152.4318, 219.0292, 351.4384" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "7.419007, 9.722478, 14.204765, 23.057942, 40.691347, 75.91399, 146.336233", \
            "9.08134, 11.412537, 15.931996, 24.819578, 42.474826, 77.710406, 148.139387", \
            "11.64626, 14.64936, 19.443043, 28.369822, 46.058029, 81.314608, 151.755671", \
            "15.042114, 19.125966, 25.571722, 35.520207, 53.252722, 88.537679, 158.996483", \
            "19.460458, 25.055906, 33.874772, 47.318221, 67.673244, 103.020831, 173.498262", \
            "24.985541, 32.628595, 44.779993, 63.226288, 90.752826, 131.92708, 202.557701", \
            "31.549064, 41.971693, 58.548407, 84.021579, 121.848551, 177.58928, 260.426589" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.566326, 13.118098, 22.232542, 40.457328, 76.916815, 149.833833, 295.67019", \
            "9.419067, 13.632275, 22.397569, 40.459496, 76.916041, 149.833731, 295.670292", \
            "12.03988, 15.811898, 23.980793, 41.214887, 76.95583, 149.834037, 295.670089", \
            "15.961148, 20.751411, 28.772379, 44.874166, 78.95584, 150.055728, 295.67019", \
            "22.134247, 28.020754, 37.984732, 54.766567, 86.778924, 154.495061, 296.277654", \
            "31.911354, 39.583386, 52.08258, 72.568724, 106.717221, 170.65393, 305.609067", \
            "47.428691, 57.627725, 74.157556, 100.159429, 141.802747, 210.568836, 338.437165" \
          );
        }
      }
    }
    pin (A) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.48897;
      rise_capacitance : 0.48897;
      fall_capacitance : 0.480273;
    }
    pin (B) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.515323;
      rise_capacitance : 0.515174;
      fall_capacitance : 0.515323;
    }
  }
}
