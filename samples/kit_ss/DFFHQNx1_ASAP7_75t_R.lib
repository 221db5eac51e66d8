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
      capacitance : 0.442508;
      rise_capacitance : 0.442508;
      fall_capacitance : 0.441613;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "42.6722, 42.4997, 42.9192, 48.6664, 62.6749, 81.5821, 92.5274, 104.627" \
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
            "17.7835, 16.0413, 13.656, 9.68557, 3.01557, -5.07162, -16.3224", \
            "18.7835, 17.0413, 14.3447, 11.1445, 4.47447, -3.42016, -14.8697", \
            "21.4528, 19.7106, 16.5989, 13.0678, 7.21467, -1.01752, -12.2629", \
            "26.4932, 24.751, 21.6393, 17.1083, 11.2551, 3.20391, -8.17601", \
            "34.7225, 32.9803, 29.6402, 24.4577, 17.8804, 9.58445, -1.79547", \
            "46.2379, 44.4957, 41.1557, 35.2946, 27.5908, 18.4383, 6.44939", \
            "63.296, 61.5538, 58.2138, 51.7148, 42.8945, 32.1363, 18.6417" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "9.82012, 8.15563, 1.92367, -6.46067, -18.7921, -37.1473, -48.7618, -62.2409", \
            "9.00396, 7.33946, 3.38175, -5.00259, -17.5729, -35.7044, -47.2843, -60.798", \
            "9.43856, 7.77406, 4.66831, -2.82173, -15.1684, -33.3, -45.0296, -58.5747", \
            "12.982, 11.0807, 7.75325, 1.04216, -11.1098, -29.5951, -41.383, -55.0912", \
            "20.7953, 19.0922, 15.7648, 8.81525, -3.68549, -22.719, -35.0271, -49.3116", \
            "32.4521, 30.7491, 27.1641, 20.2146, 7.39447, -12.1409, -25.1395, -40.5476", \
            "47.9526, 46.0162, 42.4313, 35.0665, 22.2464, 2.34624, -11.036, -27.3283" \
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
            "-5.72825, -4.50123, -2.13096, 1.18452, 6.08893, 13.3281, 23.8719", \
            "-7.13273, -5.90571, -3.77987, -0.310824, 4.59359, 11.8328, 22.3766", \
            "-9.57769, -8.35068, -6.22484, -2.75579, 2.14862, 9.38781, 20.0566", \
            "-13.7694, -12.5424, -10.2915, -6.82247, -1.73414, 5.50504, 16.1738", \
            "-19.8615, -18.5095, -16.1021, -12.3992, -7.31084, -0.0716521, 10.4027", \
            "-28.6307, -27.2787, -24.6278, -20.3662, -14.7744, -7.31208, 3.16226", \
            "-41.359, -40.007, -37.2311, -32.8445, -26.908, -19.0585, -7.81723" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "17.8651, 19.4395, 22.4672, 28.7789, 39.6194, 55.4642, 65.5788, 77.5976", \
            "16.3696, 17.944, 20.9716, 27.2834, 38.1238, 53.9687, 64.1925, 76.3104", \
            "13.9481, 15.5225, 18.5501, 24.8619, 35.8956, 51.8723, 62.1451, 74.3519", \
            "11.294, 12.8685, 15.8961, 22.2079, 33.2415, 49.3839, 59.7038, 71.9885", \
            "9.09909, 10.6735, 13.5126, 19.8244, 31.3765, 47.5189, 57.9415, 70.2531", \
            "6.98933, 8.27844, 11.1176, 17.4293, 29.8565, 47.1445, 58.0055, 70.5405", \
            "4.78509, 5.83851, 8.22083, 14.2557, 27.6828, 46.9709, 58.9919, 72.4686" \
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
