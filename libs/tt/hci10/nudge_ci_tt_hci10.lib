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

/* nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 10%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_ci_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f57cb20; generated file */

library (nudge_ci_tt_hci10) {
  comment : "nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 10%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_ci_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f57cb20; generated file";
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
  operating_conditions (nudge_ci_tt_hci10) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : nudge_ci_tt_hci10;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (constraint_template_7x7_6x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 20, 80, 200, 260, 320");
    index_2 ("5, 20, 50, 80, 140, 200, 320");
  }
  lu_table_template (constraint_template_7x7_5x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 20, 80, 200, 320");
    index_2 ("5, 20, 50, 80, 140, 200, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (mpw_constraint_template_7x7_8) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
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
  lu_table_template (delay_template_7x7_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_9x10_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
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
        cell_rise (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "44.47626, 49.33209, 54.39673, 62.61946, 76.34217, 100.6207, 147.5081, 240.8432", \
            "46.2719, 51.12778, 56.19247, 64.41514, 78.13836, 102.4165, 149.3016, 242.638", \
            "49.83768, 54.69354, 59.75867, 67.98109, 81.70445, 105.9821, 152.87, 246.2048", \
            "55.81297, 60.66768, 65.73541, 73.95938, 87.67564, 111.9628, 158.8419, 252.1788", \
            "64.41055, 69.26144, 74.33337, 82.56068, 96.28379, 120.5716, 167.4553, 260.792", \
            "76.42831, 81.30473, 86.37945, 94.60621, 108.3069, 132.5767, 179.4818, 272.8298", \
            "92.95857, 97.81685, 102.8983, 111.1282, 124.8492, 149.1358, 196.0247, 289.3708" \
          );
        }
        rise_transition (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.42905, 18.5572, 25.59474, 38.41646, 62.43662, 111.088, 210.6074, 412.9463", \
            "12.42846, 18.55727, 25.59453, 38.41584, 62.44119, 111.0866, 210.6207, 412.9474", \
            "12.43921, 18.56546, 25.59926, 38.30777, 62.44093, 111.0879, 210.621, 412.9422", \
            "12.47943, 18.56442, 25.62993, 38.40405, 62.37688, 111.1071, 210.6035, 412.9476", \
            "12.43692, 18.54378, 25.68268, 38.42616, 62.42463, 111.0581, 210.589, 412.9488", \
            "12.47979, 18.56892, 25.65596, 38.34671, 62.35831, 111.0219, 210.5867, 412.9522", \
            "12.4356, 18.5798, 25.62357, 38.4613, 62.40422, 111.1469, 210.6066, 412.9433" \
          );
        }
        cell_fall (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.22702, 48.634066, 54.181362, 62.920282, 76.022383, 97.78622, 138.061801, 217.39535", \
            "45.051009, 50.453502, 56.001126, 64.740533, 77.841275, 99.607098, 139.886628, 219.21589", \
            "48.663482, 54.067444, 59.619613, 68.360571, 81.462581, 103.229945, 143.510442, 222.841414", \
            "54.783327, 60.19748, 65.739784, 74.482628, 87.588881, 109.360082, 149.640851, 228.974655", \
            "63.62975, 69.036827, 74.587783, 83.346207, 96.452212, 118.224414, 158.514649, 237.8516", \
            "76.028301, 81.427366, 86.956197, 95.695622, 108.791985, 130.558544, 170.884621, 250.235097", \
            "93.354756, 98.722355, 104.238049, 112.980958, 126.096172, 147.865781, 188.194566, 267.553112" \
          );
        }
        fall_transition (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.203536, 20.113696, 26.613069, 37.310991, 56.64931, 95.124478, 174.181553, 336.910049", \
            "14.197956, 20.101181, 26.621188, 37.311938, 56.667773, 95.130675, 174.188207, 336.912478", \
            "14.233261, 20.114521, 26.63786, 37.32465, 56.673976, 95.13842, 174.187315, 336.91027", \
            "14.235703, 20.168013, 26.664962, 37.366227, 56.69318, 95.155648, 174.149036, 336.898942", \
            "14.230918, 20.079671, 26.671028, 37.319391, 56.715893, 95.147074, 174.186683, 336.90355", \
            "14.286448, 20.214025, 26.724021, 37.326735, 56.701416, 95.133301, 174.141101, 336.909035", \
            "14.352879, 20.276556, 26.826134, 37.437821, 56.796406, 95.124117, 174.162712, 336.906671" \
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
      capacitance : 0.329662;
      rise_capacitance : 0.328522;
      rise_capacitance_range (0.327758, 0.328522);
      fall_capacitance : 0.329662;
      fall_capacitance_range (0.329486, 0.329662);
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7_8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "38.679013, 38.901235, 40.012346, 44.012346, 53.320987, 71.45679, 86.419753, 98.765432" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7_8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "19.469136, 20.691358, 25.135802, 33.82716, 46.024691, 62.518519, 74.469136, 84.296296" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7_8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "28.814815, 29.037037, 30.148148, 34.925926, 46.82716, 64.703704, 77.802469, 88.271605" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7_8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "26.209876, 26.54321, 28.765432, 36.54321, 48.259259, 64.592593, 76.555555, 86.45679" \
          );
        }
      }
    }
    pin (D) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.425894;
      rise_capacitance : 0.425894;
      rise_capacitance_range (0.420041, 0.425894);
      fall_capacitance : 0.422178;
      fall_capacitance_range (0.415811, 0.422178);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7_6x7) {
          index_1 ("5, 20, 80, 200, 260, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "-3.950617, -1.061728, 2.271605, 4.716049, 8.049383, 10.716049, 14.938272", \
            "-7.283951, -4.395062, -1.061728, 1.382716, 4.938272, 7.604938, 11.82716", \
            "-14.395062, -11.061728, -7.506173, -5.061728, -1.506173, 1.160494, 5.160494", \
            "-22.17284, -18.395062, -14.395062, -11.839506, -8.17284, -5.283951, -1.283951", \
            "-24.938272, -21.111111, -17.111111, -14.37037, -10.617284, -7.703704, -3.382716", \
            "-27.271605, -23.444445, -19.333333, -16.814815, -12.814815, -9.925926, -5.604938" \
          );
        }
        fall_constraint (constraint_template_7x7_6x7) {
          index_1 ("5, 20, 80, 200, 260, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "11.853223, 17.075446, 25.075446, 30.717421, 39.161865, 45.631001, 55.60631", \
            "8.186557, 13.51989, 21.631001, 27.384088, 35.97668, 42.593964, 52.828532", \
            "2.964335, 8.186557, 16.816186, 22.939643, 31.779149, 38.445816, 48.60631", \
            "-3.035665, 1.742112, 11.371742, 18.384088, 28.211248, 35.556927, 46.384088", \
            "-5.270233, -0.748628, 8.766804, 16.001371, 26.43347, 34.087791, 45.272977", \
            "-7.381345, -3.10974, 6.322359, 13.779149, 24.692729, 32.643347, 44.272977" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7_5x7) {
          index_1 ("5, 20, 80, 200, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "10.537723, 6.093278, 1.871056, -0.79561, -4.79561, -7.684499, -12.59808", \
            "14.204389, 9.648834, 5.426612, 2.648834, -1.351166, -4.573388, -9.264746", \
            "23.636488, 18.451303, 13.229081, 10.093278, 5.871056, 2.759945, -2.153635", \
            "34.562414, 28.982167, 22.475994, 18.747599, 13.747599, 10.315501, 5.179698", \
            "42.11797, 36.229081, 29.340192, 25.266118, 19.821674, 15.784636, 10.105624" \
          );
        }
        fall_constraint (constraint_template_7x7_5x7) {
          index_1 ("5, 20, 80, 200, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "3.020576, -2.757202, -12.226338, -18.794239, -28.522634, -35.831276, -47.090535", \
            "6.798354, 1.020576, -8.102881, -14.794239, -24.670782, -32.127572, -43.53498", \
            "18.736625, 12.687243, 3.55144, -3.386831, -14.090535, -22.497942, -35.102881", \
            "32.860082, 26.711934, 17.329218, 10.390946, -0.572017, -9.300412, -23.485597", \
            "42.786008, 36.588477, 27.00823, 20.020576, 9.119341, 0.18107, -14.288066" \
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
        cell_rise (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "4.782262, 7.146974, 10.15937, 16.06194, 27.76983, 39.45103, 51.12464, 74.46479, 97.80083, 191.1348", \
            "6.281019, 9.015598, 12.04558, 17.97933, 29.71426, 41.40682, 53.08663, 76.43336, 99.77285, 193.1121", \
            "8.299646, 12.1159, 15.81583, 21.83677, 33.6106, 45.32192, 57.01298, 80.3716, 103.7177, 197.0674", \
            "11.02604, 16.39735, 21.5455, 29.28689, 41.4119, 53.15677, 64.86759, 88.24872, 111.6071, 204.9774", \
            "14.60201, 22.19525, 29.47364, 40.30735, 56.18508, 68.78897, 80.55511, 103.9906, 127.377, 220.7919", \
            "17.21604, 26.40272, 35.34774, 48.63177, 67.94429, 83.07259, 96.07903, 119.6962, 143.125, 236.5983", \
            "19.34638, 29.82179, 40.13486, 55.48791, 77.77406, 95.1446, 109.958, 135.3403, 158.8379, 252.3941", \
            "22.83072, 35.39894, 47.84955, 66.70892, 94.04795, 115.2278, 133.2302, 163.7269, 189.8758, 283.94", \
            "25.68098, 39.9473, 54.14967, 75.82346, 107.4375, 131.9701, 152.678, 187.7023, 217.494, 315.4028" \
          );
        }
        rise_transition (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "4.4121, 8.922914, 15.24816, 28.02081, 53.57449, 79.12657, 104.6811, 155.787, 206.8937, 411.324", \
            "5.783584, 9.788881, 15.72885, 28.11492, 53.57448, 79.12673, 104.6811, 155.7871, 206.8938, 411.3241", \
            "8.301574, 12.48621, 17.83649, 29.47073, 53.9889, 79.1741, 104.681, 155.7873, 206.894, 411.3241", \
            "11.89006, 17.6349, 23.52399, 34.05498, 57.04549, 81.14136, 105.7768, 155.9758, 206.8939, 411.3239", \
            "17.19018, 25.15808, 33.00484, 45.3188, 66.5618, 89.00766, 112.2681, 160.2536, 209.383, 411.324", \
            "21.33323, 31.12189, 40.6072, 55.13983, 77.74896, 99.08763, 121.324, 167.5029, 215.1761, 412.8249", \
            "24.93153, 36.25199, 47.13228, 63.65436, 88.90655, 110.1604, 131.6214, 176.3653, 222.7426, 416.6131", \
            "31.25603, 44.93864, 58.31173, 78.3057, 108.2057, 132.5064, 154.0289, 196.6921, 241.0634, 428.4182", \
            "36.82754, 52.44946, 67.8752, 90.88334, 124.9184, 152.1988, 176.1059, 218.8761, 261.7669, 443.7157" \
          );
        }
        cell_fall (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "4.40971, 6.418141, 8.956282, 13.942884, 23.851049, 33.742329, 43.628803, 63.397091, 83.162145, 162.218288", \
            "5.701311, 8.226855, 10.804047, 15.818074, 25.74597, 35.645165, 45.535722, 65.308121, 85.075774, 164.135694", \
            "7.45087, 10.938257, 14.313295, 19.580833, 29.54182, 39.454425, 49.352399, 69.132845, 88.904831, 167.971548", \
            "9.828732, 14.68259, 19.366579, 26.422253, 37.13376, 47.077067, 56.989485, 76.784393, 96.563821, 175.641943", \
            "12.955453, 19.754292, 26.313299, 36.138791, 50.601183, 62.10332, 72.23656, 92.082853, 111.881781, 190.985002", \
            "15.189581, 23.434574, 31.465844, 43.433113, 60.962402, 74.769184, 86.646934, 107.33774, 127.183331, 206.327394", \
            "16.974182, 26.42905, 35.65047, 49.461825, 69.628054, 85.406193, 98.935063, 122.115472, 142.43934, 221.665833", \
            "19.766801, 31.223314, 42.406379, 59.300901, 83.896123, 103.104406, 119.4313, 147.264006, 171.15035, 252.30622", \
            "21.928612, 35.04934, 47.8961, 67.279404, 95.69474, 117.780374, 136.577231, 168.379229, 195.591142, 282.845126" \
          );
        }
        fall_transition (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "3.685437, 7.262854, 12.28711, 22.568869, 43.132737, 63.696139, 84.262399, 125.392661, 166.522221, 331.046268", \
            "4.960696, 8.166539, 12.890696, 22.760016, 43.131994, 63.696376, 84.262403, 125.392625, 166.522351, 331.046184", \
            "6.881601, 10.69969, 15.022493, 24.257476, 43.768413, 63.864543, 84.26255, 125.392569, 166.522317, 331.046262", \
            "9.922554, 14.79158, 19.982972, 28.837934, 47.101652, 66.232881, 85.836275, 125.870263, 166.56878, 331.046192", \
            "14.716797, 21.239056, 27.861624, 38.607062, 56.563965, 74.427909, 92.855815, 130.925141, 169.99839, 331.189427", \
            "18.668156, 26.577231, 34.375524, 46.761759, 66.738811, 84.303819, 102.029509, 138.625051, 176.405717, 333.703808", \
            "22.217058, 31.2603, 40.122411, 53.974735, 75.8956, 94.605655, 112.052675, 147.671428, 184.398361, 338.342078", \
            "28.526459, 39.493272, 50.251777, 66.616776, 91.973502, 113.205587, 132.318409, 167.556673, 202.93436, 351.363657", \
            "34.189142, 46.847845, 59.122031, 77.795649, 106.180197, 129.585792, 150.518378, 188.101919, 223.062435, 367.508419" \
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
      capacitance : 0.438517;
      rise_capacitance : 0.431985;
      rise_capacitance_range (0.431985, 0.431985);
      fall_capacitance : 0.438517;
      fall_capacitance_range (0.438517, 0.438517);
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
        cell_rise (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.993284, 8.15282, 10.41596, 14.85814, 23.65577, 32.42435, 41.1828, 58.68933, 76.18992, 146.1761", \
            "8.853637, 10.02361, 12.30483, 16.77161, 25.59222, 34.37122, 43.13561, 60.64856, 78.15258, 148.1442", \
            "11.92816, 13.46313, 16.1013, 20.63364, 29.48669, 38.28239, 47.05728, 64.58194, 82.09244, 152.0946", \
            "16.23639, 18.36338, 21.99836, 27.90498, 37.29014, 46.11671, 54.91029, 72.45646, 89.97914, 160.0019", \
            "22.19707, 25.16335, 30.2543, 38.48239, 51.21464, 61.52336, 70.58781, 88.19469, 105.7472, 175.816", \
            "26.66193, 30.27807, 36.47293, 46.51241, 61.9862, 74.43814, 85.20671, 103.8786, 121.4849, 191.6219", \
            "30.39669, 34.51996, 41.64357, 53.18215, 71.02267, 85.30437, 97.63493, 118.7917, 137.167, 207.4133", \
            "36.71224, 41.61828, 50.17895, 64.24692, 85.98392, 103.4347, 118.3971, 144.0004, 165.9558, 238.929", \
            "42.0979, 47.66499, 57.34897, 73.41183, 98.43673, 118.5293, 135.8096, 165.1842, 190.3508, 270.3136" \
          );
        }
        rise_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.568625, 9.902252, 14.65819, 24.2321, 43.40033, 62.5642, 81.72652, 120.0466, 158.3626, 311.6078", \
            "8.434077, 10.62003, 15.11688, 24.39052, 43.40116, 62.56432, 81.7264, 120.0465, 158.3625, 311.6078", \
            "11.11425, 13.06129, 17.16324, 25.86737, 44.0836, 62.79063, 81.7546, 120.0466, 158.3629, 311.6078", \
            "15.64475, 18.20489, 22.65493, 30.62083, 47.6041, 65.38601, 83.59137, 120.7548, 158.525, 311.6076", \
            "22.35371, 25.84424, 31.76036, 41.49653, 57.70895, 74.17077, 91.21845, 126.4623, 162.6631, 312.063", \
            "27.63008, 31.84684, 39.00894, 50.55281, 68.90375, 84.83217, 101.0892, 134.8604, 169.7806, 315.3887", \
            "32.137, 36.99837, 45.18808, 58.35463, 78.9747, 96.12012, 111.9579, 144.6309, 178.5081, 320.8203", \
            "39.77525, 45.73629, 55.72844, 71.6656, 96.27265, 116.3856, 134.1254, 166.2094, 198.5666, 335.3921", \
            "46.36185, 53.19337, 64.72708, 83.02366, 111.1533, 133.8849, 153.7754, 188.674, 220.4579, 353.0991" \
          );
        }
        cell_fall (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.416177, 7.582029, 9.866651, 14.380478, 23.355436, 32.314946, 41.269752, 59.174516, 77.076276, 148.678294", \
            "7.630179, 8.882829, 11.187203, 15.724891, 24.718462, 33.685956, 42.644966, 60.5544, 78.458934, 150.06458", \
            "9.39433, 10.864178, 13.52477, 18.29236, 27.317563, 36.299895, 45.267788, 63.186366, 81.095914, 152.709353", \
            "11.97338, 13.848036, 17.105297, 22.681401, 32.422606, 41.463986, 50.451474, 68.391499, 86.312435, 157.944232", \
            "15.201823, 17.839386, 22.25034, 29.351602, 40.92751, 51.107081, 60.627122, 78.750507, 96.705026, 168.385433", \
            "17.256793, 20.518445, 25.923076, 34.480859, 47.83396, 59.161057, 69.548099, 88.834937, 107.050478, 178.808996", \
            "18.709112, 22.520505, 28.783527, 38.639809, 53.703561, 66.174755, 77.394013, 97.929797, 117.045167, 189.212696", \
            "20.69949, 25.399873, 33.131839, 45.178878, 63.417963, 78.037504, 90.914479, 113.863242, 134.774307, 209.939827", \
            "22.039335, 27.456907, 36.373532, 50.306278, 71.253619, 87.949432, 102.374214, 127.697817, 150.336442, 229.89842" \
          );
        }
        fall_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.583447, 8.91646, 13.634075, 23.098895, 42.03534, 60.970795, 79.905781, 117.77571, 155.646945, 307.130845", \
            "7.089599, 9.346805, 13.937043, 23.234292, 42.030052, 60.970286, 79.905854, 117.775825, 155.646822, 307.131137", \
            "8.552391, 10.812539, 15.088441, 24.100128, 42.542894, 61.205563, 79.987628, 117.774, 155.64642, 307.131204", \
            "11.045225, 13.510387, 18.174559, 26.912406, 44.597288, 62.781081, 81.197399, 118.409332, 155.912093, 307.130721", \
            "15.6579, 18.509395, 23.731504, 33.211846, 50.846947, 68.060129, 85.75486, 121.875057, 158.554084, 307.74816", \
            "19.893333, 23.103286, 28.830366, 39.005442, 57.380589, 74.789282, 91.865351, 126.961427, 162.859725, 309.984915", \
            "23.893235, 27.394925, 33.612217, 44.422301, 63.575923, 81.445989, 98.750121, 133.028136, 168.182214, 313.301916", \
            "31.487982, 35.40454, 42.386287, 54.471129, 75.167254, 94.002523, 111.984107, 146.694206, 180.770494, 322.198633", \
            "38.485566, 42.821544, 50.46831, 63.653044, 85.885338, 105.729771, 124.431296, 160.125155, 194.648732, 333.096372" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.181781, 7.425712, 9.781936, 14.3005, 23.14359, 31.92762, 40.69346, 58.20711, 75.71108, 145.702", \
            "7.956977, 9.226033, 11.59017, 16.15428, 25.04939, 33.85756, 42.63714, 60.16566, 77.67751, 147.6808", \
            "10.46544, 12.26351, 15.20876, 19.92319, 28.87524, 37.71833, 46.51996, 64.07389, 81.59988, 151.6264", \
            "13.96719, 16.4557, 20.52466, 26.88024, 36.57611, 45.46564, 54.29944, 71.89351, 89.44347, 159.5118", \
            "18.77077, 22.24758, 27.93294, 36.8004, 50.09873, 60.67744, 69.86787, 87.54094, 105.135, 175.2805", \
            "22.35974, 26.5604, 33.50608, 44.30401, 60.48057, 73.28241, 84.26166, 103.1554, 120.8108, 191.0452", \
            "25.38496, 30.14813, 38.10383, 50.54035, 69.18818, 83.87191, 96.45712, 117.9128, 136.4416, 206.7996", \
            "30.44877, 36.16422, 45.69155, 60.83674, 83.57218, 101.5316, 116.8091, 142.7969, 164.9804, 238.2517", \
            "34.748, 41.22776, 52.06703, 69.33039, 95.54203, 116.2076, 133.8634, 163.6903, 189.132, 269.5831" \
          );
        }
        rise_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.13347, 8.470824, 13.24804, 22.82261, 41.97395, 61.12436, 80.274, 118.5752, 156.8767, 310.0825", \
            "7.151516, 9.227016, 13.65785, 22.91621, 41.97421, 61.12424, 80.27396, 118.5752, 156.8768, 310.0826", \
            "10.06327, 11.90146, 15.81147, 24.38478, 42.56818, 61.29214, 80.27531, 118.5756, 156.8771, 310.0826", \
            "14.27698, 16.96595, 21.50266, 29.26029, 46.07524, 63.82534, 82.02894, 119.2136, 157.0051, 310.0823", \
            "20.51261, 24.22357, 30.35089, 40.2455, 56.3282, 72.65623, 89.64508, 124.8541, 161.0539, 310.4986", \
            "25.44545, 29.93428, 37.38384, 49.16683, 67.65514, 83.43645, 99.58402, 133.261, 168.149, 313.7667", \
            "29.64867, 34.85174, 43.37716, 56.85294, 77.65747, 94.85991, 110.5515, 143.0766, 176.8898, 319.1645", \
            "36.88096, 43.21098, 53.65916, 69.96212, 94.84065, 115.0479, 132.8318, 164.7898, 197.026, 333.7151", \
            "43.28065, 50.44005, 62.44646, 81.19325, 109.6428, 132.4823, 152.4318, 187.3782, 219.0296, 351.4385" \
          );
        }
        cell_fall (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.21547, 7.437391, 9.776247, 14.331236, 23.331582, 32.300726, 41.260625, 59.170206, 77.074446, 148.679358", \
            "7.76379, 9.07602, 11.437413, 16.029483, 25.063823, 34.046709, 43.014419, 60.932383, 78.841471, 150.454389", \
            "9.821016, 11.639787, 14.649748, 19.479764, 28.554284, 37.558245, 46.537896, 64.46965, 82.385977, 154.010675", \
            "12.567177, 15.032727, 19.121243, 25.583421, 35.58033, 44.615319, 53.611415, 71.561785, 89.489042, 161.131952", \
            "16.065258, 19.443624, 25.039723, 33.873829, 47.352668, 58.244794, 67.789336, 85.784031, 103.727068, 175.391189", \
            "18.492389, 22.519347, 29.259155, 39.885952, 56.087053, 69.095858, 80.375743, 99.980843, 117.979789, 189.66932", \
            "20.364699, 24.951268, 32.593713, 44.752507, 63.230281, 78.022808, 90.831605, 112.91281, 132.170501, 203.958934", \
            "23.18704, 28.66777, 37.834577, 52.4189, 74.716348, 92.550547, 107.921052, 134.295597, 157.082539, 232.534319", \
            "25.246958, 31.490357, 41.899409, 58.472088, 83.969054, 104.302216, 121.861299, 151.883217, 177.756095, 260.92434" \
          );
        }
        fall_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.611935, 8.901607, 13.631794, 23.107741, 42.041926, 60.978046, 79.913281, 117.78347, 155.654334, 307.13777", \
            "7.628473, 9.726834, 14.121027, 23.247047, 42.032573, 60.977691, 79.91252, 117.783872, 155.654175, 307.138081", \
            "10.152772, 12.279365, 16.239279, 24.773976, 42.732274, 61.196707, 79.924009, 117.783271, 155.65446, 307.137819", \
            "13.402471, 16.151612, 21.078562, 29.436117, 46.273823, 63.82453, 81.807897, 118.504688, 155.812776, 307.137653", \
            "18.816218, 22.258346, 28.261046, 38.490696, 55.901848, 72.452945, 89.389266, 124.237313, 160.015505, 307.611192", \
            "23.313147, 27.404738, 34.302078, 45.859684, 65.261335, 82.354695, 98.861196, 132.533487, 167.100366, 311.00937", \
            "27.357113, 31.930396, 39.697219, 52.42538, 73.432655, 91.839652, 108.797092, 141.935575, 175.684836, 316.464676", \
            "34.601362, 40.001879, 49.146182, 64.006865, 87.903475, 108.402416, 127.159493, 161.672748, 194.789325, 330.942721", \
            "41.099686, 47.270809, 57.546015, 74.255198, 100.70536, 123.098211, 143.380351, 180.389198, 214.537176, 348.309058" \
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
      capacitance : 0.393635;
      rise_capacitance : 0.341588;
      rise_capacitance_range (0.3383, 0.341588);
      fall_capacitance : 0.393635;
      fall_capacitance_range (0.389479, 0.393635);
    }
    pin (B) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.352049;
      rise_capacitance : 0.323282;
      rise_capacitance_range (0.314638, 0.323282);
      fall_capacitance : 0.352049;
      fall_capacitance_range (0.24509, 0.352049);
    }
  }
}
