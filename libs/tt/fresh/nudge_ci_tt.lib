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

/* nudge-lib CI library at tt, fresh; cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_ci_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f57cb20; generated file */

library (nudge_ci_tt) {
  comment : "nudge-lib CI library at tt, fresh; cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_ci_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f57cb20; generated file";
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
  operating_conditions (nudge_ci_tt) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : nudge_ci_tt;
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
            "43.21418, 48.58776, 54.10782, 62.80599, 75.84605, 97.48382, 137.4912, 216.266", \
            "45.03818, 50.40722, 55.92758, 64.62624, 77.66495, 99.30467, 139.316, 218.0866", \
            "48.65065, 54.02114, 59.54602, 68.24626, 81.28624, 102.9275, 142.9398, 221.7121", \
            "54.77047, 60.15115, 65.66628, 74.36829, 87.41249, 109.0576, 149.0702, 227.8453", \
            "63.61691, 68.99051, 74.51416, 83.23172, 96.27582, 117.9219, 157.9439, 236.7222", \
            "76.01548, 81.38116, 86.88283, 95.58134, 108.6157, 130.256, 170.3135, 249.1055", \
            "93.34201, 98.67636, 104.1648, 112.8666, 125.9197, 147.5632, 187.6234, 266.4234" \
          );
        }
        fall_transition (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.13876, 19.87363, 26.20914, 36.62842, 55.38185, 92.58115, 168.9543, 326.25", \
            "14.13326, 19.86101, 26.21643, 36.62946, 55.39968, 92.58785, 168.961, 326.2527", \
            "14.16881, 19.87487, 26.23302, 36.64241, 55.40616, 92.59563, 168.9605, 326.2506", \
            "14.17068, 19.92741, 26.26108, 36.68363, 55.42634, 92.61357, 168.9244, 326.2377", \
            "14.16684, 19.83992, 26.26362, 36.63822, 55.44641, 92.60576, 168.9604, 326.2443", \
            "14.22148, 19.97335, 26.3206, 36.64796, 55.43298, 92.59234, 168.9157, 326.2466", \
            "14.28796, 20.03544, 26.42087, 36.75873, 55.52975, 92.58746, 168.9364, 326.2457" \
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
            "4.400763, 6.394961, 8.9151, 13.86637, 23.70412, 33.52512, 43.34142, 62.96908, 82.59425, 161.0889", \
            "5.69397, 8.209348, 10.76749, 15.74505, 25.60214, 35.43091, 45.25124, 64.88317, 84.51053, 163.0085", \
            "7.444115, 10.92385, 14.28613, 19.51787, 29.40515, 39.2467, 49.07405, 68.7135, 88.34484, 166.849", \
            "9.821939, 14.66927, 19.34349, 26.37523, 37.01826, 46.88555, 56.72556, 76.37819, 96.01643, 174.5316", \
            "12.94838, 19.74091, 26.29142, 36.09811, 50.51418, 61.958, 72.01624, 91.70948, 111.3634, 189.8992", \
            "15.18218, 23.42088, 31.44386, 43.39359, 60.88282, 74.64206, 86.46388, 107.0126, 126.7024, 205.2692", \
            "16.9665, 26.41507, 35.62802, 49.42272, 69.55196, 85.28709, 98.7677, 121.8332, 142.0094, 220.6383", \
            "19.75884, 31.20866, 42.38346, 59.26124, 83.82192, 102.9926, 119.2778, 147.0164, 170.792, 251.3542", \
            "21.9203, 35.03432, 47.87248, 67.23903, 95.62121, 117.671, 136.4298, 168.1469, 195.2633, 281.9961" \
          );
        }
        fall_transition (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "3.561019, 7.010349, 11.86611, 21.81176, 41.70603, 61.59995, 81.49672, 121.288, 161.0786, 320.2468", \
            "4.854192, 7.921977, 12.47444, 22.00627, 41.70573, 61.60021, 81.49673, 121.288, 161.0787, 320.2467", \
            "6.790636, 10.49071, 14.62713, 23.51405, 42.3492, 61.7724, 81.49808, 121.288, 161.0787, 320.2468", \
            "9.846447, 14.61318, 19.65094, 28.1437, 45.70419, 64.15719, 83.08615, 121.7742, 161.1282, 320.2468", \
            "14.65472, 21.08933, 27.57994, 38.02683, 55.2741, 72.41334, 90.15043, 126.8623, 164.5866, 320.3964", \
            "18.61181, 26.44307, 34.12174, 46.2336, 65.58784, 82.41812, 99.40839, 134.6116, 171.0323, 322.9368", \
            "22.16716, 31.13933, 39.8891, 53.48477, 74.81763, 92.87862, 109.5718, 143.7345, 179.0772, 327.6066", \
            "28.47997, 39.38141, 50.04384, 66.17354, 90.99195, 111.6293, 130.1032, 163.8851, 197.7865, 340.7057", \
            "34.14727, 46.74474, 58.93266, 77.3913, 105.2716, 128.1113, 148.4436, 184.7366, 218.2007, 356.956" \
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
            "6.345198, 7.473278, 9.682317, 14.04492, 22.71738, 31.37438, 40.02657, 57.32631, 74.62337, 143.8055", \
            "7.581972, 8.804199, 11.03903, 15.42559, 24.11674, 32.78176, 41.43831, 58.74262, 76.04211, 145.228", \
            "9.367328, 10.81616, 13.42363, 18.06348, 26.78833, 35.4683, 44.13372, 61.44733, 78.75201, 147.9457", \
            "11.95857, 13.82275, 17.04822, 22.53045, 32.02675, 40.77709, 49.46232, 66.7977, 84.11371, 153.3258", \
            "15.19094, 17.82306, 22.21922, 29.26972, 40.6739, 50.62888, 59.89603, 77.44604, 94.79614, 164.0576", \
            "17.24674, 20.50406, 25.89813, 34.42387, 47.65642, 58.80405, 68.97503, 87.76834, 105.4306, 174.771", \
            "18.69921, 22.50677, 28.7611, 38.5926, 53.56831, 65.8971, 76.93344, 97.02827, 115.643, 185.4643", \
            "20.68954, 25.3865, 33.11101, 45.13968, 63.32177, 77.84788, 90.5939, 113.1952, 133.6804, 206.7694", \
            "22.02934, 27.44358, 36.3531, 50.26962, 71.17239, 87.80154, 102.13, 127.1798, 149.4608, 227.1536" \
          );
        }
        fall_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.239717, 8.440374, 12.89552, 21.84059, 39.74805, 57.65753, 75.56656, 111.3845, 147.2039, 290.4801", \
            "6.780942, 8.904012, 13.22775, 21.99736, 39.7511, 57.6574, 75.56657, 111.3846, 147.2038, 290.4801", \
            "8.289979, 10.43239, 14.44899, 22.92555, 40.31008, 57.92591, 75.66765, 111.385, 147.2034, 290.4802", \
            "10.82729, 13.18917, 17.63076, 25.88022, 42.49282, 59.61319, 76.97322, 112.0895, 147.5104, 290.48", \
            "15.48397, 18.2488, 23.27879, 32.33262, 49.02344, 65.16764, 81.79094, 115.7825, 150.3474, 291.183", \
            "19.74135, 22.87702, 28.43313, 38.21729, 55.71155, 72.16599, 88.18674, 121.1385, 154.9045, 293.5951", \
            "23.75918, 27.18844, 33.25079, 43.69811, 62.02021, 78.98089, 95.32724, 127.4892, 160.4998, 297.1303", \
            "31.37281, 35.22767, 42.07254, 53.83731, 73.77583, 91.77002, 108.8566, 141.6718, 173.6603, 306.5321", \
            "38.38531, 42.66536, 50.18876, 63.07907, 84.61258, 103.6684, 121.5224, 155.4093, 188.0255, 317.9765" \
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
            "6.10488, 7.288762, 9.551794, 13.9554, 22.65316, 31.31979, 39.97693, 57.2816, 74.58125, 143.7672", \
            "7.636594, 8.921888, 11.21219, 15.65234, 24.38382, 33.06395, 41.72913, 59.04201, 76.34615, 145.5387", \
            "9.657433, 11.44169, 14.39236, 19.10172, 27.87182, 36.57264, 45.24952, 62.57591, 79.88716, 149.0917", \
            "12.3577, 14.77804, 18.79037, 25.12298, 34.89703, 43.62613, 52.31831, 69.66231, 86.98383, 156.2057", \
            "15.79967, 19.1189, 24.61617, 33.28024, 46.48779, 57.15138, 66.48554, 83.87773, 101.2127, 170.4529", \
            "18.19083, 22.14981, 28.76903, 39.20116, 55.08686, 67.82736, 78.87315, 98.04933, 115.4616, 184.7205", \
            "20.03664, 24.54692, 32.05581, 43.99396, 62.11644, 76.61578, 89.15987, 110.7776, 129.6114, 199.0021", \
            "22.81821, 28.21181, 37.22392, 51.54744, 73.4362, 90.91757, 105.9871, 131.8177, 154.1318, 227.5703", \
            "24.85097, 30.99521, 41.23487, 57.52066, 82.54668, 102.4995, 119.7096, 149.1371, 174.4719, 255.855" \
          );
        }
        fall_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.254691, 8.415944, 12.88781, 21.84225, 39.7471, 57.65725, 75.56654, 111.3848, 147.2038, 290.4795", \
            "7.282824, 9.253687, 13.39296, 22.00438, 39.74923, 57.65689, 75.56578, 111.3851, 147.2036, 290.4796", \
            "9.812977, 11.82839, 15.53445, 23.55982, 40.49141, 57.91947, 75.60486, 111.3846, 147.2039, 290.4794", \
            "13.04222, 15.68089, 20.38724, 28.26736, 44.08677, 60.6152, 77.5701, 112.1967, 147.4216, 290.4795", \
            "18.41816, 21.74586, 27.5289, 37.31802, 53.80535, 69.33834, 85.25581, 118.0615, 151.7834, 291.0764", \
            "22.88178, 26.85773, 33.52718, 44.64489, 63.16382, 79.32957, 94.81934, 126.4534, 158.982, 294.6529", \
            "26.89778, 31.35165, 38.88877, 51.16832, 71.29485, 88.81763, 104.844, 135.9478, 167.6585, 300.2442", \
            "34.10419, 39.37686, 48.27231, 62.67338, 85.68423, 105.3001, 123.1749, 155.863, 186.9465, 314.9479", \
            "40.56512, 46.59722, 56.61665, 72.85598, 98.40118, 119.9114, 139.3135, 174.556, 206.8724, 332.496" \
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
