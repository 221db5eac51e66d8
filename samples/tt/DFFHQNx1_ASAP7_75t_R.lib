/* apcorner_tt_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner tt */
library (apcorner_tt_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at tt (TT, 0.7 V, 25 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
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
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P70V_25C_TT) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P70V_25C_TT;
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
      capacitance : 0.469884;
      rise_capacitance : 0.469884;
      fall_capacitance : 0.468817;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "40.8935, 41.0498, 41.5185, 44.956, 55.1123, 74.331, 87.4153, 102.769" \
          );
        }
        fall_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "26.3352, 26.4915, 28.679, 36.4915, 48.8352, 65.7102, 76.0686, 88.2102" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.552636;
      rise_capacitance : 0.550007;
      fall_capacitance : 0.552636;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.97375, 8.41125, 6.0675, 2.9425, -1.12, -6.58875, -13.7762", \
            "11.1029, 9.54036, 7.19661, 4.07161, 0.00910738, -5.30339, -12.4909", \
            "13.1729, 11.6104, 9.26663, 5.98538, 1.92288, -3.38962, -10.4209", \
            "17.1247, 15.5622, 12.906, 9.31225, 5.0935, -0.219004, -7.4065", \
            "22.5821, 21.0196, 18.2071, 14.1446, 9.30083, 3.67583, -3.35542", \
            "30.674, 29.1115, 25.9865, 21.299, 15.8302, 9.26775, 1.76775", \
            "41.7769, 40.0581, 37.0894, 31.9331, 25.5269, 18.1831, 9.4331" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "1.91022, 0.34772, -2.62103, -8.87103, -18.246, -31.0585, -38.8782, -48.0898", \
            "3.05635, 1.49385, -1.4749, -7.56865, -16.9436, -29.7561, -37.5364, -46.6311", \
            "5.34861, 3.78611, 0.661115, -5.27639, -14.6514, -27.4639, -35.3609, -44.1826", \
            "9.74212, 8.17962, 5.05462, -1.03913, -10.5704, -23.8516, -31.8624, -41.0391", \
            "17.192, 15.4732, 12.192, 6.09823, -3.58927, -17.4955, -26.1803, -35.933", \
            "27.6982, 25.9794, 22.5419, 16.2919, 6.60443, -7.77057, -16.962, -27.6143", \
            "42.4069, 40.6881, 37.4069, 30.6881, 20.8444, 6.46937, -3.15448, -14.4681" \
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
            "-4.01146, -2.91771, -1.19896, 1.30104, 4.73854, 9.58229, 15.9885", \
            "-5.15759, -4.06384, -2.34509, 0.154907, 3.59241, 8.27991, 14.6862", \
            "-7.06781, -6.13031, -4.41156, -1.91156, 1.68219, 6.36969, 12.6197", \
            "-10.1242, -9.03041, -7.15541, -4.65541, -1.21791, 3.46959, 9.71959", \
            "-14.3266, -13.2329, -11.0454, -8.38915, -4.7954, -0.107896, 5.98585", \
            "-20.2483, -18.8421, -16.6546, -13.6858, -9.77958, -4.62333, 1.47042", \
            "-28.0802, -26.674, -24.4865, -21.3615, -17.1427, -11.674, -4.95523" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "11.6674, 13.0737, 15.8862, 21.5112, 29.6362, 40.8862, 47.8833, 56.0424", \
            "10.1619, 11.5682, 14.3807, 20.0057, 28.2869, 39.5369, 46.534, 54.6932", \
            "8.09191, 9.49816, 12.4669, 18.0919, 26.3732, 37.7794, 44.6314, 52.7794", \
            "5.8337, 7.0837, 10.0525, 15.8337, 24.115, 35.5212, 42.6857, 50.5212", \
            "2.63458, 4.04083, 6.85333, 12.7908, 21.6971, 33.4158, 40.5646, 48.5721", \
            "-2.25821, -1.00821, 1.80429, 8.21054, 17.898, 30.7105, 38.2541, 46.648", \
            "-9.59739, -8.19114, -5.22239, 0.871365, 10.8714, 25.4026, 33.9756, 43.2151" \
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
            "48.8985, 53.9672, 62.1976, 75.8595, 100.141, 147.086, 240.433", \
            "50.3799, 55.4487, 63.6788, 77.3417, 101.623, 148.567, 241.915", \
            "53.3797, 58.4486, 66.679, 80.3414, 104.623, 151.567, 244.914", \
            "59.0269, 64.0968, 72.3276, 85.99, 110.271, 157.215, 250.562", \
            "67.7766, 72.8499, 81.0828, 94.7458, 119.027, 165.971, 259.319", \
            "80.1425, 85.221, 93.4547, 107.117, 131.395, 178.34, 271.69", \
            "97.2815, 102.366, 110.6, 124.271, 148.554, 195.5, 288.849" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4767, 25.5479, 38.1315, 62.2068, 110.985, 210.622, 413.037", \
            "18.4733, 25.5518, 38.1299, 62.2089, 110.982, 210.622, 413.038", \
            "18.4719, 25.5432, 38.1325, 62.2057, 110.985, 210.622, 413.037", \
            "18.4673, 25.5487, 38.1324, 62.2073, 110.985, 210.623, 413.038", \
            "18.487, 25.5568, 38.141, 62.216, 110.992, 210.625, 413.038", \
            "18.4951, 25.5729, 38.1469, 62.2235, 110.99, 210.623, 413.039", \
            "18.5162, 25.5922, 38.1676, 62.2528, 111.01, 210.634, 413.039" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1651, 53.6926, 62.4128, 75.3833, 96.9718, 137.038, 215.803", \
            "49.6675, 55.1926, 63.914, 76.8844, 98.4723, 138.54, 217.305", \
            "52.6855, 58.2122, 66.934, 79.9048, 101.494, 141.562, 220.328", \
            "58.4249, 63.9509, 72.6745, 85.6499, 107.242, 147.312, 226.083", \
            "67.3832, 72.9021, 81.623, 94.6023, 116.201, 156.277, 235.056", \
            "80.1034, 85.6192, 94.3407, 107.333, 128.947, 169.034, 247.824", \
            "97.9422, 103.437, 112.143, 125.135, 146.756, 186.853, 265.664" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6587, 26.0805, 36.4063, 55.1977, 92.3294, 168.859, 326.347", \
            "19.6744, 26.0576, 36.4078, 55.204, 92.3284, 168.858, 326.346", \
            "19.6642, 26.0819, 36.416, 55.2059, 92.3303, 168.858, 326.347", \
            "19.7111, 26.0934, 36.435, 55.2221, 92.3375, 168.862, 326.348", \
            "19.7229, 26.1076, 36.4508, 55.2307, 92.3409, 168.863, 326.348", \
            "19.7561, 26.1888, 36.509, 55.275, 92.3722, 168.881, 326.354", \
            "19.8132, 26.2362, 36.5412, 55.2846, 92.3755, 168.88, 326.361" \
          );
        }
      }
    }
  }
}
