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
      capacitance : 0.468736;
      rise_capacitance : 0.468736;
      fall_capacitance : 0.467727;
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
            "38.1026, 40.6089, 44.7409, 51.7508, 64.1889, 87.8706, 134.773", \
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
            "10.2472, 13.6583, 20.1035, 32.4683, 57.3655, 108.022, 210.567", \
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
            "37.0818, 39.6654, 43.8022, 50.4071, 61.5222, 81.7069, 121.161", \
            "38.5763, 41.1564, 45.2944, 51.9002, 63.0161, 83.2413, 122.683", \
            "41.5868, 44.1691, 48.3058, 54.9112, 66.0285, 86.2714, 125.759", \
            "47.1558, 49.7362, 53.8705, 60.4748, 71.5934, 91.8507, 131.415", \
            "55.9265, 58.5105, 62.6436, 69.2487, 80.3708, 100.63, 140.193", \
            "68.6094, 71.1967, 75.3413, 81.9574, 93.0931, 113.368, 152.936", \
            "86.6444, 89.2645, 93.4435, 100.088, 111.255, 131.542, 171.101" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5937, 13.4657, 18.6568, 28.3972, 47.4797, 86.2789, 165.452", \
            "10.581, 13.4442, 18.6467, 28.3963, 47.4708, 86.2776, 165.459", \
            "10.5872, 13.4644, 18.656, 28.3904, 47.4715, 86.2833, 165.452", \
            "10.5904, 13.4644, 18.6599, 28.3955, 47.476, 86.2843, 165.445", \
            "10.6746, 13.5432, 18.7338, 28.4471, 47.5053, 86.3021, 165.459", \
            "10.8517, 13.7194, 18.89, 28.5665, 47.5894, 86.3535, 165.496", \
            "11.3217, 14.1593, 19.2608, 28.8531, 47.7741, 86.4436, 165.546" \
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
            "23.1336, 25.6518, 29.8153, 36.8647, 49.308, 72.9791, 119.894", \
            "24.3588, 26.878, 31.0414, 38.0926, 50.5498, 74.3138, 121.168", \
            "26.5309, 29.0469, 33.2063, 40.257, 52.7197, 76.4843, 123.562", \
            "30.7772, 33.2884, 37.441, 44.4912, 56.9624, 80.731, 127.775", \
            "38.1003, 40.7279, 45.0027, 52.1632, 64.6891, 88.4827, 135.566", \
            "49.1356, 51.9979, 56.5306, 63.9203, 76.609, 100.508, 147.617", \
            "64.4229, 67.7712, 72.8597, 80.7289, 93.6792, 117.612, 164.747" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.2425, 13.6691, 20.0959, 32.4468, 57.3507, 108.005, 210.567", \
            "10.2251, 13.665, 20.0978, 32.4491, 57.3509, 108.004, 210.559", \
            "10.2403, 13.673, 20.1035, 32.4531, 57.3521, 108.003, 210.573", \
            "10.3535, 13.7564, 20.1552, 32.496, 57.3711, 108.008, 210.576", \
            "11.2051, 14.5922, 20.8998, 33.0754, 57.7293, 108.191, 210.619", \
            "12.9605, 16.3714, 22.5541, 34.4383, 58.727, 108.777, 210.932", \
            "16.3881, 19.889, 25.9257, 37.2279, 60.6704, 109.931, 211.497" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "28.1737, 30.7513, 34.8868, 41.5617, 52.6385, 72.8297, 112.274", \
            "29.4111, 31.9872, 36.1228, 42.7984, 53.8852, 74.1667, 113.541", \
            "31.6528, 34.2273, 38.3597, 45.0344, 56.1246, 76.3916, 115.941", \
            "36.0956, 38.6634, 42.7876, 49.4611, 60.5571, 80.8389, 120.439", \
            "44.2485, 46.9023, 51.1253, 57.8717, 69.0114, 89.317, 128.923", \
            "56.5199, 59.4264, 63.9813, 71.1164, 82.5644, 103.046, 142.695", \
            "74.0815, 77.4209, 82.5551, 90.336, 102.285, 123.02, 162.75" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.5443, 13.4361, 18.7082, 28.4215, 47.4941, 86.2708, 165.435", \
            "10.5468, 13.4312, 18.7066, 28.4241, 47.4982, 86.2694, 165.425", \
            "10.5471, 13.4341, 18.712, 28.4283, 47.5043, 86.272, 165.435", \
            "10.5613, 13.4608, 18.74, 28.4461, 47.5157, 86.2713, 165.438", \
            "11.3507, 14.2059, 19.4081, 28.9578, 47.8219, 86.418, 165.506", \
            "13.2681, 16.2159, 21.4212, 30.8025, 49.3126, 87.4175, 165.996", \
            "16.6287, 19.6848, 24.9611, 34.0812, 51.9925, 89.2516, 167.085" \
          );
        }
      }
    }
  }
}
