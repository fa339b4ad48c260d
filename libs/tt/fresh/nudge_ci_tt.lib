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

/* nudge-lib CI library at tt, fresh; cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f1c581c; generated file */

library (nudge_ci_tt) {
  comment : "nudge-lib CI library at tt, fresh; cells DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R; constraint searches seeded at nudge_tt.lib, each value confirmed by simulation; merged by nudge-lib (nudge char / nudge study ageing), commit f1c581c; generated file";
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
            "45.19066, 48.57177, 54.09064, 62.79968, 75.779, 97.37181, 137.4449, 216.2282", \
            "47.01352, 50.3934, 55.91379, 64.62268, 77.60081, 99.19492, 139.2693, 218.052", \
            "50.63508, 54.01709, 59.53826, 68.24894, 81.22856, 102.8225, 142.8981, 221.683", \
            "56.76341, 60.14398, 65.66397, 74.37548, 87.3591, 108.9582, 149.0366, 227.8246", \
            "65.63276, 69.01236, 74.53399, 83.24676, 96.23528, 117.8391, 157.9225, 236.7155", \
            "78.07904, 81.44899, 86.95368, 95.65906, 108.6543, 130.2688, 170.3656, 249.1659", \
            "95.37498, 98.72888, 104.2154, 112.9096, 125.9065, 147.5298, 187.6323, 266.4415" \
          );
        }
        fall_transition (delay_template_7x7_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.96532, 19.64058, 26.04111, 36.38006, 55.17486, 92.32782, 168.8587, 326.3507", \
            "15.97835, 19.64194, 26.04649, 36.37911, 55.17638, 92.3275, 168.8593, 326.3507", \
            "15.99546, 19.65635, 26.06427, 36.39302, 55.18409, 92.33101, 168.8601, 326.351", \
            "16.01567, 19.67865, 26.08479, 36.4109, 55.19619, 92.33639, 168.8625, 326.3517", \
            "16.06827, 19.72808, 26.13741, 36.45386, 55.22337, 92.34681, 168.8655, 326.3528", \
            "16.07568, 19.74613, 26.15247, 36.47583, 55.2408, 92.3655, 168.8808, 326.3635", \
            "16.16553, 19.81968, 26.21565, 36.52144, 55.26751, 92.37265, 168.8824, 326.3647" \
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
            "5.086808, 6.39488, 8.915042, 13.86613, 23.70376, 33.52468, 43.34091, 62.96859, 82.59389, 161.0888", \
            "6.649827, 8.20935, 10.76743, 15.74493, 25.60172, 35.43042, 45.25067, 64.88261, 84.5101, 163.0084", \
            "8.770207, 10.92385, 14.28598, 19.51773, 29.40487, 39.24623, 49.07347, 68.71294, 88.3444, 166.8489", \
            "11.66353, 14.6691, 19.34332, 26.37505, 37.01806, 46.88485, 56.72476, 76.37751, 96.01592, 174.5313", \
            "15.51019, 19.74041, 26.29072, 36.09739, 50.51278, 61.95673, 72.01499, 91.70838, 111.3625, 189.8987", \
            "18.29842, 23.42069, 31.44361, 43.39277, 60.88183, 74.64149, 86.46339, 107.0122, 126.702, 205.269", \
            "20.53474, 26.41548, 35.62799, 49.42201, 69.551, 85.28658, 98.76735, 121.833, 142.0091, 220.6381", \
            "24.07987, 31.20831, 42.38287, 59.26019, 83.82113, 102.9922, 119.2775, 147.0162, 170.7919, 251.3541", \
            "26.8701, 35.03336, 47.87139, 67.2379, 95.62047, 117.6706, 136.4295, 168.1468, 195.2634, 281.9963" \
          );
        }
        fall_transition (delay_template_7x7_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "4.665802, 7.01033, 11.86606, 21.81158, 41.70568, 61.59951, 81.49621, 121.2876, 161.079, 320.2467", \
            "5.798376, 7.921975, 12.47438, 22.00615, 41.70535, 61.59977, 81.49621, 121.2876, 161.079, 320.2467", \
            "8.1214, 10.49118, 14.62703, 23.51392, 42.34895, 61.77198, 81.49755, 121.2876, 161.079, 320.2467", \
            "11.62157, 14.61325, 19.65088, 28.144, 45.7041, 64.15667, 83.0855, 121.7738, 161.1286, 320.2467", \
            "17.08838, 21.08929, 27.57975, 38.02667, 55.27363, 72.41224, 90.14929, 126.8614, 164.5866, 320.3962", \
            "21.57895, 26.44685, 34.12132, 46.23316, 65.59527, 82.42259, 99.40948, 134.6114, 171.0327, 322.9367", \
            "25.54555, 31.14458, 39.88871, 53.48612, 74.82812, 92.88614, 109.5759, 143.7349, 179.078, 327.6066", \
            "32.6412, 39.38971, 50.04497, 66.17997, 91.00187, 111.6367, 130.1089, 163.8879, 197.7879, 340.7057", \
            "38.96941, 46.75815, 58.93768, 77.4037, 105.2815, 128.1183, 148.449, 184.7394, 218.2022, 356.9557" \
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
            "7.473184, 9.68224, 14.04484, 22.71717, 40.02636, 74.62314, 143.8052", \
            "8.804096, 11.03892, 15.42545, 24.11665, 41.43823, 76.04201, 145.2278", \
            "10.81606, 13.42354, 18.06337, 26.78819, 44.13362, 78.7519, 147.9456", \
            "13.82243, 17.04795, 22.53034, 32.02665, 49.46192, 84.11361, 153.3257", \
            "17.82287, 22.21905, 29.26958, 40.67354, 59.89566, 94.79569, 164.0575", \
            "22.50656, 28.76094, 38.59246, 53.56819, 76.93303, 115.6426, 185.4639", \
            "27.44264, 36.35255, 50.26953, 71.1723, 102.1299, 149.4605, 227.1533" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.440382, 12.89552, 21.84059, 39.74805, 75.56656, 147.2038, 290.4798", \
            "8.904026, 13.22774, 21.99733, 39.7511, 75.56657, 147.2037, 290.4798", \
            "10.43248, 14.44905, 22.92557, 40.31005, 75.66764, 147.2034, 290.4799", \
            "13.18948, 17.63101, 25.88031, 42.49287, 76.97294, 147.5103, 290.4797", \
            "18.24907, 23.279, 32.33275, 49.02333, 81.79073, 150.3471, 291.1828", \
            "27.18882, 33.25109, 43.69834, 62.02038, 95.32714, 160.4996, 297.1299", \
            "42.66809, 50.19012, 63.07927, 84.61279, 121.5224, 188.0253, 317.9764" \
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
            "7.288766, 9.5518, 13.9554, 22.65316, 39.97701, 74.58132, 143.7673", \
            "8.921917, 11.21219, 15.65231, 24.38387, 41.72918, 76.3462, 145.5388", \
            "11.44181, 14.39219, 19.10172, 27.87179, 45.24948, 79.88713, 149.0916", \
            "14.77805, 18.79021, 25.12281, 34.89665, 52.31787, 86.9834, 156.2053", \
            "19.11883, 24.61605, 33.2801, 46.48755, 66.48524, 101.2123, 170.4525", \
            "24.54692, 32.0558, 43.99388, 62.11635, 89.15966, 129.6111, 199.0018", \
            "30.99522, 41.23488, 57.52059, 82.54658, 119.7095, 174.4717, 255.8548" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.415944, 12.88781, 21.84225, 39.7471, 75.56654, 147.2035, 290.4797", \
            "9.253715, 13.39296, 22.00438, 39.74923, 75.56578, 147.2034, 290.4798", \
            "11.82852, 15.53432, 23.55981, 40.49136, 75.60487, 147.2037, 290.4796", \
            "15.68095, 20.38712, 28.26728, 44.0864, 77.56977, 147.4215, 290.4797", \
            "21.74568, 27.52885, 37.31791, 53.80514, 85.25552, 151.7829, 291.0765", \
            "31.35115, 38.8885, 51.16827, 71.29478, 104.8438, 167.6581, 300.2441", \
            "46.59608, 56.61607, 72.85572, 98.40113, 139.3134, 206.8723, 332.4959" \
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
