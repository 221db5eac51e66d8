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
            "25.6173, 25.7423, 26.9923, 30.9729, 39.6331, 52.762, 60.7668, 69.492" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.9692, 18.3822, 21.5158, 27.6823, 36.882, 49.8959, 68.4428" \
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
            "6.87547, 5.63423, 4.17795, 2.35969, 0.179434, -2.36281, -5.17819", \
            "7.67474, 6.63281, 5.17653, 3.35827, 1.17802, -1.5138, -4.32917", \
            "9.40569, 8.36375, 6.58912, 4.77086, 2.5906, -0.101207, -2.91659", \
            "12.0683, 10.6672, 8.73051, 6.58361, 4.24243, 1.55061, -1.13977", \
            "15.4161, 14.015, 11.7384, 9.12544, 6.40349, 3.53441, 0.651264", \
            "19.9923, 18.5913, 15.9329, 12.7786, 9.48473, 6.04926, 2.93875", \
            "26.0299, 24.4137, 21.7554, 18.1187, 14.2779, 10.3295, 6.44598" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.07788, 0.594468, -2.33221, -7.29522, -13.779, -21.7078, -31.0817", \
            "3.07788, 1.59447, -1.33221, -6.17022, -12.654, -20.5828, -30.2142", \
            "4.82638, 3.46796, 0.54128, -4.17172, -10.6555, -19.0839, -28.7152", \
            "8.38746, 7.02905, 4.10237, -0.610636, -7.4384, -16.2247, -26.4294", \
            "13.7611, 12.4027, 9.47605, 4.76305, -2.06471, -11.3711, -22.8467", \
            "21.8128, 20.4544, 17.5277, 12.6876, 5.8598, -3.79696, -16.1438", \
            "33.7947, 32.2194, 29.1826, 24.3424, 17.2759, 7.38557, -5.83021" \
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
            "-2.85823, -2.11424, -0.998258, 0.489716, 2.34968, 4.76764, 6.9772", \
            "-3.85823, -2.98924, -1.87326, -0.385284, 1.47468, 3.89264, 6.2272", \
            "-5.10823, -4.23924, -3.12326, -1.63528, 0.224685, 2.64264, 4.9772", \
            "-6.85823, -5.98924, -4.66392, -3.17594, -1.19097, 0.981476, 3.31603", \
            "-9.35823, -8.29043, -6.77389, -5.08146, -2.90233, -0.604881, 1.72967", \
            "-12.4702, -11.4024, -9.7094, -7.76846, -5.46277, -2.89043, -0.555877", \
            "-16.3419, -15.1491, -13.4561, -11.5151, -9.20942, -6.63709, -4.05253" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.91392, 9.15219, 11.7375, 15.8368, 21.2813, 28.2188, 36.6494", \
            "6.91392, 8.15219, 10.7375, 14.8368, 20.4063, 27.3438, 35.7744", \
            "5.54575, 6.90902, 9.49438, 13.7186, 19.2881, 26.3507, 34.7812", \
            "4.05941, 5.42268, 8.00804, 12.3573, 18.0595, 25.247, 33.8025", \
            "1.56045, 2.92372, 5.66477, 10.4278, 16.6677, 24.2019, 32.9653", \
            "-2.46088, -1.48887, 1.41346, 6.64531, 13.8851, 22.2264, 31.8056", \
            "-8.62161, -7.84567, -5.29538, 0.25232, 8.49214, 18.5673, 29.4972" \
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
