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

/* nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 20%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_ci_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f57cb20; generated file */

library (nudge_ci_tt_hci20) {
  comment : "nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 20%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_ci_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f57cb20; generated file";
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
  operating_conditions (nudge_ci_tt_hci20) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : nudge_ci_tt_hci20;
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
            "43.241155, 48.685044, 54.262324, 63.046105, 76.216508, 98.11913, 138.689973, 218.638648", \
            "45.065132, 50.504454, 56.082093, 64.866358, 78.035391, 99.940039, 140.514831, 220.459121", \
            "48.677609, 54.11842, 59.700632, 68.486417, 81.656714, 103.562905, 144.138659, 224.084673", \
            "54.79748, 60.248484, 65.820705, 74.608503, 87.783068, 109.693084, 150.269079, 230.217957", \
            "63.643885, 69.087817, 74.668834, 83.472245, 96.646401, 118.557451, 159.142984, 239.094953", \
            "76.042415, 81.478235, 87.036967, 95.821434, 108.986057, 130.891613, 171.513366, 251.478666", \
            "93.368788, 98.77299, 104.318688, 113.106854, 126.290449, 148.198891, 188.82336, 268.796807" \
          );
        }
        fall_transition (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.272477, 20.369196, 27.042966, 38.037444, 57.998256, 97.831317, 179.744868, 348.255438", \
            "14.266811, 20.356793, 27.051967, 38.038293, 58.017393, 97.836979, 179.751474, 348.257579", \
            "14.301855, 20.369579, 27.068727, 38.050752, 58.0233, 97.844687, 179.750165, 348.255255", \
            "14.304906, 20.424085, 27.094811, 38.092709, 58.041465, 97.861158, 179.709566, 348.245601", \
            "14.299116, 20.334836, 27.104629, 38.044354, 58.066992, 97.85177, 179.748966, 348.248088", \
            "14.355593, 20.470174, 27.153378, 38.049148, 58.051401, 97.837621, 179.702445, 348.256963", \
            "14.421971, 20.533174, 27.257453, 38.160571, 58.144495, 97.823857, 179.725027, 348.253041" \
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
            "4.419396, 6.443668, 9.001649, 14.027155, 24.012777, 33.981468, 43.945123, 63.868203, 83.787369, 163.461512", \
            "5.708984, 8.245794, 10.84426, 15.89851, 25.90439, 35.881008, 45.849114, 65.775804, 85.697955, 165.376435", \
            "7.45777, 10.953306, 14.342372, 19.650026, 29.69237, 39.683309, 49.658974, 69.594385, 89.521063, 169.206916", \
            "9.835592, 14.696191, 19.390514, 26.472301, 37.260557, 47.287954, 57.280254, 77.23191, 97.166986, 176.86421", \
            "12.962559, 19.767802, 26.335553, 36.1808, 50.693519, 62.260744, 72.478365, 92.494013, 112.453006, 192.180753", \
            "15.197005, 23.448354, 31.488067, 43.47346, 61.045278, 74.903955, 86.843781, 107.69443, 127.712608, 207.493593", \
            "16.981881, 26.443095, 35.673096, 49.501521, 69.706465, 85.530659, 99.112206, 122.420917, 142.910973, 222.797778", \
            "19.774774, 31.238011, 42.429416, 59.340825, 83.971777, 103.219233, 119.590715, 147.526104, 171.535427, 253.353882", \
            "21.936933, 35.064393, 47.919809, 67.320061, 95.769316, 117.892063, 136.728597, 168.621508, 195.938257, 283.776328" \
          );
        }
        fall_transition (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "3.817591, 7.531513, 12.735171, 23.374666, 44.651175, 65.927116, 87.205908, 129.761249, 172.315835, 342.53999", \
            "5.073843, 8.426302, 13.333513, 23.562191, 44.649872, 65.927361, 87.20589, 129.761187, 172.315944, 342.539979", \
            "6.978096, 10.92164, 15.442128, 25.048179, 45.278787, 66.091298, 87.204495, 129.761197, 172.315909, 342.540153", \
            "10.00307, 14.9809, 20.335479, 29.57494, 48.587793, 68.44158, 88.763028, 130.230003, 172.359148, 342.540129", \
            "14.783358, 21.397207, 28.160784, 39.223719, 57.934057, 76.567773, 95.732653, 135.248195, 175.757942, 342.676424", \
            "18.727469, 26.71658, 34.644136, 47.321804, 67.960715, 86.306296, 104.812364, 142.892617, 182.122579, 345.163158", \
            "22.271536, 31.391231, 40.371888, 54.494984, 77.041096, 96.439894, 114.687389, 151.852824, 190.05638, 349.76708", \
            "28.574261, 39.608532, 50.471718, 67.084786, 93.013938, 114.879616, 134.670946, 171.456353, 208.400409, 362.702535", \
            "34.231914, 46.954175, 59.326425, 78.228394, 107.146715, 131.152323, 152.72124, 191.677674, 228.227948, 378.728602" \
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
            "6.49034, 7.694661, 10.056264, 14.724112, 24.007211, 33.274825, 42.53784, 61.05906, 79.577201, 153.645048", \
            "7.681483, 8.965771, 11.34186, 16.033461, 25.335042, 34.610638, 43.877937, 62.403551, 80.924398, 154.996164", \
            "9.423455, 10.915833, 13.632326, 18.53211, 27.86406, 37.15438, 46.430286, 64.96508, 83.49102, 157.56961", \
            "11.988945, 13.87506, 17.166891, 22.842731, 32.838412, 42.178546, 51.473824, 70.029744, 88.566764, 162.663722", \
            "15.21295, 17.856245, 22.283042, 29.439788, 41.199313, 51.61407, 61.396083, 80.108999, 98.679088, 172.823491", \
            "17.266986, 20.533114, 25.948855, 34.541326, 48.025533, 59.544087, 70.158107, 89.95744, 108.745244, 182.966486", \
            "18.719116, 22.534434, 28.806481, 38.689116, 53.848987, 66.474179, 77.888421, 98.886601, 118.521239, 193.090307", \
            "20.709509, 25.413369, 33.152969, 45.219138, 63.519471, 78.241147, 91.260255, 114.580591, 135.93983, 213.258762", \
            "22.049385, 27.470329, 36.394178, 50.343622, 71.338053, 88.106236, 102.635988, 128.256563, 151.276946, 232.788852" \
          );
        }
        fall_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.936724, 9.404906, 14.390523, 24.386386, 44.374855, 64.359668, 84.34405, 124.31267, 164.282654, 324.161667", \
            "7.409337, 9.803487, 14.665921, 24.501899, 44.362116, 64.358986, 84.344106, 124.312791, 164.282646, 324.161827", \
            "8.825682, 11.207404, 15.750522, 25.308665, 44.832047, 64.563735, 84.408544, 124.309535, 164.282156, 324.161838", \
            "11.273595, 13.846027, 18.740832, 27.985068, 46.76439, 66.03428, 85.529077, 124.881306, 164.510716, 324.161468", \
            "15.840996, 18.782571, 24.205055, 34.129171, 52.74119, 71.050115, 89.83874, 128.133025, 166.970704, 324.701684", \
            "20.051542, 23.342457, 29.249134, 39.83059, 59.118434, 77.511473, 95.676457, 132.96208, 171.037957, 326.775673", \
            "24.033432, 27.608946, 33.992497, 45.18281, 65.198534, 84.011517, 102.302683, 138.756701, 176.099527, 329.888448", \
            "31.606721, 35.586064, 42.713234, 55.136556, 76.623035, 96.333904, 115.241179, 151.908066, 188.141078, 338.306163", \
            "38.589153, 42.988587, 50.764873, 64.256934, 87.221159, 107.887798, 127.469107, 165.033189, 201.523721, 348.680395" \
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
            "6.327165, 7.587807, 10.003867, 14.713056, 24.021664, 33.29892, 42.567094, 61.093307, 79.613706, 153.685171", \
            "7.88964, 9.229229, 11.664913, 16.411651, 25.754484, 35.045602, 44.321542, 62.85595, 81.381394, 155.460387", \
            "9.982135, 11.835171, 14.904437, 19.86112, 29.245498, 38.558123, 47.846179, 66.394271, 84.92726, 159.016755", \
            "12.773271, 15.283579, 19.447322, 26.037991, 36.269048, 45.615202, 54.920668, 73.488395, 92.032599, 166.141278", \
            "16.327413, 19.763544, 25.456762, 34.458163, 48.206054, 59.327897, 69.092699, 87.710374, 106.272443, 180.405387", \
            "18.78989, 22.88341, 29.74201, 40.560522, 57.073094, 70.347134, 81.862147, 101.904076, 120.522071, 194.686131", \
            "20.688521, 25.350211, 33.124669, 45.49929, 64.32708, 79.410161, 92.480773, 115.026996, 134.717076, 208.976606", \
            "23.550983, 29.118075, 38.437024, 53.278388, 75.977375, 94.158566, 109.825062, 136.739973, 160.000606, 237.545274", \
            "25.63843, 31.980191, 42.555734, 59.410767, 85.369624, 106.079225, 123.980155, 154.590989, 180.995639, 265.967653" \
          );
        }
        fall_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.977552, 9.39872, 14.39345, 24.403125, 44.389112, 64.374582, 84.359274, 124.328168, 164.297768, 324.176278", \
            "7.982116, 10.210844, 14.866159, 24.519163, 44.369968, 64.374237, 84.358497, 124.328538, 164.297716, 324.176502", \
            "10.497881, 12.741129, 16.960355, 26.016351, 45.026148, 64.551754, 84.345519, 124.328034, 164.297965, 324.175999", \
            "13.765558, 16.627825, 21.780835, 30.632153, 48.511494, 67.109416, 86.14584, 124.962682, 164.40281, 324.176265", \
            "19.215057, 22.770889, 28.999229, 39.679857, 58.048863, 75.639068, 93.617796, 130.558344, 168.441637, 324.538398", \
            "23.742079, 27.950412, 35.077297, 47.08651, 67.392664, 85.45248, 102.996325, 138.75305, 175.408501, 327.75437", \
            "27.809184, 32.507362, 40.504651, 53.688399, 75.597686, 94.913216, 112.845504, 148.060871, 183.895619, 333.068038", \
            "35.099708, 40.628463, 50.018771, 65.34068, 90.142658, 111.542864, 131.205796, 167.622694, 202.813507, 347.310969", \
            "41.629936, 47.938455, 58.466743, 75.658829, 103.01902, 126.314372, 147.496578, 186.321234, 222.390063, 364.48344" \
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
