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
            "15.3088, 14.215, 17.1838, 22.34, 29.5275, 38.1213, 47.34" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "27.6302, 29.6615, 34.1927, 44.1927, 59.0365, 67.8684, 77.474, 88.1406, 99.1927" \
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
            "37.1782, 37.9595, 39.6782, 44.522, 55.4595, 73.1157, 84.3154, 96.7095", \
            "38.7273, 39.5086, 41.2273, 46.2273, 57.0086, 74.6648, 85.6309, 98.5711", \
            "41.6706, 42.4518, 44.1706, 49.0143, 59.9518, 77.4518, 88.6799, 101.358", \
            "46.4728, 47.254, 48.9728, 53.9728, 64.754, 82.254, 93.4821, 106.16", \
            "53.4437, 54.2249, 55.9437, 60.7874, 71.4124, 88.9124, 99.9843, 112.819", \
            "62.7382, 63.5195, 65.2382, 70.082, 80.707, 98.0507, 108.993, 121.644", \
            "75.2859, 75.9109, 77.7859, 82.9421, 92.9421, 109.973, 120.775, 133.411" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.3055, 32.2117, 30.9617, 29.5555, 28.4617, 28.3055, 29.243", \
            "34.5448, 33.451, 32.201, 30.7948, 29.701, 29.5448, 30.6385", \
            "37.3331, 36.2394, 34.8331, 33.5831, 32.3331, 32.3331, 33.5831", \
            "42.9099, 41.8161, 40.5661, 39.1599, 37.9099, 37.7536, 38.8474", \
            "51.8946, 50.8008, 49.5508, 47.9883, 46.5821, 46.4258, 47.5196", \
            "64.5971, 63.5034, 62.0971, 60.5346, 58.6596, 58.1909, 59.1284", \
            "82.5666, 81.4729, 79.7541, 77.8791, 75.5354, 74.5979, 75.2229" \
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
            "-30.8269, -31.7644, -33.9519, -39.2644, -49.8894, -65.2019, -74.5784, -84.5769", \
            "-32.376, -33.3135, -35.501, -40.8135, -51.4385, -66.751, -76.0501, -86.4385", \
            "-35.3193, -36.2568, -38.4443, -43.7568, -54.2256, -69.6943, -79.0045, -89.2256", \
            "-40.1215, -41.059, -43.2465, -48.559, -59.0277, -74.3402, -83.6393, -94.0277", \
            "-47.0924, -47.8737, -50.0612, -55.3737, -65.6862, -80.9987, -90.2583, -100.53", \
            "-56.387, -57.1682, -59.512, -64.6682, -74.8245, -89.9807, -99.1503, -109.356", \
            "-68.9346, -69.7159, -71.9034, -76.9034, -86.9034, -101.903, -110.944, -120.966" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.9266, -22.4578, -22.1453, -21.5203, -21.0516, -20.7391, -20.2703", \
            "-24.1658, -23.6971, -23.3846, -22.7596, -22.2908, -21.9783, -21.5096", \
            "-26.7993, -26.4868, -26.1743, -25.393, -25.0805, -24.6118, -24.6118", \
            "-32.376, -32.0635, -31.5948, -30.9698, -30.501, -30.1885, -30.0323", \
            "-41.2059, -40.8934, -40.4246, -39.6434, -39.0184, -38.7059, -38.7059", \
            "-53.4437, -52.9749, -52.3499, -51.4124, -50.4749, -50.3187, -50.1624", \
            "-70.6386, -70.1699, -69.0761, -67.8261, -66.7324, -66.1074, -66.1074" \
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
            "37.6429, 38.4242, 40.1429, 45.1429, 55.9242, 73.5804, 84.6634, 97.3304", \
            "39.3469, 39.9719, 41.8469, 46.6907, 57.4719, 75.1282, 86.2506, 99.0344", \
            "42.2902, 43.0715, 44.7902, 49.634, 60.4152, 78.0715, 89.1938, 101.978", \
            "47.4022, 48.1835, 49.9022, 54.9022, 65.6835, 83.1835, 94.2947, 107.246", \
            "54.9928, 55.6178, 57.3365, 62.1803, 72.9615, 90.4615, 101.533, 114.368", \
            "65.0619, 65.8431, 67.5619, 72.5619, 83.0306, 100.374, 111.356, 124.124", \
            "78.8488, 79.63, 81.505, 86.6613, 96.6613, 113.849, 124.662, 137.13" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.9251, 32.8314, 31.5814, 30.1751, 29.0814, 28.9251, 29.8626", \
            "35.1644, 34.0706, 32.8206, 31.4144, 30.3206, 30.1644, 31.2581", \
            "37.488, 36.3943, 35.1443, 33.738, 32.488, 32.488, 33.738", \
            "41.9804, 40.8866, 39.6366, 38.2304, 36.9804, 36.8241, 37.9179", \
            "49.1062, 48.1687, 46.9187, 45.5125, 43.95, 43.7937, 44.8875", \
            "59.9499, 58.8561, 57.4499, 55.8874, 54.1686, 53.6999, 54.7936", \
            "75.7506, 74.6569, 72.9381, 71.2194, 68.8756, 68.0944, 68.7194" \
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
            "-31.2917, -32.2292, -34.4167, -39.7292, -50.3542, -65.6667, -75.0431, -85.0417", \
            "-32.9957, -33.7769, -35.9644, -41.2769, -51.9019, -67.2144, -76.5135, -86.9019", \
            "-35.9389, -36.8764, -39.0639, -44.3764, -54.8452, -70.1577, -79.4568, -89.8452", \
            "-41.0509, -41.9884, -44.1759, -49.4884, -59.9572, -75.2697, -84.5688, -94.9572", \
            "-48.4866, -49.4241, -51.6116, -56.9241, -67.2366, -82.5491, -91.8087, -102.08", \
            "-58.7106, -59.6481, -61.8356, -66.9918, -77.1481, -92.4606, -101.641, -111.679", \
            "-72.4975, -73.435, -75.6225, -80.6225, -90.6225, -105.623, -114.663, -124.685" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-23.5462, -23.0775, -22.765, -22.14, -21.6712, -21.3587, -20.7337", \
            "-24.7855, -24.3167, -24.0042, -23.3792, -22.9105, -22.598, -22.2855", \
            "-26.9542, -26.6417, -26.3292, -25.548, -25.2355, -24.7667, -24.7667", \
            "-31.4466, -31.1341, -30.8216, -30.0403, -29.5716, -29.2591, -28.9466", \
            "-38.7273, -38.2586, -37.7898, -37.0086, -36.5398, -36.2273, -36.0711", \
            "-48.9513, -48.4826, -47.8576, -47.0763, -46.1388, -45.8263, -45.8263", \
            "-63.9775, -63.5088, -62.5713, -61.3213, -60.2275, -59.7588, -59.6025" \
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
