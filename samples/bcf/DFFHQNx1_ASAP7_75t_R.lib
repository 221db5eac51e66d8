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
            "6.26164, 5.26164, 3.72841, 1.84538, -0.507268, -3.32953, -6.19263", \
            "7.26164, 6.26164, 4.72841, 2.84538, 0.492732, -2.32953, -5.37376", \
            "9.00409, 7.8253, 6.29207, 4.40904, 2.05639, -0.976161, -3.89539", \
            "11.6627, 10.4839, 8.472, 6.30883, 3.95619, 1.05371, -2.02599", \
            "15.3382, 13.8812, 11.6417, 9.05838, 6.27599, 3.37351, 0.293816", \
            "20.0308, 18.5738, 15.9034, 12.7703, 9.44397, 5.92618, 2.61071", \
            "25.7403, 24.0568, 21.3865, 17.7011, 13.8436, 9.70999, 5.70091" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.03159, 0.526385, -2.5184, -7.41816, -13.9758, -22.1912, -31.8623", \
            "3.03159, 1.52638, -1.37211, -6.27187, -12.8295, -21.0449, -30.716", \
            "4.98173, 3.60152, 0.703031, -4.07173, -10.8026, -19.2731, -29.2079", \
            "8.95261, 7.34527, 4.44677, -0.327984, -7.05886, -16.1158, -26.6668", \
            "14.643, 13.1607, 10.2622, 5.48745, -1.47195, -11.0037, -22.3612", \
            "23.2825, 21.8001, 18.9016, 14.1269, 7.16746, -2.60539, -14.9629", \
            "36.1358, 34.6535, 31.509, 26.7342, 19.7748, 9.77417, -3.37876" \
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
            "-2.73606, -1.98202, -0.85096, 0.845634, 2.90307, 5.32135, 7.74466", \
            "-3.73606, -2.98202, -1.72596, -0.0293663, 2.02807, 4.44635, 6.86966", \
            "-5.06854, -4.3145, -3.05844, -1.36184, 0.695593, 3.11387, 5.67611", \
            "-6.9835, -6.09613, -4.84007, -3.14347, -1.08604, 1.33224, 3.89448", \
            "-9.73093, -8.62999, -7.00534, -5.30875, -3.08332, -0.540043, 1.79766", \
            "-12.7385, -11.6375, -10.0129, -8.07311, -5.62067, -2.93722, -0.349523", \
            "-16.4073, -15.3063, -13.6817, -11.5727, -9.12023, -6.19798, -3.36028" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.59081, 9.09081, 11.6588, 15.8228, 21.3833, 28.7153, 37.2258", \
            "6.59081, 7.78238, 10.487, 14.651, 20.3729, 27.7048, 36.3404", \
            "5.0781, 6.39468, 9.09926, 13.2633, 18.9852, 26.3171, 35.1032", \
            "2.92719, 4.24376, 6.94834, 11.4632, 17.3525, 24.8095, 33.5956", \
            "-0.288669, 0.82958, 3.72612, 8.48339, 14.9277, 22.8871, 31.8851", \
            "-5.80598, -4.68773, -1.79119, 3.28321, 10.6025, 19.4549, 29.2059", \
            "-13.6247, -12.5065, -10.2773, -5.53453, 2.49181, 12.7583, 24.0495" \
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
