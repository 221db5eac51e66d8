/* apcorner_bcf_DHLx2_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner bcf */
library (apcorner_bcf_DHLx2_ASAP7_75t_R) {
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
      capacitance : 0.510065;
      rise_capacitance : 0.510065;
      fall_capacitance : 0.508816;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.598383;
      rise_capacitance : 0.597596;
      fall_capacitance : 0.598383;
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
            "26.3673, 27.9773, 30.6238, 35.0945, 42.9442, 57.685, 87.0611", \
            "27.7372, 29.3446, 31.9944, 36.462, 44.3094, 59.1049, 88.5529", \
            "30.4013, 32.0077, 34.6587, 39.1261, 46.977, 61.8025, 91.1491", \
            "34.5294, 36.1362, 38.7874, 43.2559, 51.1062, 65.9419, 95.2653", \
            "40.2096, 41.8197, 44.4688, 48.9421, 56.7861, 71.5925, 100.821", \
            "47.5933, 49.1994, 51.8537, 56.326, 64.1779, 78.9835, 108.219", \
            "56.5485, 58.1513, 60.8027, 65.2756, 73.1289, 87.9271, 117.124" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.78322, 8.92646, 13.0722, 20.9604, 36.731, 68.8123, 133.766", \
            "6.78901, 8.95991, 13.0803, 20.939, 36.7325, 68.8066, 133.782", \
            "6.7324, 8.92205, 13.0345, 20.965, 36.7302, 68.7928, 133.764", \
            "6.78064, 8.9592, 13.0766, 20.9361, 36.7304, 68.7914, 133.766", \
            "6.77113, 8.91395, 13.0681, 20.9545, 36.7302, 68.8033, 133.782", \
            "6.7536, 8.94991, 13.0674, 20.9408, 36.7297, 68.8093, 133.749", \
            "6.727, 8.92237, 13.0501, 20.9241, 36.7259, 68.7965, 133.765" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.2408, 26.931, 29.6601, 34.0623, 41.5495, 55.1613, 81.794", \
            "26.6171, 28.3028, 31.0318, 35.435, 42.9216, 56.569, 83.1133", \
            "29.2689, 30.9581, 33.6823, 38.0857, 45.575, 59.2245, 85.7617", \
            "33.5988, 35.2816, 38.0059, 42.4087, 49.9004, 63.5738, 90.2598", \
            "39.7386, 41.4294, 44.1547, 48.5625, 56.0642, 69.7334, 96.3954", \
            "48.2169, 49.9148, 52.6516, 57.0657, 64.5752, 78.2488, 104.895", \
            "59.3118, 61.0385, 63.8078, 68.2523, 75.7902, 89.472, 116.1" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.88706, 8.86694, 12.3796, 19.117, 32.3546, 59.2479, 113.998", \
            "6.93615, 8.8262, 12.3939, 19.0941, 32.3567, 59.2479, 114.014", \
            "6.9735, 8.87943, 12.3663, 19.1234, 32.3469, 59.2468, 113.998", \
            "6.99355, 8.8638, 12.3991, 19.1228, 32.3575, 59.2516, 113.981", \
            "7.06922, 8.96858, 12.4611, 19.1909, 32.402, 59.2722, 114.031", \
            "7.14667, 9.09863, 12.6011, 19.2792, 32.458, 59.296, 114.056", \
            "7.64393, 9.47567, 12.9415, 19.5532, 32.6458, 59.425, 114.096" \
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
            "16.4233, 18.0399, 20.7054, 25.1998, 33.0649, 47.7824, 76.9757", \
            "17.3902, 19.0061, 21.6702, 26.1654, 34.0249, 48.8256, 77.9101", \
            "19.2284, 20.8364, 23.4997, 27.9884, 35.8522, 50.6635, 79.8806", \
            "22.6252, 24.2675, 26.9659, 31.4808, 39.3639, 54.1807, 83.373", \
            "27.9167, 29.6437, 32.4311, 37.0483, 45.0175, 59.9081, 89.1274", \
            "35.2753, 37.1853, 40.1808, 44.9764, 53.0461, 67.9631, 97.2372", \
            "44.4604, 46.722, 50.1671, 55.3828, 63.6906, 78.6585, 107.885" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.80144, 8.95725, 13.0817, 20.943, 36.7178, 68.7906, 133.791", \
            "6.77222, 8.92188, 13.0701, 20.9553, 36.7216, 68.7911, 133.764", \
            "6.75397, 8.97875, 13.0784, 20.9586, 36.7273, 68.7969, 133.763", \
            "7.08243, 9.26818, 13.3328, 21.1396, 36.8281, 68.8517, 133.783", \
            "7.77121, 9.93438, 13.9915, 21.6975, 37.2749, 69.1152, 133.969", \
            "9.13913, 11.3619, 15.3384, 22.811, 38.0443, 69.6199, 134.23", \
            "11.6806, 14.0352, 18.0121, 25.1299, 39.7403, 70.5996, 134.714" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.9125, 20.5987, 23.3169, 27.7171, 35.2155, 48.8066, 75.4251", \
            "20.0224, 21.7074, 24.4248, 28.8248, 36.3097, 49.9795, 76.488", \
            "22.137, 23.8155, 26.5308, 30.9293, 38.4208, 52.0992, 78.7842", \
            "26.2758, 27.9647, 30.6894, 35.0954, 42.5963, 56.2749, 82.9044", \
            "33.0215, 34.8167, 37.6723, 42.2179, 49.8391, 63.5855, 90.2667", \
            "43.2886, 45.269, 48.365, 53.1607, 60.9816, 74.8453, 101.594", \
            "58.4797, 60.7704, 64.3024, 69.5802, 77.7765, 91.8202, 118.569" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.93639, 8.85049, 12.3475, 19.1108, 32.3418, 59.2398, 114.009", \
            "6.93831, 8.84932, 12.3467, 19.1115, 32.3444, 59.2423, 114.006", \
            "6.94724, 8.83152, 12.373, 19.1101, 32.3481, 59.2418, 114.005", \
            "7.06859, 9.00225, 12.5198, 19.199, 32.4017, 59.2706, 114.028", \
            "7.85391, 9.76459, 13.3042, 19.9186, 32.9454, 59.624, 114.179", \
            "9.2817, 11.2642, 14.7519, 21.2548, 34.006, 60.3813, 114.653", \
            "11.7131, 13.8464, 17.403, 23.7156, 35.9976, 61.7086, 115.357" \
          );
        }
      }
    }
  }
}
