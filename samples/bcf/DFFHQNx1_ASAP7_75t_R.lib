/* apcorner_bcf_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner bcf */
library (apcorner_bcf_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at bcf (FF, 0.77 V, -40 C)";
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
  nom_temperature : -40;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_M40C_FF) {
    process : 1;
    temperature : -40;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_M40C_FF;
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
      capacitance : 0.511074;
      rise_capacitance : 0.511074;
      fall_capacitance : 0.510005;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "26.9014, 26.9715, 27.857, 31.6314, 40.0696, 53.0122, 61.0831, 69.8593" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.1439, 17.689, 20.9598, 27.7346, 37.5447, 51.3275, 71.5832" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.607571;
      rise_capacitance : 0.606713;
      fall_capacitance : 0.607571;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.24523, 5.24523, 3.68218, 1.92086, -0.517006, -3.4054, -6.3858", \
            "7.08652, 6.26755, 4.7045, 2.94318, 0.505311, -2.38308, -5.36349", \
            "9.00223, 7.86166, 6.29861, 4.28864, 1.97577, -0.912617, -3.89302", \
            "11.7238, 10.3618, 8.47487, 6.30517, 3.9923, 1.10391, -1.87649", \
            "15.2511, 13.8891, 11.656, 9.06265, 6.28732, 3.39893, 0.418528", \
            "19.9289, 18.5669, 15.9298, 12.7812, 9.45372, 5.94052, 2.69911", \
            "25.3652, 24.0033, 21.5605, 17.8424, 13.8789, 9.73631, 5.66231" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.16641, 0.548371, -2.44846, -7.48027, -14.1155, -22.2752, -32.1585", \
            "3.16641, 1.54837, -1.32346, -6.23027, -12.8655, -21.0252, -30.9085", \
            "5.03213, 3.56722, 0.695393, -4.08642, -10.7216, -19.253, -29.1363", \
            "8.85688, 7.39197, 4.52015, -0.261669, -7.20337, -16.1551, -26.5354", \
            "14.6407, 13.1758, 10.3039, 5.52212, -1.41958, -10.8669, -22.2471", \
            "23.3236, 21.8587, 18.7516, 13.9698, 7.02805, -2.63076, -14.9394", \
            "36.1314, 34.8224, 31.7153, 26.6445, 19.7028, 10.044, -3.26462" \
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
            "-2.83717, -2.02256, -0.800654, 0.828559, 2.86507, 5.30889, 7.8141", \
            "-3.90704, -3.09243, -1.74552, -0.11631, 1.92021, 4.36403, 6.99423", \
            "-5.24437, -4.42977, -3.08286, -1.45364, 0.582871, 3.02669, 5.49822", \
            "-7.11664, -6.17704, -4.83013, -3.20091, -1.1644, 1.27942, 3.75095", \
            "-9.69785, -8.63325, -7.11847, -5.24827, -3.01117, -0.567349, 1.70881", \
            "-12.8994, -11.8348, -10.1301, -8.05739, -5.49102, -2.79845, -0.522289", \
            "-16.6055, -15.4159, -14.1795, -11.9191, -9.20816, -6.32993, -3.41985" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "7.80138, 9.0339, 11.653, 15.8528, 21.4919, 28.7296, 32.7768, 37.5658", \
            "6.40514, 7.63765, 10.4905, 14.6903, 20.3294, 27.567, 31.9112, 36.4032", \
            "4.84914, 6.27453, 9.12734, 13.3272, 18.9663, 26.3289, 30.4441, 34.9202", \
            "2.78434, 4.20973, 7.06254, 11.3874, 17.2695, 24.7572, 28.9153, 33.4734", \
            "-0.56078, 0.864607, 3.71741, 8.50461, 14.8342, 22.8379, 27.0962, 31.5541", \
            "-5.96345, -4.79855, -1.94575, 3.19149, 10.5211, 19.1936, 23.9081, 28.7823", \
            "-14.5079, -13.343, -10.8482, -6.05926, 1.81979, 11.5913, 17.7281, 23.3779" \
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
            "33.5086, 36.7493, 42.0045, 50.7031, 65.922, 94.9384, 152.603", \
            "34.8708, 38.1107, 43.3661, 52.0656, 67.2829, 96.3468, 153.963", \
            "37.5303, 40.771, 46.0263, 54.7261, 69.9442, 99.0138, 156.623", \
            "41.8336, 45.0753, 50.3319, 59.032, 74.2504, 103.345, 161.062", \
            "47.806, 51.0482, 56.3019, 65, 80.2192, 109.314, 167.096", \
            "55.7973, 59.0429, 64.3017, 73.0039, 88.2239, 117.317, 175.058", \
            "65.949, 69.196, 74.4544, 83.1615, 98.3826, 127.466, 185.192" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9773, 16.5245, 24.5707, 39.789, 70.399, 132.849, 259.821", \
            "12.021, 16.52, 24.5667, 39.7947, 70.403, 132.841, 259.834", \
            "12.0272, 16.5229, 24.5733, 39.7976, 70.3956, 132.849, 259.836", \
            "12.0388, 16.5337, 24.5787, 39.8023, 70.4022, 132.859, 259.829", \
            "12.0339, 16.5293, 24.5751, 39.7985, 70.4005, 132.85, 259.849", \
            "12.0432, 16.5409, 24.5901, 39.8139, 70.4091, 132.862, 259.838", \
            "12.0351, 16.5368, 24.5969, 39.8254, 70.4199, 132.868, 259.856" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.251, 35.7774, 41.4203, 50.082, 64.6026, 91.5117, 144.611", \
            "33.6243, 37.148, 42.7934, 51.4548, 65.9753, 92.9358, 145.887", \
            "36.3258, 39.8516, 45.4947, 54.1602, 68.6823, 95.6368, 148.544", \
            "40.8216, 44.3449, 49.9873, 58.655, 73.1795, 100.17, 153.252", \
            "47.1278, 50.651, 56.2999, 64.9723, 79.5013, 106.496, 159.508", \
            "55.6443, 59.1531, 64.7901, 73.4614, 87.9964, 114.997, 168.029", \
            "66.75, 70.2478, 75.8748, 84.5464, 99.0878, 126.086, 179.12" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.43, 16.6915, 23.8313, 36.9239, 62.8047, 115.741, 224.258", \
            "12.4244, 16.6871, 23.819, 36.9351, 62.803, 115.728, 224.237", \
            "12.4331, 16.6752, 23.8449, 36.9431, 62.8061, 115.728, 224.256", \
            "12.4413, 16.6843, 23.8547, 36.9496, 62.8105, 115.733, 224.267", \
            "12.4803, 16.7574, 23.8912, 36.9658, 62.8295, 115.74, 224.26", \
            "12.4821, 16.7425, 23.8906, 36.9827, 62.8296, 115.748, 224.258", \
            "12.586, 16.8078, 23.949, 37.0141, 62.841, 115.746, 224.289" \
          );
        }
      }
    }
  }
}
