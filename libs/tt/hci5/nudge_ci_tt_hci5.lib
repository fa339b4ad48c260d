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

/* nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 5%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; merged by nudge-lib (nudge char / nudge study ageing), commit f65d5d7+uncommitted; generated file */

library (nudge_ci_tt_hci5) {
  comment : "nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 5%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; merged by nudge-lib (nudge char / nudge study ageing), commit f65d5d7+uncommitted; generated file";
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
            "48.584999, 54.121979, 62.852103, 75.861935, 97.518207, 137.722983, 216.776895", \
            "50.408068, 55.944889, 64.675546, 77.685335, 99.341899, 139.547286, 218.601296", \
            "54.031361, 59.568954, 68.300744, 81.312566, 102.970717, 143.176991, 222.232204", \
            "60.157857, 65.694219, 74.426962, 87.442528, 109.104237, 149.313509, 228.371826", \
            "69.026143, 74.564219, 83.298756, 96.318745, 117.985868, 158.199937, 237.263261", \
            "81.455695, 86.977427, 95.706839, 108.733658, 130.41093, 170.637604, 249.708111", \
            "98.73548, 104.238547, 112.95695, 125.985275, 147.671478, 187.903641, 266.983476" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.731819, 26.232635, 36.720767, 55.813679, 93.586931, 171.436893, 331.594164", \
            "19.730493, 26.238778, 36.722729, 55.813851, 93.587759, 171.436672, 331.594274", \
            "19.749146, 26.256969, 36.731717, 55.822854, 93.590597, 171.438336, 331.594527", \
            "19.770169, 26.278163, 36.750963, 55.834442, 93.595877, 171.440251, 331.595081", \
            "19.820162, 26.330078, 36.793916, 55.862079, 93.606189, 171.44307, 331.596324", \
            "19.836883, 26.345107, 36.817733, 55.879256, 93.624937, 171.457351, 331.606487", \
            "19.90997, 26.408256, 36.863831, 55.906168, 93.631584, 171.458725, 331.607781" \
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
            "-22.17284, -18.395062, -14.395062, -11.839506, -8.145061, -5.283951, -1.234568", \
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
            "2.742112, 7.964335, 16.507545, 22.828532, 31.668038, 38.23594, 48.532236", \
            "-1.368999, 3.964335, 13.618656, 20.161866, 29.668038, 36.680384, 47.198903", \
            "-3.591221, 1.075446, 10.951989, 17.939643, 27.914952, 35.124829, 46.310014", \
            "-6.356653, -1.591221, 8.211248, 15.445816, 25.914952, 33.495199, 44.754458", \
            "-9.27332, -4.48011, 5.544582, 13.001372, 23.914952, 31.717421, 43.865569" \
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
            "18.403292, 12.353909, 3.316872, -3.423869, -14.411523, -22.707819, -35.251029", \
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
            "6.405469, 8.934445, 13.902803, 23.77481, 43.480619, 82.870501, 161.63946", \
            "8.217331, 10.784529, 15.779861, 25.671251, 45.388904, 84.78545, 163.558061", \
            "10.930541, 14.298783, 19.547714, 29.470883, 49.20857, 88.616881, 167.396383", \
            "14.675368, 19.354352, 26.397678, 37.073692, 56.85285, 96.282404, 175.072984", \
            "19.746731, 26.301273, 36.117182, 50.555189, 72.12184, 111.614844, 190.427995", \
            "26.42216, 35.638866, 49.441106, 69.588376, 98.849396, 142.21834, 221.138933", \
            "35.040503, 47.882924, 67.257711, 95.656834, 136.502179, 195.424741, 282.41047" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.127784, 12.066388, 22.177204, 42.400575, 82.849407, 163.748856, 325.550015", \
            "8.03528, 12.672343, 22.370063, 42.399973, 82.849411, 163.748972, 325.549798", \
            "10.587413, 14.814296, 23.872749, 43.040134, 82.849975, 163.748835, 325.550155", \
            "14.695262, 19.807816, 28.478209, 46.384542, 84.430968, 163.796855, 325.55007", \
            "21.158775, 27.712601, 38.306043, 55.900961, 91.473088, 167.240868, 325.69609", \
            "31.202013, 39.998422, 53.721264, 75.35226, 110.789025, 181.6882, 332.878833", \
            "46.804759, 59.027577, 77.60171, 105.724564, 149.465191, 220.585381, 362.13833" \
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
            "7.526192, 9.772859, 14.210687, 23.033577, 40.643742, 75.842642, 146.229505", \
            "8.842135, 11.111308, 15.573033, 24.414718, 42.037243, 77.242843, 147.633218", \
            "10.839097, 13.472647, 18.175643, 27.049708, 44.696065, 79.91627, 150.314527", \
            "13.83458, 17.075515, 22.603911, 32.221274, 49.951319, 85.204859, 155.620849", \
            "17.830787, 22.2342, 29.309401, 40.797504, 60.255647, 95.740857, 166.206115", \
            "22.513265, 28.772051, 38.615596, 53.634216, 77.158562, 116.333579, 187.320653", \
            "27.449286, 36.362607, 50.287629, 71.212331, 102.249647, 149.889746, 228.506521" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.673724, 13.259356, 22.462833, 40.881667, 77.719828, 151.396243, 298.75067", \
            "9.120483, 13.576701, 22.608626, 40.8804, 77.719877, 151.39621, 298.750988", \
            "10.617854, 14.762669, 23.505251, 41.41578, 77.810975, 151.395859, 298.751035", \
            "13.345483, 17.897263, 26.387864, 43.533584, 79.067462, 151.681554, 298.75065", \
            "18.375584, 23.500548, 32.764851, 49.923473, 83.753484, 154.419118, 299.409529", \
            "27.289147, 33.429141, 44.053593, 62.786092, 97.018399, 164.306284, 305.156779", \
            "42.743751, 50.326623, 63.361966, 85.23822, 122.957585, 191.301059, 325.471631" \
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
            "7.360395, 9.661162, 14.140114, 22.988473, 40.613428, 75.820542, 146.210643", \
            "8.997408, 11.322047, 15.837784, 24.720054, 42.366451, 77.585598, 147.981814", \
            "11.53909, 14.519398, 19.287856, 28.209448, 45.888621, 81.128523, 151.537199", \
            "14.903097, 18.954038, 25.351916, 35.235152, 52.959932, 88.228465, 158.65507", \
            "19.278206, 24.825753, 33.57558, 46.919535, 67.136331, 102.463107, 172.909263", \
            "24.745537, 32.321634, 44.371461, 62.673045, 89.996359, 130.89076, 201.469991", \
            "31.236854, 41.562382, 57.993745, 83.257178, 120.787018, 176.117586, 258.391614" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.648938, 13.249042, 22.462524, 40.879159, 77.718211, 151.394343, 298.748978", \
            "9.480577, 13.746431, 22.613395, 40.875133, 77.717406, 151.394325, 298.749304", \
            "12.045573, 15.876366, 24.154839, 41.59632, 77.742282, 151.394581, 298.749054", \
            "15.908605, 20.72418, 28.839839, 45.16501, 79.6669, 151.581694, 298.749052", \
            "21.994093, 27.887147, 37.894822, 54.838555, 87.301298, 155.86444, 299.282427", \
            "31.633207, 39.284789, 51.788707, 72.353638, 106.798781, 171.638271, 308.294446", \
            "46.922366, 57.073779, 73.550148, 99.543995, 141.332572, 210.672367, 340.344917" \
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
