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
  lu_table_template (constraint_template_7x8_58308a15) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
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
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.3591, 28.3591, 29.2528, 32.5818, 40.269, 53.1437, 69.5222" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.9575, 18.363, 21.5393, 27.7988, 36.9854, 49.8802, 68.6709" \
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
            "6.86992, 5.63357, 4.12578, 2.34655, 0.139069, -2.49668, -5.40614", \
            "7.65383, 6.61631, 5.10852, 3.3293, 1.12181, -1.51393, -4.20634", \
            "9.43105, 8.24361, 6.73582, 4.70106, 2.49357, -0.142173, -2.83458", \
            "11.9533, 10.7658, 8.78945, 6.52556, 4.31807, 1.68232, -1.01008", \
            "15.4688, 13.9977, 11.7525, 9.12917, 6.41121, 3.54741, 0.85501", \
            "19.9777, 18.5065, 15.9547, 12.7831, 9.49313, 6.05011, 2.90753", \
            "25.7282, 24.2571, 21.8354, 18.1303, 14.3304, 10.3287, 6.44236" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.1458, 0.607189, -2.47546, -7.36002, -13.8263, -21.7869, -31.4143", \
            "3.1458, 1.60719, -1.35046, -6.23502, -12.7013, -20.6619, -30.4664", \
            "5.0238, 3.48519, 0.527541, -4.21209, -10.6784, -19.0363, -28.8408", \
            "8.45511, 7.0415, 4.20885, -0.530782, -7.43153, -16.2121, -26.461", \
            "13.9193, 12.3029, 9.47025, 4.73061, -2.17013, -11.3888, -22.8971", \
            "21.9515, 20.335, 17.5024, 12.7627, 5.86199, -3.88323, -16.2976", \
            "33.7084, 32.2829, 29.1343, 24.3947, 17.245, 7.62475, -6.03755" \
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
            "-2.75501, -2.15383, -0.951458, 0.537984, 2.47695, 4.86545, 7.1045", \
            "-3.90913, -3.1497, -1.94733, -0.457891, 1.48108, 3.86958, 6.23363", \
            "-5.1798, -4.42037, -3.218, -1.72856, 0.210409, 2.59891, 4.96296", \
            "-6.85555, -6.09612, -4.73027, -3.11583, -1.17686, 0.967882, 3.1655", \
            "-9.29628, -8.3407, -6.84106, -5.03189, -2.92539, -0.608854, 1.58876", \
            "-12.502, -11.3775, -9.75282, -7.81865, -5.38355, -2.85541, -0.657795", \
            "-16.3171, -15.1926, -13.9448, -11.806, -9.37093, -6.71779, -4.08557" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "7.88403, 9.17306, 11.8618, 15.9503, 21.4384, 28.2153, 32.1826, 36.8606", \
            "6.88403, 8.17306, 10.8618, 14.9503, 20.4384, 27.3628, 31.3543, 36.0081", \
            "5.48299, 6.89702, 9.58576, 13.6742, 19.1624, 26.2797, 30.1993, 34.5937", \
            "3.93089, 5.34492, 8.03366, 12.2676, 18.0018, 25.1192, 29.1934, 33.6308", \
            "1.42739, 2.84142, 5.66745, 10.3293, 16.6139, 24.1831, 28.2632, 32.6947", \
            "-2.7754, -1.64899, 1.39092, 6.49317, 13.7778, 22.0918, 26.6624, 31.4658", \
            "-9.06144, -8.86059, -5.40297, -0.300719, 7.83262, 17.6856, 23.3174, 28.8308" \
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
