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
            "54.0404, 57.4013, 63.0191, 72.6373, 89.8635, 123.103, 189.133", \
            "55.7984, 59.1596, 64.776, 74.3956, 91.6211, 124.861, 190.89", \
            "59.3538, 62.7146, 68.332, 77.95, 95.1762, 128.416, 194.446", \
            "66.5713, 69.9324, 75.5493, 85.1691, 102.394, 135.633, 201.662", \
            "79.9357, 83.2969, 88.9169, 98.5379, 115.763, 148.999, 215.026", \
            "101.177, 104.537, 110.158, 119.783, 137.008, 170.24, 236.264", \
            "134.127, 137.493, 143.125, 152.759, 169.987, 203.214, 269.23" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8856, 17.5661, 26.321, 43.0566, 76.6217, 144.718, 282.5", \
            "12.8777, 17.5601, 26.3318, 43.051, 76.6238, 144.716, 282.499", \
            "12.8768, 17.5629, 26.3246, 43.0568, 76.6223, 144.718, 282.5", \
            "12.8742, 17.5587, 26.3313, 43.0513, 76.624, 144.717, 282.5", \
            "12.8878, 17.566, 26.3173, 43.0537, 76.6215, 144.719, 282.501", \
            "12.8998, 17.5588, 26.3138, 43.039, 76.6162, 144.719, 282.501", \
            "12.9168, 17.5821, 26.3338, 43.0551, 76.6199, 144.716, 282.496" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "52.7115, 56.1424, 61.7121, 70.6696, 85.8333, 113.931, 169.19", \
            "54.4914, 57.924, 63.4925, 72.4505, 87.6147, 115.713, 170.971", \
            "58.0633, 61.4936, 67.0629, 76.0204, 91.1846, 119.283, 174.541", \
            "65.2413, 68.6728, 74.2397, 83.1974, 98.3628, 126.461, 181.72", \
            "78.4283, 81.8554, 87.4186, 96.3743, 111.543, 139.644, 194.903", \
            "100.207, 103.64, 109.208, 118.169, 133.347, 161.456, 216.719", \
            "134.815, 138.258, 143.833, 152.8, 167.997, 196.125, 251.404" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.4344, 17.3824, 24.4525, 37.4505, 62.9224, 114.703, 220.371", \
            "13.4282, 17.3912, 24.4449, 37.4486, 62.9243, 114.706, 220.372", \
            "13.4342, 17.3805, 24.4527, 37.4498, 62.9228, 114.704, 220.372", \
            "13.4282, 17.3915, 24.4451, 37.4486, 62.9236, 114.706, 220.372", \
            "13.4339, 17.3831, 24.4604, 37.4545, 62.9252, 114.704, 220.373", \
            "13.5392, 17.4957, 24.5405, 37.516, 62.9619, 114.721, 220.378", \
            "13.726, 17.6981, 24.7094, 37.6445, 63.0318, 114.771, 220.409" \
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
            "31.8811, 35.2545, 40.9088, 50.575, 67.8233, 101.083, 167.133", \
            "33.5672, 36.9413, 42.5958, 52.2656, 69.5164, 102.779, 168.834", \
            "36.5537, 39.9265, 45.5808, 55.2517, 72.5086, 105.779, 171.84", \
            "42.3032, 45.6693, 51.3148, 60.9856, 78.2493, 111.529, 177.598", \
            "53.5818, 56.9616, 62.6157, 72.2971, 89.5779, 122.878, 188.962", \
            "73.3774, 76.9658, 82.8461, 92.7194, 110.117, 143.449, 209.559", \
            "105.642, 109.637, 115.955, 126.204, 143.805, 177.248, 243.426" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8533, 17.5666, 26.3144, 43.0285, 76.6008, 144.69, 282.495", \
            "12.8942, 17.5722, 26.3158, 43.0167, 76.6009, 144.688, 282.495", \
            "12.8927, 17.5782, 26.3125, 43.0253, 76.5993, 144.689, 282.495", \
            "12.9032, 17.5849, 26.3305, 43.0262, 76.6043, 144.688, 282.494", \
            "13.1476, 17.7918, 26.4896, 43.1366, 76.6543, 144.708, 282.502", \
            "14.4988, 19.138, 27.7129, 44.0951, 77.2787, 145.027, 282.61", \
            "17.3594, 21.8811, 30.2345, 46.1713, 78.7551, 145.884, 283.029" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "39.2511, 42.6804, 48.2437, 57.2694, 72.3969, 100.505, 155.792", \
            "40.927, 44.3546, 49.9203, 58.9481, 74.0779, 102.189, 157.479", \
            "43.9329, 47.3592, 52.9236, 61.9523, 77.0845, 105.199, 160.492", \
            "49.8061, 53.2286, 58.7859, 67.8137, 82.9511, 111.07, 166.367", \
            "61.5297, 64.945, 70.4983, 79.5302, 94.6805, 122.814, 178.121", \
            "82.9409, 86.5475, 92.3126, 101.535, 116.777, 144.952, 200.282", \
            "117.546, 121.582, 127.893, 137.687, 153.363, 181.746, 237.127" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.3791, 17.3659, 24.5002, 37.4808, 62.9545, 114.694, 220.346", \
            "13.3931, 17.3555, 24.5119, 37.4844, 62.9515, 114.692, 220.345", \
            "13.3913, 17.3477, 24.5156, 37.4847, 62.956, 114.692, 220.346", \
            "13.3875, 17.3646, 24.5261, 37.4944, 62.952, 114.694, 220.346", \
            "13.4618, 17.4241, 24.5908, 37.5377, 62.9809, 114.7, 220.35", \
            "14.8399, 18.7519, 25.7958, 38.486, 63.6077, 115.023, 220.472", \
            "17.8532, 21.8471, 28.8562, 41.3052, 65.8508, 116.48, 221.216" \
          );
        }
      }
    }
  }
}
