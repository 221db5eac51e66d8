/* apcorner_kit_ss_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner kit_ss */
library (apcorner_kit_ss_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at kit_ss (SS, 0.63 V, 100 C)";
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_100C_SS) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C_SS;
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
  lu_table_template (constraint_template_7x9_0f7b05aa) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 14.1421, 20, 40, 80, 160, 226.274, 320");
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
  lu_table_template (mpw_constraint_template_9_99b7b290) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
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
      capacitance : 0.442508;
      rise_capacitance : 0.442508;
      fall_capacitance : 0.441613;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "64.6019, 64.8363, 65.1957, 67.6269, 77.1621, 100.909, 119.677, 142.462" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "42.7419, 42.5153, 42.9116, 48.5825, 62.6529, 71.6043, 81.5585, 92.5261, 104.674" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.51909;
      rise_capacitance : 0.516032;
      fall_capacitance : 0.51909;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.7613, 15.9814, 13.6255, 9.62886, 2.9199, -5.17252, -16.7668", \
            "18.8328, 17.0529, 14.3607, 11.0341, 4.49266, -3.59976, -15.194", \
            "21.5212, 19.7413, 16.6128, 13.0278, 7.1674, -0.925019, -12.323", \
            "26.5447, 24.7647, 21.6363, 17.0512, 11.2867, 3.19432, -8.12292", \
            "34.8042, 33.0242, 29.6501, 24.4636, 17.8963, 9.53122, -1.78602", \
            "46.2997, 44.5198, 41.1457, 35.3011, 27.6183, 18.4426, 6.4685", \
            "63.1948, 61.5399, 58.1658, 51.6831, 42.9191, 32.1511, 18.6553" \
          );
        }
        fall_constraint (constraint_template_7x9_0f7b05aa) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 14.1421, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "9.7995, 8.13863, 6.78145, 1.5862, -6.51883, -19.0138, -37.2895, -48.911, -62.729", \
            "9.0104, 7.34953, 6.06322, 3.34647, -5.17007, -17.5459, -35.7219, -47.3122, -61.0722", \
            "9.51376, 7.85289, 6.52675, 4.65131, -2.89821, -15.274, -33.4501, -44.9918, -58.5585", \
            "12.8669, 11.206, 9.77775, 7.75787, 0.97823, -11.2051, -29.5774, -41.3162, -55.0972", \
            "20.9375, 19.2766, 17.8483, 15.8284, 8.81547, -3.68384, -22.6371, -35.0113, -49.3188", \
            "32.6009, 30.94, 29.3808, 27.1758, 20.1628, 7.39097, -12.1405, -25.1522, -40.6079", \
            "47.9271, 46.2662, 44.707, 42.502, 35.1235, 22.3516, 2.41001, -10.9925, -27.3245" \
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
            "-5.72317, -4.47183, -2.00311, 1.29478, 6.23193, 13.3452, 24.124", \
            "-6.99611, -5.95784, -3.80881, -0.289327, 4.64782, 11.8861, 22.6648", \
            "-9.57231, -8.40904, -6.26001, -2.74052, 2.19663, 9.43487, 19.973", \
            "-13.8215, -12.5332, -10.3842, -6.8647, -1.76306, 5.47518, 16.0133", \
            "-19.9201, -18.5068, -16.1529, -12.4214, -7.31979, -0.0815477, 10.3377", \
            "-28.7215, -27.3082, -24.6077, -20.4002, -14.8055, -7.33127, 3.08794", \
            "-41.7173, -40.179, -37.4785, -33.0559, -27.0097, -19.12, -7.91556" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "18.0933, 19.5933, 22.5528, 28.8533, 39.7068, 55.5838, 65.7192, 77.9639", \
            "16.3885, 17.8885, 20.973, 27.2735, 38.1271, 54.004, 64.299, 76.3842", \
            "13.9679, 15.4679, 18.5524, 24.8529, 35.8833, 51.8853, 62.1245, 74.2654", \
            "11.2575, 12.7575, 15.842, 22.1425, 33.298, 49.2999, 59.6587, 71.8718", \
            "8.9997, 10.4997, 13.5842, 19.8847, 31.2739, 47.5976, 57.9309, 70.1695", \
            "6.93194, 8.2086, 11.0306, 17.4561, 29.8453, 47.0663, 57.9335, 70.3633", \
            "3.72521, 5.00187, 7.82386, 14.2494, 27.7554, 46.8517, 58.8123, 72.3003" \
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
            "73.311, 81.4136, 94.6028, 116.628, 156.245, 233.301, 386.629", \
            "74.8767, 82.9792, 96.1683, 118.194, 157.812, 234.907, 388.284", \
            "78.0511, 86.1538, 99.3424, 121.369, 160.987, 238.11, 391.6", \
            "84.4462, 92.5496, 105.738, 127.764, 167.383, 244.519, 398.057", \
            "95.9094, 104.015, 117.204, 139.23, 178.849, 255.993, 409.59", \
            "113.335, 121.447, 134.638, 156.667, 196.285, 273.432, 427.045", \
            "138.669, 146.792, 159.985, 182.019, 221.635, 298.78, 452.398" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.4851, 40.9237, 61.3687, 100.969, 181.523, 346.085, 680.003", \
            "29.489, 40.9084, 61.3653, 100.966, 181.52, 346.084, 679.995", \
            "29.4895, 40.9084, 61.3638, 100.968, 181.522, 346.082, 679.997", \
            "29.4879, 40.9129, 61.362, 100.969, 181.524, 346.084, 679.991", \
            "29.4928, 40.9207, 61.3676, 100.971, 181.526, 346.085, 679.991", \
            "29.503, 40.9329, 61.3854, 100.992, 181.539, 346.086, 679.989", \
            "29.558, 40.9713, 61.4287, 101.012, 181.552, 346.088, 679.985" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.7032, 83.6697, 97.6997, 118.052, 151.487, 213.083, 333.953", \
            "76.294, 85.2608, 99.2905, 119.643, 153.079, 214.717, 335.633", \
            "79.4887, 88.4549, 102.484, 122.838, 156.277, 217.943, 338.962", \
            "85.9243, 94.8916, 108.923, 129.281, 162.724, 224.394, 345.39", \
            "97.4339, 106.4, 120.436, 140.802, 174.257, 235.955, 357.055", \
            "115, 123.952, 137.981, 158.358, 191.831, 253.548, 374.655", \
            "140.607, 149.536, 163.562, 183.957, 217.465, 279.215, 400.348" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.657, 42.724, 58.4815, 86.8365, 142.692, 258.337, 497.119", \
            "32.6467, 42.7148, 58.4832, 86.8321, 142.691, 258.336, 497.102", \
            "32.6518, 42.7188, 58.4846, 86.8344, 142.693, 258.342, 497.108", \
            "32.6839, 42.747, 58.5063, 86.8495, 142.701, 258.349, 497.093", \
            "32.7434, 42.8055, 58.5489, 86.8775, 142.715, 258.356, 497.111", \
            "32.788, 42.8542, 58.5944, 86.8987, 142.722, 258.361, 497.109", \
            "32.8435, 42.9214, 58.6579, 86.967, 142.772, 258.398, 497.123" \
          );
        }
      }
    }
  }
}
