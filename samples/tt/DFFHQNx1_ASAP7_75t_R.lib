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
            "40.854, 41.0103, 41.6353, 44.9165, 54.7603, 74.2915, 87.3601, 102.885" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.3101, 26.4664, 28.6539, 36.6226, 48.9664, 65.6851, 88.1851" \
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
            "9.96181, 8.24306, 6.05556, 2.77431, -1.28819, -6.60069, -13.7882", \
            "11.0896, 9.52706, 7.18331, 4.05831, -0.00418605, -5.31669, -12.5042", \
            "13.1571, 11.5946, 9.25086, 5.96961, 2.06336, -3.24914, -10.4366", \
            "17.1042, 15.5417, 12.8855, 9.29174, 5.07299, -0.239507, -7.42701", \
            "22.743, 21.0243, 18.2118, 14.1493, 9.3055, 3.6805, -3.35075", \
            "30.8252, 29.1065, 25.9815, 21.294, 15.8252, 9.26273, 1.76273", \
            "41.7268, 40.1643, 37.0393, 31.8831, 25.4768, 18.2893, 9.53933" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "1.90835, 0.345847, -2.77915, -8.8729, -18.4042, -31.0604, -38.8296, -48.0917", \
            "3.24419, 1.52544, -1.44331, -7.53706, -16.9121, -29.7246, -37.5048, -46.5996", \
            "5.34337, 3.78087, 0.655871, -5.28163, -14.6566, -27.4691, -35.3662, -44.1879", \
            "9.9234, 8.20465, 5.07965, -1.0141, -10.5453, -23.8266, -31.8374, -41.0141", \
            "17.1751, 15.4564, 12.1751, 6.08137, -3.60613, -17.5124, -26.1972, -35.9499", \
            "27.671, 25.9523, 22.5148, 16.2648, 6.57728, -7.79772, -16.9892, -27.6415", \
            "42.5561, 40.6811, 37.3999, 30.6811, 20.8374, 6.46239, -3.16146, -14.4751" \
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
            "-3.81669, -2.87919, -1.00419, 1.33956, 4.77706, 9.62081, 16.0271", \
            "-5.15254, -4.21504, -2.34004, 0.159963, 3.59746, 8.28496, 14.6912", \
            "-7.25172, -6.15797, -4.43922, -1.93922, 1.65453, 6.34203, 12.7483", \
            "-10.1142, -9.02049, -7.30174, -4.64549, -1.20799, 3.47951, 9.72951", \
            "-14.5034, -13.2534, -11.2222, -8.40969, -4.81594, -0.128436, 5.96531", \
            "-20.2285, -18.9785, -16.6347, -13.666, -9.75973, -4.60348, 1.49027", \
            "-28.0527, -26.8027, -24.4589, -21.3339, -17.1152, -11.8027, -4.9277" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "11.6534, 13.0597, 16.0284, 21.6534, 29.7784, 40.8722, 47.8187, 56.0284", \
            "9.96181, 11.5243, 14.3368, 20.1181, 28.2431, 39.4931, 46.5296, 54.8056", \
            "7.89427, 9.45677, 12.4255, 18.0505, 26.3318, 37.738, 44.7462, 52.738", \
            "5.63876, 7.04501, 10.0138, 15.795, 24.0763, 35.6388, 42.6975, 50.6388", \
            "2.63142, 3.88142, 6.85017, 12.7877, 21.5377, 33.4127, 40.612, 48.5689", \
            "-2.06755, -0.973796, 1.8387, 8.0887, 17.7762, 30.745, 38.3391, 46.6825", \
            "-9.39794, -8.14794, -5.33544, 0.758314, 10.9146, 25.4458, 34.0188, 43.2583" \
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
            "48.8985, 53.9672, 62.1976, 75.8595, 100.14, 147.022, 240.272", \
            "50.3799, 55.4487, 63.6788, 77.3417, 101.622, 148.538, 241.812", \
            "53.3797, 58.4486, 66.679, 80.3414, 104.623, 151.582, 244.948", \
            "59.0269, 64.0968, 72.3276, 85.99, 110.271, 157.231, 250.617", \
            "67.7766, 72.8499, 81.0828, 94.7458, 119.026, 166.001, 259.442", \
            "80.1425, 85.221, 93.4547, 107.117, 131.396, 178.365, 271.791", \
            "97.2815, 102.366, 110.6, 124.271, 148.555, 195.522, 288.944" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4767, 25.5479, 38.1315, 62.2068, 110.985, 210.624, 412.98", \
            "18.4733, 25.5518, 38.1299, 62.2089, 110.982, 210.619, 413.019", \
            "18.4719, 25.5432, 38.1325, 62.2057, 110.981, 210.625, 413.015", \
            "18.4673, 25.5487, 38.1324, 62.2073, 110.987, 210.626, 413.013", \
            "18.487, 25.5568, 38.141, 62.216, 110.991, 210.631, 413.029", \
            "18.4951, 25.5729, 38.1469, 62.2235, 110.992, 210.629, 413.036", \
            "18.5162, 25.5922, 38.1676, 62.2528, 111.012, 210.644, 413.037" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1651, 53.6926, 62.4128, 75.3833, 96.9694, 136.963, 215.612", \
            "49.6675, 55.1926, 63.914, 76.8844, 98.4719, 138.511, 217.177", \
            "52.6855, 58.2122, 66.934, 79.9048, 101.494, 141.57, 220.285", \
            "58.4249, 63.9509, 72.6745, 85.6499, 107.242, 147.32, 226.101", \
            "67.3832, 72.9021, 81.623, 94.6023, 116.201, 156.292, 235.127", \
            "80.1034, 85.6192, 94.3407, 107.333, 128.947, 169.047, 247.869", \
            "97.9422, 103.437, 112.143, 125.135, 146.756, 186.857, 265.705" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6587, 26.0805, 36.4063, 55.1977, 92.3315, 168.859, 326.318", \
            "19.6744, 26.0576, 36.4078, 55.204, 92.3295, 168.867, 326.332", \
            "19.6642, 26.0819, 36.416, 55.2059, 92.3284, 168.875, 326.348", \
            "19.7111, 26.0934, 36.435, 55.2221, 92.3419, 168.874, 326.357", \
            "19.7229, 26.1076, 36.4508, 55.2307, 92.3386, 168.878, 326.361", \
            "19.7561, 26.1888, 36.509, 55.275, 92.3716, 168.898, 326.37", \
            "19.8132, 26.2362, 36.5412, 55.2846, 92.3773, 168.886, 326.378" \
          );
        }
      }
    }
  }
}
