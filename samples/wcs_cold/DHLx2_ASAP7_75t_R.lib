/* apcorner_wcs_cold_DHLx2_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs_cold */
library (apcorner_wcs_cold_DHLx2_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at wcs_cold (SS, 0.63 V, -40 C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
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
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_M40C_SS) {
    process : 1;
    temperature : -40;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_M40C_SS;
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
      capacitance : 0.434651;
      rise_capacitance : 0.434651;
      fall_capacitance : 0.433737;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.478432;
      rise_capacitance : 0.476544;
      fall_capacitance : 0.478432;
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
            "54.0404, 57.4013, 63.0191, 72.6373, 89.8597, 122.998, 188.847", \
            "55.7984, 59.1596, 64.776, 74.3956, 91.6202, 124.819, 190.724", \
            "59.3538, 62.7146, 68.332, 77.95, 95.1762, 128.402, 194.377", \
            "66.5713, 69.9324, 75.5493, 85.1691, 102.394, 135.644, 201.733", \
            "79.9357, 83.2969, 88.9169, 98.5379, 115.763, 149.028, 215.129", \
            "101.177, 104.537, 110.158, 119.783, 137.009, 170.261, 236.336", \
            "134.127, 137.493, 143.125, 152.759, 169.986, 203.229, 269.294" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8856, 17.5661, 26.321, 43.0566, 76.618, 144.725, 282.505", \
            "12.8777, 17.5601, 26.3318, 43.051, 76.6242, 144.719, 282.505", \
            "12.8768, 17.5629, 26.3246, 43.0568, 76.6199, 144.723, 282.491", \
            "12.8742, 17.5587, 26.3313, 43.0513, 76.6189, 144.726, 282.499", \
            "12.8878, 17.566, 26.3173, 43.0537, 76.6223, 144.729, 282.496", \
            "12.8998, 17.5588, 26.3138, 43.039, 76.6137, 144.726, 282.498", \
            "12.9168, 17.5821, 26.3338, 43.0551, 76.6217, 144.728, 282.5" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "52.7115, 56.1424, 61.7121, 70.6696, 85.8305, 113.821, 168.852", \
            "54.4914, 57.924, 63.4925, 72.4505, 87.613, 115.665, 170.751", \
            "58.0633, 61.4936, 67.0629, 76.0204, 91.1842, 119.264, 174.475", \
            "65.2413, 68.6728, 74.2397, 83.1974, 98.3627, 126.454, 181.693", \
            "78.4283, 81.8554, 87.4186, 96.3743, 111.543, 139.653, 194.959", \
            "100.207, 103.64, 109.208, 118.169, 133.347, 161.462, 216.761", \
            "134.815, 138.258, 143.833, 152.8, 167.997, 196.128, 251.437" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.4344, 17.3824, 24.4525, 37.4505, 62.9236, 114.722, 220.356", \
            "13.4282, 17.3912, 24.4449, 37.4486, 62.9238, 114.716, 220.349", \
            "13.4342, 17.3805, 24.4527, 37.4498, 62.9213, 114.723, 220.39", \
            "13.4282, 17.3915, 24.4451, 37.4486, 62.9232, 114.712, 220.383", \
            "13.4339, 17.3831, 24.4604, 37.4545, 62.9223, 114.717, 220.4", \
            "13.5392, 17.4957, 24.5405, 37.516, 62.9568, 114.737, 220.415", \
            "13.726, 17.6981, 24.7094, 37.6445, 63.0348, 114.785, 220.423" \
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
            "31.8811, 35.2545, 40.9088, 50.575, 67.8186, 100.948, 166.734", \
            "33.5672, 36.9413, 42.5958, 52.2656, 69.5134, 102.714, 168.573", \
            "36.5537, 39.9265, 45.5808, 55.2517, 72.5088, 105.792, 171.877", \
            "42.3032, 45.6693, 51.3148, 60.9856, 78.2492, 111.533, 177.621", \
            "53.5818, 56.9616, 62.6157, 72.2971, 89.5789, 122.881, 188.959", \
            "73.3774, 76.9658, 82.8461, 92.7194, 110.117, 143.455, 209.576", \
            "105.642, 109.637, 115.955, 126.204, 143.804, 177.25, 243.437" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8533, 17.5666, 26.3144, 43.0285, 76.6016, 144.69, 282.498", \
            "12.8942, 17.5722, 26.3158, 43.0167, 76.6027, 144.702, 282.501", \
            "12.8927, 17.5782, 26.3125, 43.0253, 76.6015, 144.693, 282.511", \
            "12.9032, 17.5849, 26.3305, 43.0262, 76.6055, 144.7, 282.488", \
            "13.1476, 17.7918, 26.4896, 43.1366, 76.6563, 144.71, 282.519", \
            "14.4988, 19.138, 27.7129, 44.0951, 77.2806, 145.038, 282.628", \
            "17.3594, 21.8811, 30.2345, 46.1713, 78.7581, 145.895, 283.049" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.2511, 42.6804, 48.2437, 57.2694, 72.3971, 100.385, 155.413", \
            "40.927, 44.3546, 49.9203, 58.9481, 74.0734, 102.129, 157.234", \
            "43.9329, 47.3592, 52.9236, 61.9523, 77.0847, 105.195, 160.517", \
            "49.8061, 53.2286, 58.7859, 67.8137, 82.9511, 111.07, 166.359", \
            "61.5297, 64.945, 70.4983, 79.5302, 94.6806, 122.819, 178.138", \
            "82.9409, 86.5475, 92.3126, 101.535, 116.778, 144.957, 200.299", \
            "117.546, 121.582, 127.893, 137.687, 153.363, 181.75, 237.144" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.3791, 17.3659, 24.5002, 37.4808, 62.9553, 114.701, 220.361", \
            "13.3931, 17.3555, 24.5119, 37.4844, 62.9539, 114.709, 220.362", \
            "13.3913, 17.3477, 24.5156, 37.4847, 62.9511, 114.71, 220.34", \
            "13.3875, 17.3646, 24.5261, 37.4944, 62.9576, 114.715, 220.376", \
            "13.4618, 17.4241, 24.5908, 37.5377, 62.9772, 114.715, 220.379", \
            "14.8399, 18.7519, 25.7958, 38.486, 63.6056, 115.043, 220.518", \
            "17.8532, 21.8471, 28.8562, 41.3052, 65.8522, 116.505, 221.265" \
          );
        }
      }
    }
  }
}
