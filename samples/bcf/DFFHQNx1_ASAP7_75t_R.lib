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
            "24.5681, 24.6931, 25.9431, 30.2158, 39.5343, 52.9839, 61.1308, 69.9262" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.1652, 17.7065, 20.9545, 27.6904, 37.4455, 51.3135, 71.4819" \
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
            "6.25735, 5.25735, 3.72817, 1.8459, -0.5061, -3.32785, -6.19327", \
            "7.25735, 6.25735, 4.72817, 2.8459, 0.4939, -2.32785, -5.37429", \
            "9.00219, 7.82402, 6.29484, 4.41258, 2.06057, -0.972788, -3.89423", \
            "11.6622, 10.484, 8.4719, 6.31002, 3.95802, 1.05294, -1.8685", \
            "15.3382, 13.8812, 11.6418, 9.05832, 6.27581, 3.37073, 0.209034", \
            "20.0303, 18.5733, 15.9038, 12.7712, 9.44374, 5.92677, 2.76507", \
            "25.7385, 24.0568, 21.3873, 17.7015, 13.8446, 9.71013, 5.68332" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.04819, 0.537605, -2.51571, -7.41716, -13.9728, -22.1826, -31.8496", \
            "3.04819, 1.5376, -1.36453, -6.26598, -12.8216, -21.0314, -30.6984", \
            "4.98402, 3.59843, 0.696295, -4.08015, -10.8029, -19.2734, -29.2073", \
            "8.75754, 7.37195, 4.46981, -0.306636, -7.02937, -16.1145, -26.6672", \
            "14.6187, 13.2332, 10.331, 5.55458, -1.47192, -11.0102, -22.3634", \
            "23.2967, 21.9111, 18.7696, 13.9932, 7.0931, -2.65479, -15.008", \
            "36.1428, 34.7572, 31.6157, 26.5907, 19.6907, 9.94278, -3.31798" \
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
            "-2.73607, -1.98203, -0.850967, 0.845624, 2.90305, 5.32131, 7.74458", \
            "-3.73607, -2.98203, -1.72597, -0.0293757, 2.02805, 4.44631, 6.86958", \
            "-5.06855, -4.31451, -3.05845, -1.36186, 0.695563, 3.11382, 5.67601", \
            "-6.98353, -6.09586, -4.8398, -3.14321, -1.08578, 1.33247, 3.89467", \
            "-9.73098, -8.63043, -7.00491, -5.30832, -3.08236, -0.539101, 1.79776", \
            "-12.7386, -11.638, -10.0125, -8.07361, -5.62082, -2.93575, -0.348892", \
            "-16.4069, -15.3063, -13.6808, -11.5727, -9.11991, -6.20128, -3.36442" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.59081, 9.09081, 11.6588, 15.8228, 21.3832, 28.7151, 37.2263", \
            "6.59081, 7.78242, 10.487, 14.651, 20.374, 27.7059, 36.3421", \
            "5.07814, 6.39475, 9.09935, 13.2634, 18.9864, 26.3183, 35.1037", \
            "2.92739, 4.244, 6.9486, 11.4622, 17.3522, 24.8091, 33.5946", \
            "-0.289612, 0.830021, 3.72597, 8.48301, 14.9278, 22.89, 31.8861", \
            "-5.80444, -4.68481, -1.78886, 3.28323, 10.603, 19.2268, 29.2052", \
            "-13.6171, -12.4975, -10.2728, -5.53297, 2.48435, 12.6966, 24.0129" \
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
            "33.5086, 36.7493, 42.0045, 50.7031, 65.922, 94.9383, 152.603", \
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
            "33.6243, 37.148, 42.7934, 51.4548, 65.9753, 92.9357, 145.887", \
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
