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

/* nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 5%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f1c581c; generated file */

library (nudge_ci_tt_hci5) {
  comment : "nudge-lib CI library at tt, hot-carrier aged at dR3/R3 = 5%: the degradation is emulated (a series resistor on each output-driving NMOS after the hot-carrier delay paper, not a measured aged device; only the output stage is aged); cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f1c581c; generated file";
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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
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
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "46.21896, 49.28109, 54.35014, 62.57865, 76.23773, 100.5178, 147.4608, 240.8048", \
            "48.01904, 51.08129, 56.1503, 64.37913, 78.03779, 102.3173, 149.26, 242.6041", \
            "51.58238, 54.64489, 59.71377, 67.94293, 81.60147, 105.8807, 152.8231, 246.167", \
            "57.57199, 60.63589, 65.70702, 73.93657, 87.59498, 111.8747, 158.8168, 252.161", \
            "66.1823, 69.24722, 74.31747, 82.54717, 96.20633, 120.4856, 167.4283, 260.7736", \
            "78.24331, 81.31203, 86.39009, 94.62283, 108.2854, 132.5655, 179.5059, 272.8529", \
            "94.77166, 97.842, 102.9248, 111.1578, 124.8276, 149.1105, 196.0559, 289.4037" \
          );
        }
        rise_transition (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.51784, 18.4531, 25.53361, 38.09515, 62.18827, 110.9715, 210.6172, 413.0369", \
            "14.50853, 18.45444, 25.53352, 38.09556, 62.18807, 110.9711, 210.6172, 413.0369", \
            "14.51703, 18.45244, 25.52993, 38.09353, 62.18724, 110.972, 210.6178, 413.037", \
            "14.52397, 18.45597, 25.5357, 38.09813, 62.19141, 110.9751, 210.6188, 413.0372", \
            "14.52551, 18.45658, 25.53356, 38.09748, 62.19338, 110.9788, 210.6214, 413.0379", \
            "14.53701, 18.47338, 25.55407, 38.1201, 62.20977, 110.9858, 210.6223, 413.0351", \
            "14.54971, 18.49213, 25.57089, 38.14178, 62.23256, 111.0034, 210.6325, 413.0379" \
          );
        }
        cell_fall (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "45.202492, 48.593984, 54.12655, 62.855457, 75.86475, 97.519308, 137.723784, 216.779608", \
            "47.025348, 50.41561, 55.949707, 64.678455, 77.686556, 99.342426, 139.548189, 218.603404", \
            "50.646915, 54.039311, 59.574183, 68.304725, 81.314313, 102.970007, 143.176997, 222.234419", \
            "56.77524, 60.166193, 65.699888, 74.431274, 87.444878, 109.105734, 149.315514, 228.376041", \
            "65.644587, 69.03457, 74.569918, 83.302565, 96.321086, 117.986662, 158.201443, 237.266976", \
            "78.090833, 81.471136, 86.98952, 95.714839, 108.74015, 130.416427, 170.644614, 249.717427", \
            "95.386717, 98.750929, 104.251142, 112.965328, 125.992368, 147.677475, 187.911351, 266.993089" \
          );
        }
        fall_transition (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.026553, 19.757771, 26.240714, 36.714115, 55.798712, 93.578182, 171.433454, 331.598624", \
            "16.039389, 19.758894, 26.246148, 36.713038, 55.800277, 93.577826, 171.434071, 331.598604", \
            "16.056454, 19.773262, 26.263981, 36.726828, 55.807826, 93.581228, 171.434808, 331.598887", \
            "16.076699, 19.795599, 26.284447, 36.744617, 55.81976, 93.586442, 171.437133, 331.599531", \
            "16.129246, 19.844976, 26.337084, 36.787275, 55.846497, 93.596448, 171.439957, 331.600567", \
            "16.136833, 19.863246, 26.352116, 36.809373, 55.863833, 93.615147, 171.455156, 331.611114", \
            "16.226412, 19.936376, 26.414968, 36.854488, 55.890014, 93.621832, 171.456631, 331.612301" \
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
      capacitance : 0.469676;
      rise_capacitance : 0.469676;
      fall_capacitance : 0.469661;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7_8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "37.901235, 38.123457, 39.45679, 43.45679, 52.987654, 71.45679, 86.419753, 98.765432" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7_8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "19.358025, 20.691358, 25.135802, 33.82716, 46.024691, 62.518519, 74.469136, 84.296296" \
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
            "28.148148, 28.592593, 29.703704, 34.814815, 46.716049, 64.592593, 77.580247, 88.049383" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7_8) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "26.098765, 26.54321, 28.765432, 36.54321, 48.259259, 64.592593, 76.555555, 86.345679" \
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
      capacitance : 0.548696;
      rise_capacitance : 0.548696;
      fall_capacitance : 0.548451;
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
            "-22.17284, -18.395062, -14.395062, -11.950617, -8.17284, -5.283951, -1.283951", \
            "-24.938272, -21.111111, -17.111111, -14.37037, -10.617284, -7.703704, -3.382716", \
            "-27.382716, -23.555556, -19.333333, -16.814815, -12.814815, -9.925926, -5.604938" \
          );
        }
        fall_constraint (constraint_template_7x7_6x7) {
          index_1 ("5, 20, 80, 200, 260, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "11.742112, 17.075446, 25.075446, 30.60631, 39.050754, 45.51989, 55.495199", \
            "8.186557, 13.51989, 21.51989, 27.272977, 35.865569, 42.482853, 52.828532", \
            "2.853224, 8.075446, 16.705075, 22.828532, 31.668038, 38.334705, 48.60631", \
            "-3.146776, 1.51989, 11.14952, 18.161866, 27.989026, 35.445816, 46.384088", \
            "-5.492455, -1.081961, 8.655693, 15.668038, 26.211248, 33.865569, 45.272977", \
            "-7.714678, -3.443073, 5.989026, 13.445816, 24.359396, 32.310014, 44.161866" \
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
            "10.315501, 6.093278, 1.871056, -0.79561, -4.79561, -7.684499, -12.59808", \
            "14.093278, 9.648834, 5.426612, 2.537723, -1.462277, -4.573388, -9.264746", \
            "23.525377, 18.340192, 13.229081, 10.093278, 5.871056, 2.759945, -2.153635", \
            "34.340192, 28.759945, 22.364883, 18.636488, 13.747599, 10.315501, 5.179698", \
            "41.895748, 36.11797, 29.229081, 25.155007, 19.821674, 15.673525, 9.994513" \
          );
        }
        fall_constraint (constraint_template_7x7_5x7) {
          index_1 ("5, 20, 80, 200, 320");
          index_2 ("5, 20, 50, 80, 140, 200, 320");
          values ( \
            "2.798354, -2.757202, -12.226338, -18.90535, -28.633745, -35.942387, -47.201646", \
            "6.576132, 1.020576, -8.213992, -14.90535, -24.781893, -32.238683, -43.646091", \
            "18.625514, 12.576132, 3.440329, -3.497942, -14.312757, -22.609053, -35.102881", \
            "32.748971, 26.600823, 17.218107, 10.279835, -0.683128, -9.522634, -23.596708", \
            "42.674897, 36.477366, 26.897119, 19.909465, 8.897119, -0.041152, -14.510288" \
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
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "5.588616, 7.146911, 10.15931, 16.06168, 27.76943, 39.45059, 51.12419, 74.46432, 97.80042, 191.1347", \
            "7.326029, 9.0156, 12.04553, 17.97922, 29.71385, 41.40637, 53.08616, 76.43285, 99.7724, 193.112", \
            "9.745553, 12.1159, 15.81574, 21.83666, 33.61036, 45.32151, 57.01252, 80.37109, 103.7173, 197.0673", \
            "13.06584, 16.39729, 21.54544, 29.28679, 41.41175, 53.15615, 64.86695, 88.24815, 111.6066, 204.9772", \
            "17.47457, 22.19477, 29.47332, 40.30703, 56.18417, 68.78811, 80.5542, 103.9899, 127.3764, 220.7917", \
            "20.66908, 26.40204, 35.3474, 48.63126, 67.94375, 83.07241, 96.07919, 119.696, 143.1248, 236.5983", \
            "23.2869, 29.8217, 40.13443, 55.48721, 77.77363, 95.14448, 109.9579, 135.3402, 158.8376, 252.394", \
            "27.53316, 35.39827, 47.8487, 66.70787, 94.04748, 115.2275, 133.2301, 163.7268, 189.8758, 283.94", \
            "31.02345, 39.94629, 54.14858, 75.82245, 107.437, 131.9698, 152.6778, 187.7022, 217.4942, 315.403" \
          );
        }
        rise_transition (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "5.863875, 8.922875, 15.24811, 28.02064, 53.57416, 79.12604, 104.6803, 155.7869, 206.8939, 411.324", \
            "7.019042, 9.78888, 15.72879, 28.11481, 53.57412, 79.1262, 104.6803, 155.787, 206.894, 411.324", \
            "9.892567, 12.48661, 17.8364, 29.47063, 53.98869, 79.17362, 104.6802, 155.7871, 206.8943, 411.324", \
            "14.03784, 17.63487, 23.52423, 34.05514, 57.04539, 81.1407, 105.7759, 155.9757, 206.8942, 411.3239", \
            "20.20195, 25.15791, 33.00482, 45.31939, 66.56114, 89.00648, 112.2666, 160.2531, 209.383, 411.3239", \
            "25.07019, 31.12325, 40.60707, 55.14552, 77.75579, 99.08973, 121.324, 167.5029, 215.1764, 412.8248", \
            "29.20523, 36.2528, 47.13252, 63.66258, 88.91532, 110.1655, 131.6232, 176.3658, 222.7432, 416.6131", \
            "36.39402, 44.9411, 58.31422, 78.3171, 108.2144, 132.5121, 154.0324, 196.6939, 241.0642, 428.4182", \
            "42.72289, 52.45351, 67.88317, 90.89618, 124.927, 152.2042, 176.1095, 218.8777, 261.7677, 443.7155" \
          );
        }
        cell_fall (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "5.093156, 6.405935, 8.934884, 13.903222, 23.775172, 33.630399, 43.481003, 63.177335, 82.870917, 161.639885", \
            "6.654747, 8.217712, 10.785008, 15.780314, 25.671674, 35.534707, 45.389234, 65.089889, 84.785825, 163.558478", \
            "8.774598, 10.930827, 14.299141, 19.548208, 29.471322, 39.34744, 49.209112, 68.917183, 88.617606, 167.396762", \
            "11.667814, 14.675601, 19.3546, 26.39801, 37.074195, 46.978086, 56.853325, 76.575411, 96.28303, 175.073289", \
            "15.514652, 19.746953, 26.301487, 36.11745, 50.555504, 62.027744, 72.122344, 91.890414, 111.615259, 190.428288", \
            "18.303062, 23.427399, 31.454469, 43.41225, 60.921072, 74.704032, 86.55305, 107.17081, 126.936548, 205.785244", \
            "20.539537, 26.422347, 35.639012, 49.441311, 69.588707, 85.345285, 98.849638, 121.971176, 142.218916, 221.139503", \
            "24.084831, 31.215522, 42.394239, 59.279878, 83.857875, 103.047557, 119.353324, 147.138204, 170.967742, 251.818645", \
            "26.875301, 35.040764, 47.88313, 67.258031, 95.657087, 117.725016, 136.502509, 168.261584, 195.424931, 282.410904" \
          );
        }
        fall_transition (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "4.745788, 7.13205, 12.07062, 22.18141, 42.40475, 62.627777, 82.853648, 123.303449, 163.75309, 325.554227", \
            "5.87112, 8.039735, 12.676631, 22.374336, 42.404149, 62.628016, 82.853613, 123.303419, 163.753151, 325.554032", \
            "8.18242, 10.591623, 14.818924, 23.877042, 43.044297, 62.798272, 82.854252, 123.303381, 163.753056, 325.554402", \
            "11.672746, 14.698992, 19.811962, 28.482807, 46.388888, 65.174879, 84.435135, 123.785436, 163.801189, 325.554326", \
            "17.130761, 21.16151, 27.716749, 38.309939, 55.905554, 73.40061, 91.47716, 128.856489, 167.24522, 325.700053", \
            "21.616332, 26.510203, 34.244935, 46.491086, 66.158966, 83.347059, 100.696258, 136.582393, 173.672475, 328.228223", \
            "25.57975, 31.203723, 40.002715, 53.725708, 75.35621, 93.733787, 110.793975, 145.668656, 181.692615, 332.882828", \
            "32.672594, 39.443353, 50.145521, 66.395539, 91.482578, 112.410761, 131.196012, 165.690838, 200.31797, 345.943935", \
            "38.997834, 46.807963, 59.032117, 77.602664, 105.725218, 128.842223, 149.465719, 186.394413, 220.591849, 362.143014" \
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
      capacitance : 0.614991;
      rise_capacitance : 0.614991;
      fall_capacitance : 0.614754;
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
      capacitance : 0.480194;
      rise_capacitance : 0.47987;
      fall_capacitance : 0.480194;
    }
    pin (B) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      capacitance : 0.515246;
      rise_capacitance : 0.515004;
      fall_capacitance : 0.515246;
    }
  }
}
