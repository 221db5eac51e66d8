/* apcorner_kit_ff_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner kit_ff */
library (apcorner_kit_ff_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at kit_ff (FF, 0.77 V, 0 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C_FF) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C_FF;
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
  lu_table_template (mpw_constraint_template_8_51d618ee) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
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
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.511691;
      rise_capacitance : 0.511691;
      fall_capacitance : 0.510703;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "25.6173, 25.7423, 26.9923, 30.9729, 39.633, 52.762, 60.7669, 69.492" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.9692, 18.3822, 21.5158, 27.6823, 36.8819, 49.8958, 68.4427" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.613944;
      rise_capacitance : 0.612738;
      fall_capacitance : 0.613944;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.88591, 5.64196, 4.18107, 2.35825, 0.173491, -2.37321, -5.16399", \
            "7.6833, 6.63695, 5.17607, 3.35325, 1.16848, -1.51477, -4.30555", \
            "9.41012, 8.36377, 6.58919, 4.76636, 2.5816, -0.101656, -2.89243", \
            "12.0664, 10.6677, 8.73107, 6.58325, 4.24219, 1.55893, -1.23184", \
            "15.4095, 14.0109, 11.7383, 9.1255, 6.40338, 3.53546, 0.744679", \
            "19.9911, 18.5925, 15.9329, 12.7787, 9.48473, 6.04812, 2.9306", \
            "26.0437, 24.4139, 21.7542, 18.1185, 14.2777, 10.3292, 6.44379" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.05316, 0.576346, -2.4287, -7.29772, -13.6347, -21.6946, -31.0955", \
            "3.05316, 1.57635, -1.4287, -6.17272, -12.5097, -20.5696, -30.2135", \
            "4.81706, 3.46525, 0.60341, -4.14061, -10.7806, -19.055, -28.6989", \
            "8.37936, 7.02755, 4.16571, -0.578307, -7.43915, -16.1931, -26.5746", \
            "13.7401, 12.3882, 9.5264, 4.78239, -2.07846, -11.3623, -22.8036", \
            "21.9352, 20.323, 17.4612, 12.7172, 5.85633, -3.79238, -16.1065", \
            "33.7801, 32.1679, 29.1825, 24.25, 17.2793, 7.39314, -5.82874" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-2.85822, -2.11423, -0.998249, 0.489729, 2.3497, 4.76767, 6.97723", \
            "-3.85822, -2.98923, -1.87325, -0.385271, 1.4747, 3.89267, 6.22723", \
            "-5.10822, -4.23923, -3.12325, -1.63527, 0.224702, 2.64267, 4.97723", \
            "-6.85822, -5.98923, -4.66391, -3.17593, -1.19096, 0.981503, 3.31607", \
            "-9.35822, -8.29042, -6.77387, -5.08142, -2.90228, -0.60482, 1.72974", \
            "-12.4702, -11.4024, -9.70938, -7.7684, -5.46268, -2.89027, -0.555701", \
            "-16.3418, -15.149, -13.456, -11.515, -9.20932, -6.63691, -4.05234" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.91391, 9.15218, 11.7377, 15.8368, 21.2811, 28.2185, 36.6489", \
            "6.91391, 8.15218, 10.7377, 14.8368, 20.4061, 27.3435, 35.7739", \
            "5.54571, 6.90898, 9.49454, 13.7186, 19.2879, 26.3503, 34.7807", \
            "4.05932, 5.42258, 8.00815, 12.3572, 18.0604, 25.2478, 33.8033", \
            "1.56128, 2.92455, 5.66468, 10.4267, 16.6655, 24.2015, 32.9649", \
            "-2.45702, -1.48744, 1.4093, 6.65216, 13.891, 22.184, 31.8061", \
            "-8.62119, -7.84795, -5.29546, 0.193295, 8.52091, 18.5315, 29.4965" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQN";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.691, 38.1222, 43.7052, 52.9714, 69.1846, 100.101, 161.542", \
            "36.0295, 39.4608, 45.0444, 54.3112, 70.5227, 101.489, 162.867", \
            "38.6506, 42.0832, 47.6664, 56.9322, 73.1451, 104.119, 165.517", \
            "42.902, 46.3354, 51.9203, 61.187, 77.3992, 108.392, 169.88", \
            "48.7645, 52.1968, 57.7786, 67.045, 83.2582, 114.254, 175.783", \
            "56.5964, 60.0329, 65.6191, 74.8888, 91.1042, 122.094, 183.602", \
            "66.6461, 70.082, 75.6667, 84.9405, 101.156, 132.144, 193.628" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8831, 17.7036, 26.3108, 42.5608, 75.2795, 142.041, 277.783", \
            "12.8532, 17.7068, 26.3107, 42.5607, 75.2776, 142.042, 277.802", \
            "12.8884, 17.7211, 26.3007, 42.5638, 75.2776, 142.04, 277.793", \
            "12.8525, 17.7208, 26.3098, 42.5674, 75.281, 142.048, 277.788", \
            "12.8546, 17.7047, 26.3116, 42.5617, 75.2799, 142.05, 277.8", \
            "12.8888, 17.7131, 26.3274, 42.578, 75.2856, 142.042, 277.789", \
            "12.8734, 17.7073, 26.3325, 42.5873, 75.3004, 142.057, 277.81" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.6206, 37.3357, 43.3006, 52.4158, 67.6075, 95.6634, 150.891", \
            "34.9692, 38.6874, 44.6522, 53.7665, 68.9582, 97.0601, 152.198", \
            "37.6277, 41.3456, 47.3113, 56.428, 71.6229, 99.719, 154.792", \
            "42.0555, 45.7711, 51.7359, 60.8555, 76.0531, 104.18, 159.402", \
            "48.2223, 51.9354, 57.9064, 67.0319, 82.2346, 110.369, 165.552", \
            "56.5129, 60.2106, 66.1672, 75.2921, 90.5019, 118.645, 173.846", \
            "67.3932, 71.0797, 77.028, 86.1545, 101.372, 129.515, 184.708" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.3495, 17.8706, 25.37, 39.095, 66.1313, 121.476, 235.067", \
            "13.3654, 17.8631, 25.377, 39.0958, 66.1381, 121.472, 235.083", \
            "13.3426, 17.8559, 25.3756, 39.0873, 66.1357, 121.483, 235.065", \
            "13.3603, 17.8549, 25.3901, 39.0949, 66.1386, 121.488, 235.071", \
            "13.4038, 17.9247, 25.4254, 39.1316, 66.1567, 121.492, 235.053", \
            "13.423, 17.9476, 25.4418, 39.143, 66.166, 121.511, 235.073", \
            "13.5508, 18.0408, 25.5153, 39.1864, 66.1892, 121.506, 235.096" \
          );
        }
      }
    }
  }
}
