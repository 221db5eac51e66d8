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
      capacitance : 0.469881;
      rise_capacitance : 0.469881;
      fall_capacitance : 0.468816;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "36.4091, 36.6591, 37.5351, 41.8857, 53.4427, 74.0588, 87.4087, 102.912" \
          );
        }
        fall_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "26.3251, 26.5441, 28.5702, 36.5607, 48.865, 65.6395, 76.0541, 87.9779" \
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
            "10.6937, 9.12028, 6.84913, 3.88025, -0.0472316, -5.13443, -11.9068", \
            "11.8975, 10.3241, 8.17792, 5.20903, 1.28155, -3.80564, -10.578", \
            "14.2002, 12.6268, 10.2396, 7.27076, 3.34328, -1.74391, -8.69166", \
            "18.0548, 16.4814, 13.8986, 10.5798, 6.65236, 1.37866, -5.56909", \
            "23.7624, 22.1889, 19.2319, 15.346, 10.9021, 5.6284, -1.31934", \
            "31.7361, 30.1627, 26.9376, 22.3909, 17.104, 11.0265, 3.82554", \
            "42.4739, 40.9005, 37.4329, 32.3284, 26.0683, 18.9678, 10.6492" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "2.84483, 1.25806, -1.97226, -8.22931, -17.7312, -30.4778, -38.2104, -47.0508", \
            "3.84483, 2.38306, -0.722261, -6.97931, -16.3562, -29.1028, -36.8591, -45.6758", \
            "6.03212, 4.57035, 1.46503, -4.66703, -14.0439, -26.9277, -34.7741, -43.6795", \
            "10.5346, 8.81196, 5.70663, -0.425422, -9.96993, -23.2142, -31.3298, -40.4865", \
            "17.7174, 15.9948, 12.8895, 6.7574, -3.06965, -17.0719, -25.7194, -35.4261", \
            "28.142, 26.4194, 23.0276, 16.8955, 7.06848, -7.23149, -16.5608, -27.2372", \
            "42.8059, 41.0832, 37.6914, 31.2137, 21.296, 6.99604, -2.6434, -14.0686" \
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
            "-3.8205, -2.8205, -1.12119, 1.27743, 4.77802, 9.47777, 15.7297", \
            "-5.05723, -4.05723, -2.35792, 0.040704, 3.54129, 8.24104, 14.618", \
            "-7.05835, -6.05835, -4.35904, -1.83542, 1.66517, 6.36491, 12.7418", \
            "-10.1331, -9.00805, -7.18374, -4.66012, -1.15953, 3.54021, 9.91714", \
            "-14.3993, -13.1493, -11.1174, -8.36473, -4.73914, -0.0393996, 6.10955", \
            "-20.1663, -18.9163, -16.656, -13.4931, -9.64763, -4.6787, 1.59524", \
            "-27.883, -26.633, -24.2477, -21.0847, -16.85, -11.6455, -4.87152" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "11.6698, 13.1698, 15.9426, 21.5669, 29.614, 40.7973, 47.7506, 55.6713", \
            "10.1248, 11.6248, 14.3976, 20.0219, 28.232, 39.5403, 46.4852, 54.5393", \
            "8.05311, 9.55311, 12.4509, 18.0753, 26.2853, 37.7269, 44.7443, 52.7259", \
            "5.84108, 7.11672, 10.0145, 15.775, 24.1491, 35.5907, 42.638, 50.7166", \
            "2.62914, 3.90478, 6.80258, 12.8093, 21.7329, 33.5125, 40.6111, 48.7759", \
            "-1.96896, -0.693323, 1.88619, 8.12882, 17.89, 30.7413, 38.3928, 46.8935", \
            "-8.38377, -7.39079, -5.11743, 0.728382, 11.1019, 25.7902, 34.2993, 43.5494" \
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
            "48.8985, 53.9672, 62.1976, 75.8595, 100.139, 147.019, 240.272", \
            "50.3799, 55.4487, 63.6788, 77.3417, 101.621, 148.537, 241.812", \
            "53.3797, 58.4486, 66.679, 80.341, 104.623, 151.578, 244.948", \
            "59.0269, 64.0968, 72.3276, 85.99, 110.27, 157.228, 250.617", \
            "67.7766, 72.8499, 81.0828, 94.7458, 119.026, 165.996, 259.441", \
            "80.1425, 85.221, 93.4547, 107.117, 131.395, 178.361, 271.785", \
            "97.2815, 102.366, 110.6, 124.271, 148.555, 195.52, 288.938" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4767, 25.5479, 38.1315, 62.2068, 110.984, 210.617, 412.98", \
            "18.4733, 25.5518, 38.1299, 62.2089, 110.981, 210.614, 413.017", \
            "18.4719, 25.5432, 38.1325, 62.2051, 110.98, 210.614, 413.013", \
            "18.4673, 25.5487, 38.1324, 62.2073, 110.986, 210.616, 413.013", \
            "18.487, 25.5568, 38.141, 62.216, 110.991, 210.62, 413.017", \
            "18.4951, 25.5729, 38.1469, 62.2235, 110.991, 210.621, 413.016", \
            "18.5162, 25.5922, 38.1676, 62.2522, 111.011, 210.637, 413.016" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1692, 53.6916, 62.4013, 75.3811, 96.9688, 136.96, 215.621", \
            "49.6715, 55.1913, 63.9025, 76.8822, 98.4718, 138.508, 217.187", \
            "52.6893, 58.2108, 66.9223, 79.9024, 101.494, 141.563, 220.291", \
            "58.4284, 63.9491, 72.6627, 85.6473, 107.242, 147.31, 226.101", \
            "67.3863, 72.9, 81.611, 94.5995, 116.2, 156.284, 235.127", \
            "80.1066, 85.617, 94.3285, 107.329, 128.945, 169.037, 247.866", \
            "97.9448, 103.435, 112.132, 125.132, 146.75, 186.851, 265.699" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6451, 26.0649, 36.4, 55.1952, 92.3431, 168.853, 326.314", \
            "19.6594, 26.0406, 36.4016, 55.2015, 92.3415, 168.863, 326.318", \
            "19.6486, 26.0666, 36.4098, 55.2034, 92.3399, 168.869, 326.332", \
            "19.6962, 26.0766, 36.4288, 55.2196, 92.3539, 168.867, 326.314", \
            "19.7081, 26.0928, 36.4447, 55.2283, 92.3499, 168.874, 326.33", \
            "19.7437, 26.1741, 36.503, 55.2712, 92.3824, 168.893, 326.331", \
            "19.8005, 26.2219, 36.5353, 55.2823, 92.3823, 168.881, 326.345" \
          );
        }
      }
    }
  }
}
