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

/* nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 5%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_ci_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f57cb20; generated file */

library (nudge_ci_tt_hci5) {
  comment : "nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 5%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_ci_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f57cb20; generated file";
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
            "43.220448, 48.610367, 54.143723, 62.861787, 75.932136, 97.631451, 137.769767, 216.817349", \
            "45.044443, 50.429815, 55.963485, 64.682038, 77.751032, 99.452315, 139.594581, 218.637919", \
            "48.656915, 54.043746, 59.581948, 68.302067, 81.37233, 103.075153, 143.218387, 222.263431", \
            "54.776747, 60.173768, 65.702165, 74.42411, 87.498604, 109.205272, 149.348792, 228.396651", \
            "63.623178, 69.013122, 74.550103, 83.287612, 96.361935, 118.069587, 158.222539, 237.273573", \
            "76.021739, 81.403718, 86.918648, 95.637132, 108.701762, 130.403702, 170.592321, 249.656969", \
            "93.348233, 98.698815, 104.20056, 112.922429, 126.005854, 147.71092, 187.902243, 266.974925" \
          );
        }
        fall_transition (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.170609, 19.991667, 26.407746, 36.96403, 56.005041, 93.831665, 171.52446, 331.491383", \
            "14.16507, 19.979098, 26.415443, 36.965024, 56.023182, 93.838118, 171.531138, 331.49395", \
            "14.200499, 19.992703, 26.432074, 36.977857, 56.029525, 93.845881, 171.530445, 331.491796", \
            "14.202651, 20.045711, 26.459663, 37.019253, 56.049226, 93.863471, 171.493273, 331.479669", \
            "14.198346, 19.957802, 26.463936, 36.973141, 56.070595, 93.855285, 171.530083, 331.48529", \
            "14.253424, 20.091686, 26.518956, 36.981703, 56.056651, 93.841691, 171.484949, 331.489156", \
            "14.319879, 20.153993, 26.620132, 37.092629, 56.152545, 93.834695, 171.506098, 331.487536" \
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
            "4.40515, 6.406279, 8.935196, 13.903699, 23.775849, 33.63111, 43.481745, 63.178051, 82.871516, 161.640227", \
            "5.697601, 8.217934, 10.785341, 15.780693, 25.672364, 35.535452, 45.390009, 65.090656, 84.786481, 163.558816", \
            "7.447475, 10.930978, 14.299492, 19.548624, 29.471854, 39.348079, 49.209823, 68.918206, 88.618274, 167.397081", \
            "9.825327, 14.675896, 19.354934, 26.398384, 37.074693, 46.979038, 56.854342, 76.576512, 96.283697, 175.073764", \
            "12.951912, 19.747585, 26.302314, 36.118293, 50.557054, 62.02924, 72.123902, 91.891783, 111.61646, 190.428936", \
            "15.185878, 23.427716, 31.454823, 43.413252, 60.92222, 74.704733, 86.553776, 107.171454, 126.937203, 205.785855", \
            "16.970338, 26.422052, 35.639223, 49.4422, 69.589735, 85.345999, 98.85021, 121.971628, 142.219505, 221.139779", \
            "19.762818, 31.215981, 42.394905, 59.281082, 83.858846, 103.048145, 119.353821, 147.138559, 170.96808, 251.819021", \
            "21.924453, 35.041825, 47.884278, 67.259182, 95.657847, 117.725435, 136.502997, 168.261885, 195.424955, 282.410949" \
          );
        }
        fall_transition (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "3.622226, 7.134511, 12.073098, 22.183996, 42.407522, 62.630639, 82.856576, 123.306264, 163.755103, 325.556728", \
            "4.90659, 8.042297, 12.679123, 22.376882, 42.407023, 62.63088, 82.856555, 123.306241, 163.755232, 325.556445", \
            "6.835405, 10.59357, 14.821618, 23.879629, 43.047044, 62.801036, 82.857231, 123.306207, 163.75518, 325.556921", \
            "9.883821, 14.700983, 19.814333, 28.485281, 46.391398, 65.177835, 84.438402, 123.788308, 163.803237, 325.556854", \
            "14.685127, 21.163498, 27.718289, 38.312509, 55.908671, 73.404334, 91.480748, 128.860083, 167.247469, 325.702565", \
            "18.639172, 26.509655, 34.246554, 46.493605, 66.154089, 83.34585, 100.697926, 136.585419, 173.674511, 328.231021", \
            "22.191932, 31.199106, 40.004966, 53.725446, 75.348532, 93.72761, 110.791866, 145.671319, 181.693923, 332.88488", \
            "28.50307, 39.43687, 50.146987, 66.39323, 91.475274, 112.403591, 131.192995, 165.6906, 200.318968, 345.946419", \
            "34.168099, 46.795929, 59.02663, 77.591942, 105.720272, 128.837144, 149.464668, 186.392936, 220.592238, 362.145384" \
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
            "6.38028, 7.527153, 9.773804, 14.211646, 23.034608, 31.842258, 40.644772, 58.245887, 75.843682, 146.230652", \
            "7.605686, 8.842969, 11.112287, 15.574048, 24.415652, 33.231154, 42.038185, 59.643741, 77.243789, 147.634338", \
            "9.380568, 10.83972, 13.473396, 18.176533, 27.050716, 35.881126, 44.696991, 62.31169, 79.91727, 150.315544", \
            "11.965895, 13.835194, 17.076204, 22.604632, 32.222143, 41.116991, 49.952613, 67.588868, 85.205891, 155.621843", \
            "15.196352, 17.831159, 22.234621, 29.309936, 40.798446, 50.86435, 60.256768, 78.091333, 95.742174, 166.207135", \
            "17.251749, 20.511219, 25.910504, 34.451951, 47.743486, 58.979326, 69.256935, 88.294542, 106.230951, 176.774493", \
            "18.704149, 22.513614, 28.77225, 38.615955, 53.634712, 66.033292, 77.159535, 97.472089, 116.334717, 187.321957", \
            "20.694507, 25.393172, 33.121388, 45.159151, 63.369235, 77.940997, 90.751215, 113.523136, 134.218384, 208.335606", \
            "22.034331, 27.450232, 36.36329, 50.287866, 71.212623, 87.874427, 102.250115, 127.433956, 149.890625, 228.507557" \
          );
        }
        fall_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.4103, 8.676759, 13.262382, 22.46579, 40.884624, 59.303921, 77.722778, 114.560379, 151.399299, 298.753925", \
            "6.933797, 9.123558, 13.579772, 22.611688, 40.883384, 59.303553, 77.722808, 114.560484, 151.399261, 298.754231", \
            "8.419763, 10.62052, 14.765681, 23.50831, 41.418932, 59.555131, 77.813955, 114.559641, 151.398819, 298.754282", \
            "10.934719, 13.347922, 17.899674, 26.390943, 43.536664, 61.185663, 79.070818, 115.228834, 151.68463, 298.75391", \
            "15.568986, 18.377164, 23.502194, 32.767677, 49.926218, 66.600969, 83.756887, 118.806519, 154.422346, 299.412709", \
            "19.816983, 22.989621, 28.6287, 38.606659, 56.537127, 73.464673, 90.008467, 124.026288, 158.852253, 301.735669", \
            "23.825773, 27.290186, 33.42721, 44.055528, 62.789278, 80.200978, 97.021604, 130.233472, 164.309621, 305.160226", \
            "31.429972, 35.315434, 42.224499, 54.147942, 74.463176, 92.87302, 110.403406, 144.157232, 177.180343, 314.306228", \
            "38.434969, 42.739907, 50.322764, 63.358757, 85.240846, 104.685093, 122.959895, 157.742476, 191.30398, 325.474399" \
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
            "6.160037, 7.362851, 9.663616, 14.142536, 22.990895, 31.808081, 40.615857, 58.221896, 75.822627, 146.212822", \
            "7.700368, 8.999081, 11.324516, 15.840266, 24.722449, 33.55324, 42.368949, 59.982782, 77.588018, 147.984417", \
            "9.739547, 11.541087, 14.521407, 19.290337, 28.211935, 37.06359, 45.891063, 63.518615, 81.131037, 151.539768", \
            "12.462858, 14.905919, 18.956465, 25.35397, 35.23802, 44.119394, 52.96279, 70.608521, 88.231514, 158.657982", \
            "15.93289, 19.281879, 24.828794, 33.578197, 46.921756, 57.699469, 67.138283, 84.828346, 102.465966, 172.912256", \
            "18.342058, 22.335123, 29.015024, 39.544848, 55.588826, 68.463795, 79.626589, 99.016397, 116.717702, 187.186029", \
            "20.200761, 24.749813, 32.325681, 44.374742, 62.675523, 77.321818, 89.998728, 111.84797, 130.89273, 201.472779", \
            "23.002717, 28.440442, 37.530362, 51.984711, 74.078822, 91.737442, 106.958038, 133.060931, 155.611434, 230.046488", \
            "25.050142, 31.244104, 41.567774, 57.997705, 83.26066, 103.404257, 120.789687, 150.515095, 176.119954, 258.393442" \
          );
        }
        fall_transition (delay_template_7x7_9x10_2) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.18, 0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.432183, 8.657237, 13.257421, 22.47096, 40.887412, 59.307372, 77.726496, 114.564364, 151.402942, 298.757075", \
            "7.454579, 9.488805, 13.754697, 22.621716, 40.883591, 59.307032, 77.725757, 114.564705, 151.402809, 298.757363", \
            "9.982221, 12.052634, 15.884686, 24.163096, 41.604722, 59.547661, 77.750585, 114.564185, 151.40313, 298.75714", \
            "13.221807, 15.915601, 20.731255, 28.847997, 45.17351, 62.209718, 79.675492, 115.33056, 151.590302, 298.757202", \
            "18.617577, 22.001695, 27.894208, 37.902082, 54.846838, 70.886067, 87.309654, 121.129909, 155.873311, 299.290802", \
            "23.097771, 27.131866, 33.914802, 45.250176, 64.208317, 80.832458, 96.827576, 129.474815, 163.015789, 302.778621", \
            "27.128327, 31.641424, 39.291702, 51.795427, 72.360724, 90.322086, 106.807347, 138.922876, 171.646686, 308.302744", \
            "34.356403, 39.69138, 48.709382, 63.337706, 86.791022, 106.846228, 125.158878, 158.748954, 190.843212, 322.894924", \
            "40.83132, 46.931343, 57.082312, 73.556242, 99.551257, 121.500688, 141.340575, 177.460326, 210.679654, 340.354075" \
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
