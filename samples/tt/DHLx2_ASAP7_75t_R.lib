/* apcorner_tt_DHLx2_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner tt */
library (apcorner_tt_DHLx2_ASAP7_75t_R) {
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
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DHLx2_ASAP7_75t_R) {
    area : 0.23328;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.468737;
      rise_capacitance : 0.468737;
      fall_capacitance : 0.467729;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.543637;
      rise_capacitance : 0.540827;
      fall_capacitance : 0.543637;
      max_transition : 320;
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "38.1026, 40.6089, 44.7409, 51.7508, 64.1894, 87.8706, 134.773", \
            "39.5853, 42.0933, 46.2249, 53.2348, 65.6714, 89.3912, 136.357", \
            "42.6065, 45.1138, 49.2458, 56.2557, 68.6942, 92.4501, 139.501", \
            "48.2462, 50.7545, 54.8874, 61.8983, 74.3349, 98.1101, 145.262", \
            "56.6688, 59.1745, 63.3077, 70.3205, 82.757, 106.513, 153.66", \
            "68.4609, 70.9702, 75.1082, 82.1261, 94.5619, 118.304, 165.388", \
            "84.3407, 86.8486, 90.9882, 98.0107, 110.451, 134.188, 181.247" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.2472, 13.6583, 20.1035, 32.4683, 57.366, 108.022, 210.569", \
            "10.2241, 13.6429, 20.1019, 32.4727, 57.3656, 108.008, 210.567", \
            "10.2259, 13.6549, 20.1067, 32.4723, 57.3659, 108.025, 210.557", \
            "10.221, 13.6417, 20.1043, 32.4723, 57.3693, 108.015, 210.59", \
            "10.2498, 13.6226, 20.0684, 32.468, 57.3675, 108.015, 210.592", \
            "10.24, 13.6412, 20.0912, 32.468, 57.3613, 108.017, 210.577", \
            "10.201, 13.6299, 20.0938, 32.4696, 57.368, 108.014, 210.58" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.0789, 39.6626, 43.8007, 50.4209, 61.5298, 81.713, 121.166", \
            "38.5733, 41.1536, 45.2928, 51.914, 63.0236, 83.2464, 122.688", \
            "41.584, 44.1665, 48.3044, 54.9251, 66.036, 86.2767, 125.763", \
            "47.1533, 49.7337, 53.8693, 60.4889, 71.6011, 91.8584, 131.421", \
            "55.9241, 58.5082, 62.6426, 69.2626, 80.3784, 100.636, 140.2", \
            "68.6071, 71.1944, 75.3403, 81.9716, 93.1006, 113.373, 152.943", \
            "86.6421, 89.2622, 93.4425, 100.103, 111.262, 131.545, 171.105" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5941, 13.4667, 18.674, 28.4068, 47.4866, 86.2817, 165.446", \
            "10.5813, 13.4456, 18.6627, 28.4066, 47.4774, 86.2795, 165.453", \
            "10.5872, 13.4655, 18.6724, 28.3999, 47.4781, 86.2854, 165.444", \
            "10.5905, 13.4656, 18.6761, 28.4058, 47.4828, 86.2889, 165.439", \
            "10.6746, 13.5441, 18.7506, 28.4566, 47.512, 86.3039, 165.456", \
            "10.8515, 13.7205, 18.9076, 28.5759, 47.5958, 86.3548, 165.493", \
            "11.3216, 14.1605, 19.2783, 28.8624, 47.7799, 86.4435, 165.538" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "23.1336, 25.6519, 29.8153, 36.8647, 49.308, 72.9798, 119.894", \
            "24.3589, 26.878, 31.0415, 38.0926, 50.5498, 74.3138, 121.168", \
            "26.5309, 29.0469, 33.2064, 40.257, 52.7197, 76.4843, 123.562", \
            "30.7772, 33.2884, 37.4411, 44.4912, 56.9624, 80.731, 127.775", \
            "38.1003, 40.7279, 45.0027, 52.1632, 64.6891, 88.4826, 135.566", \
            "49.1356, 51.9979, 56.5306, 63.9203, 76.609, 100.508, 147.617", \
            "64.4229, 67.7712, 72.8597, 80.7289, 93.6792, 117.612, 164.747" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.2425, 13.6691, 20.0959, 32.4468, 57.3507, 108.006, 210.567", \
            "10.2251, 13.665, 20.0978, 32.4491, 57.3509, 108.004, 210.561", \
            "10.2403, 13.673, 20.1035, 32.4531, 57.3521, 108.003, 210.573", \
            "10.3535, 13.7564, 20.1552, 32.496, 57.3711, 108.008, 210.576", \
            "11.2052, 14.5922, 20.8998, 33.0754, 57.7293, 108.191, 210.619", \
            "12.9605, 16.3714, 22.5541, 34.4383, 58.727, 108.777, 210.932", \
            "16.3881, 19.889, 25.9257, 37.2279, 60.6704, 109.931, 211.497" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "27.9995, 30.5786, 34.7202, 41.4044, 52.4887, 72.6856, 112.146", \
            "29.2152, 31.7944, 35.9354, 42.6209, 53.7142, 73.9961, 113.387", \
            "31.4461, 34.0236, 38.1614, 44.8461, 55.9419, 76.2226, 115.796", \
            "35.893, 38.4625, 42.5923, 49.2756, 60.3776, 80.6726, 120.297", \
            "44.0452, 46.7046, 50.9358, 57.6944, 68.8398, 89.1581, 128.787", \
            "56.3594, 59.2701, 63.8369, 70.9829, 82.4343, 102.925, 142.587", \
            "74.0319, 77.3723, 82.5177, 90.3059, 102.252, 122.988, 162.719" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5519, 13.4401, 18.7249, 28.4327, 47.4989, 86.2713, 165.44", \
            "10.5445, 13.4429, 18.7177, 28.4299, 47.4968, 86.2652, 165.421", \
            "10.5469, 13.4452, 18.7261, 28.4361, 47.5017, 86.2675, 165.436", \
            "10.5708, 13.468, 18.7624, 28.4604, 47.5184, 86.2694, 165.439", \
            "11.3975, 14.2277, 19.4287, 28.9722, 47.8361, 86.4193, 165.51", \
            "13.3116, 16.2311, 21.4525, 30.8161, 49.3329, 87.4211, 166.003", \
            "16.6388, 19.7147, 24.9848, 34.0954, 52.0046, 89.2516, 167.085" \
          );
        }
      }
    }
  }
}
