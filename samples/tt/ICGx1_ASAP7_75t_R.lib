/* apcorner_tt_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner tt */
library (apcorner_tt_ICGx1_ASAP7_75t_R) {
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
  lu_table_template (mpw_constraint_template_9_99b7b290) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
  }
  cell (ICGx1_ASAP7_75t_R) {
    area : 0.26244;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 2.11079;
      rise_capacitance : 2.11079;
      fall_capacitance : 2.10933;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.2994, 14.2994, 17.1677, 22.3791, 29.479, 38.0743, 47.3797" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "27.8221, 29.8902, 34.1498, 44.4364, 59.0261, 67.862, 77.6157, 88.2095, 99.58" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.422034;
      rise_capacitance : 0.422034;
      fall_capacitance : 0.420947;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "37.3866, 38.0185, 39.9142, 44.8357, 55.4504, 73.1391, 84.2666, 97.2769", \
            "38.8866, 39.5185, 41.2547, 46.1763, 56.9714, 74.6601, 85.7359, 98.6072", \
            "41.7972, 42.4291, 44.1653, 49.0869, 59.882, 77.5707, 88.614, 101.518", \
            "46.6823, 47.3142, 49.0504, 53.972, 64.7671, 82.2156, 93.3135, 106.163", \
            "53.542, 54.1738, 55.9101, 60.8316, 71.4425, 88.8909, 99.9378, 112.838", \
            "62.9792, 63.6111, 65.3473, 70.2689, 80.6795, 98.1279, 108.96, 121.706", \
            "75.4608, 76.0927, 77.8289, 82.7505, 92.8605, 109.874, 120.802, 133.452" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.3296, 32.205, 30.9862, 29.6734, 28.4069, 28.4521, 29.4927", \
            "34.5231, 33.3985, 32.1798, 30.8669, 29.6005, 29.6457, 30.6863", \
            "37.0968, 35.9722, 34.8785, 33.5656, 32.2992, 32.3444, 33.3849", \
            "42.7757, 41.6511, 40.375, 39.0622, 37.7957, 37.8409, 38.8815", \
            "51.7838, 50.6592, 49.5082, 48.0097, 46.5584, 46.42, 47.4605", \
            "64.5525, 63.4279, 62.0762, 60.3779, 58.527, 58.1901, 59.033", \
            "82.16, 80.8331, 79.4813, 77.7831, 75.531, 74.394, 75.2369" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "-30.8182, -31.5293, -33.8402, -39.1134, -49.6736, -65.2304, -74.5384, -84.9118", \
            "-32.1815, -33.0909, -35.2768, -40.55, -51.1103, -66.667, -75.9751, -86.3484", \
            "-35.2276, -36.012, -38.1979, -43.4711, -54.0314, -69.5881, -78.8962, -89.2695", \
            "-39.9565, -40.7409, -42.9268, -48.2, -58.7602, -74.192, -83.4748, -93.8733", \
            "-46.7889, -47.5733, -49.7592, -55.0324, -65.4676, -80.7743, -89.9927, -100.331", \
            "-56.0358, -56.8202, -59.0061, -64.2793, -74.4646, -89.6463, -98.7611, -108.953", \
            "-68.306, -69.0904, -71.2763, -76.4245, -86.2347, -101.291, -110.303, -120.348" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.0904, -21.844, -21.4725, -20.7473, -20.1581, -19.566, -18.8283", \
            "-23.3769, -23.0022, -22.6308, -21.9055, -21.3163, -20.7242, -19.9865", \
            "-26.0175, -25.6428, -25.2714, -24.5462, -23.957, -23.3648, -22.6271", \
            "-31.5785, -31.2038, -30.8324, -30.1071, -29.518, -28.9258, -28.1881", \
            "-40.3557, -39.981, -39.4711, -38.5891, -37.8749, -37.2828, -36.8269", \
            "-52.3491, -51.9744, -51.3395, -50.3325, -49.3841, -48.792, -48.3361", \
            "-68.9937, -68.4286, -67.7938, -66.5499, -65.1844, -64.5923, -64.1364" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.4158;
      rise_capacitance : 0.4158;
      fall_capacitance : 0.41509;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "37.8977, 38.5018, 40.3142, 45.2511, 55.8995, 73.589, 84.7017, 97.6945", \
            "39.3977, 40.0018, 41.8142, 46.7511, 57.5245, 75.214, 86.235, 99.1135", \
            "42.4231, 43.0272, 44.8397, 49.7766, 60.55, 78.2394, 89.2, 102.139", \
            "47.6647, 48.2688, 50.0812, 54.8834, 65.6567, 83.1276, 94.2428, 107.152", \
            "55.1223, 55.7265, 57.3953, 62.3224, 73.0958, 90.5666, 101.45, 114.273", \
            "65.3179, 65.922, 67.5908, 72.518, 83.0634, 100.323, 111.368, 124.03", \
            "79.2787, 79.8829, 81.5517, 86.3385, 96.5969, 113.624, 124.582, 137.126" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.797, 32.7154, 31.5445, 30.149, 29.0699, 28.983, 30.0235", \
            "35.0393, 33.9577, 32.7868, 31.3914, 30.3122, 30.2253, 31.2659", \
            "37.3572, 36.2756, 35.1047, 33.7092, 32.4613, 32.3744, 33.54", \
            "41.8714, 40.7898, 39.6189, 38.2235, 36.9755, 36.8887, 37.8806", \
            "49.0875, 48.0059, 46.835, 45.4396, 44.0208, 43.766, 44.7579", \
            "59.782, 58.7004, 57.5295, 55.9317, 54.1114, 53.6556, 54.6476", \
            "75.1971, 74.1155, 72.7412, 70.941, 68.9187, 67.8624, 68.6543" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "-31.2624, -32.1066, -34.3797, -39.5722, -50.1757, -65.5672, -74.9003, -85.4353", \
            "-32.7624, -33.6066, -35.8797, -41.0722, -51.6757, -67.0672, -76.4003, -86.9353", \
            "-35.7858, -36.63, -38.9031, -44.0956, -54.699, -70.0905, -79.3846, -89.8337", \
            "-40.9485, -41.7927, -44.0659, -49.2583, -59.7368, -75.1283, -84.3832, -94.7464", \
            "-48.2507, -49.0949, -51.368, -56.5605, -66.9139, -82.3054, -91.5212, -101.799", \
            "-58.2678, -59.112, -61.3851, -66.5776, -76.806, -92.0725, -101.224, -111.441", \
            "-72.0472, -72.8914, -75.0395, -80.232, -90.0854, -105.102, -114.124, -124.22" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.5879, -22.2219, -21.8559, -21.1283, -20.6322, -20.0087, -19.2576", \
            "-23.8451, -23.4791, -23.1131, -22.3854, -21.7643, -21.1408, -20.3898", \
            "-26.0764, -25.7104, -25.3444, -24.6167, -23.9957, -23.3721, -22.6211", \
            "-30.5754, -30.2094, -29.8434, -28.9908, -28.3697, -27.7462, -27.2241", \
            "-37.6204, -37.2543, -36.7633, -35.9107, -35.2896, -34.6661, -34.144", \
            "-47.8258, -47.4598, -46.8438, -45.8662, -44.9973, -44.3737, -43.8517", \
            "-62.4878, -61.9609, -61.3449, -60.1519, -58.8152, -58.1917, -57.6696" \
          );
        }
      }
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      state_function : "CLK & IQ";
      clock_gate_out_pin : true;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.23, 16.3913, 22.3698, 34.1013, 57.4513, 104.029, 197.188", \
            "14.5845, 17.7523, 23.756, 35.5144, 58.8807, 105.518, 198.666", \
            "17.1732, 20.3589, 26.3863, 38.1731, 61.565, 108.233, 201.338", \
            "20.5841, 23.9192, 30.1214, 41.9402, 65.3552, 112.052, 205.318", \
            "25.2167, 28.5091, 34.6956, 46.7749, 70.3327, 117.039, 210.371", \
            "31.3946, 34.7556, 40.9029, 52.8511, 76.5259, 123.491, 216.817", \
            "39.0437, 42.7279, 48.9838, 60.9105, 84.5047, 131.449, 225.104" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.0357, 16.2453, 28.8276, 54.1934, 105.127, 207.11, 411.106", \
            "10.042, 16.2515, 28.8328, 54.205, 105.135, 207.113, 411.107", \
            "10.2629, 16.3877, 28.9053, 54.2254, 105.147, 207.124, 411.12", \
            "10.9154, 16.9927, 29.3827, 54.5546, 105.234, 207.126, 411.124", \
            "11.3558, 17.3487, 29.8633, 54.9763, 105.689, 207.43, 411.127", \
            "12.7016, 18.2798, 30.2484, 55.2409, 106.007, 207.791, 411.555", \
            "15.3392, 20.4271, 31.6977, 55.9648, 106.321, 208.144, 411.914" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6914, 15.3615, 20.3892, 30.2576, 49.9051, 89.0879, 167.428", \
            "14.1251, 16.7984, 21.8452, 31.7282, 51.3863, 90.6532, 168.988", \
            "17.0393, 19.733, 24.8022, 34.7095, 54.3844, 93.6406, 172.04", \
            "21.504, 24.3265, 29.4973, 39.4196, 59.1081, 98.4073, 176.947", \
            "27.6994, 30.6256, 35.8839, 45.9713, 65.7381, 105.029, 183.56", \
            "36.3365, 39.4918, 44.8785, 54.9543, 74.7978, 114.259, 192.769", \
            "48.4667, 52.0488, 57.7832, 67.9772, 87.7951, 127.234, 205.984" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.98546, 12.8101, 22.6108, 42.3995, 82.196, 161.898, 321.372", \
            "7.95095, 12.8244, 22.6117, 42.404, 82.1962, 161.904, 321.37", \
            "8.12862, 12.8916, 22.643, 42.4074, 82.1964, 161.907, 321.366", \
            "8.81521, 13.474, 23.0488, 42.625, 82.2321, 161.9, 321.361", \
            "9.78364, 14.2687, 23.7065, 43.1136, 82.5947, 162.088, 321.364", \
            "11.3995, 15.6726, 24.6962, 43.7542, 83.037, 162.43, 321.678", \
            "13.9986, 18.1209, 26.6485, 45.0226, 83.6722, 162.84, 322.025" \
          );
        }
      }
    }
    pin (IQ) {
      direction : internal;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_node : "IQ";
    }
  }
}
