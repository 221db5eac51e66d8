/* apcorner_bcf_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner bcf */
library (apcorner_bcf_ICGx1_ASAP7_75t_R) {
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
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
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
      capacitance : 2.30708;
      rise_capacitance : 2.30708;
      fall_capacitance : 2.30473;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.83599, 10.3246, 12.7507, 16.0628, 19.9263, 23.3887, 25.9879" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.7845, 20.1492, 25.3116, 33.8967, 45.507, 60.7677, 81.2657" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.463678;
      rise_capacitance : 0.463678;
      fall_capacitance : 0.462087;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "24.7523, 25.7523, 28.2785, 33.4128, 43.5448, 58.1967, 79.2071", \
            "26.2523, 27.2523, 29.5234, 34.8086, 44.9406, 59.5925, 80.0849", \
            "28.5792, 29.5792, 31.9753, 37.2605, 47.3926, 61.8373, 82.6057", \
            "32.108, 33.108, 35.5041, 40.6174, 50.7494, 65.3191, 85.9292", \
            "36.47, 37.47, 39.8661, 45.1043, 55.0074, 69.5771, 90.3122", \
            "42.264, 43.264, 45.66, 50.7199, 60.623, 74.9683, 95.5419", \
            "49.4899, 49.6149, 52.0109, 57.2896, 66.7902, 81.3543, 101.597" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.5377, 21.6627, 21.0064, 19.9127, 19.9127, 21.1978, 24.3423", \
            "23.9127, 23.0377, 22.2564, 21.1627, 21.2877, 22.5728, 25.7173", \
            "26.8345, 25.8345, 25.0533, 24.0845, 24.0845, 25.3697, 28.6392", \
            "31.69, 30.815, 30.0338, 28.94, 28.815, 30.1002, 33.4947", \
            "38.8658, 38.1158, 37.2095, 35.9908, 35.7408, 37.0259, 40.2955", \
            "49.3287, 48.4537, 47.5474, 46.2037, 45.7037, 46.7388, 49.8834", \
            "65.0123, 64.1373, 63.106, 61.3873, 60.5123, 61.1724, 64.067" \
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
            "-21.4436, -22.4436, -25.0056, -30.5451, -39.6234, -52.2406, -68.3966", \
            "-22.7687, -23.7687, -26.3307, -31.8702, -41.1755, -53.6677, -69.6987", \
            "-25.2948, -26.2948, -28.8568, -34.3963, -43.4515, -55.9437, -72.1539", \
            "-28.6228, -29.6228, -32.1848, -37.7242, -46.7795, -59.2717, -75.4819", \
            "-33.084, -34.084, -36.646, -42.1855, -51.2407, -63.4829, -79.5681", \
            "-38.8143, -39.8143, -42.3763, -47.6658, -56.5961, -68.8383, -84.7984", \
            "-45.3205, -46.3205, -48.7575, -54.047, -62.7272, -74.9694, -90.5546" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-15.8268, -15.7018, -15.4518, -15.4432, -15.6759, -16.6136, -18.4547", \
            "-17.2408, -17.1158, -16.8658, -16.8572, -17.09, -18.0277, -20.0828", \
            "-20.0383, -19.9133, -19.6633, -19.5297, -19.7625, -20.7002, -22.7553", \
            "-24.6867, -24.5617, -24.3117, -24.3135, -24.5463, -25.484, -27.9024", \
            "-32.1929, -31.8689, -31.4719, -31.1097, -31.3425, -32.2802, -34.6987", \
            "-42.3576, -41.9086, -41.5116, -41.0244, -41.0479, -41.9856, -44.2791", \
            "-57.0329, -57.2521, -56.6875, -55.5929, -55.1757, -56.1134, -58.2398" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.4549;
      rise_capacitance : 0.4549;
      fall_capacitance : 0.45356;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "25.2171, 26.2171, 28.7373, 33.8426, 43.9664, 58.6544, 79.5838", \
            "26.7171, 27.7171, 30.0422, 35.2894, 45.4132, 60.1012, 80.3969", \
            "29.1635, 30.1635, 32.4886, 37.8607, 47.9846, 62.6725, 83.2601", \
            "32.9582, 33.9582, 36.2833, 41.6555, 51.7793, 66.1296, 86.8421", \
            "38.1014, 38.9148, 41.2399, 46.6121, 56.7359, 71.0862, 91.6328", \
            "44.4319, 45.4624, 47.7875, 52.9993, 62.8097, 77.285, 97.7066", \
            "52.892, 53.2665, 55.4418, 60.8176, 70.4011, 84.8764, 105.298" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.9753, 22.2253, 21.2878, 20.3503, 20.3503, 21.7565, 24.8034", \
            "24.2253, 23.3077, 22.4952, 21.5577, 21.5577, 22.8018, 26.0987", \
            "26.4128, 25.4952, 24.6827, 23.7452, 23.7452, 24.9893, 28.2862", \
            "30.319, 29.2764, 28.4639, 27.4014, 27.4014, 28.6455, 31.9424", \
            "36.1003, 35.1827, 34.3702, 33.1827, 33.0577, 34.3018, 37.5987", \
            "45.0065, 44.0889, 43.1514, 41.9639, 41.4639, 42.583, 45.7549", \
            "58.9128, 57.9952, 56.9327, 55.3702, 54.4952, 55.2393, 58.2862" \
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
            "-21.8812, -22.8812, -25.4825, -30.8954, -40.177, -52.7268, -68.745", \
            "-23.2167, -24.4263, -26.9026, -32.3155, -41.5971, -54.1469, -69.9151", \
            "-25.7168, -26.8015, -29.2778, -34.9082, -44.0648, -56.4896, -72.8363", \
            "-29.587, -30.6717, -33.1479, -38.6533, -47.8099, -60.1097, -76.4564", \
            "-34.6317, -35.7163, -38.1926, -43.698, -52.7296, -65.0294, -81.1261", \
            "-41.0687, -42.1533, -44.6296, -50.01, -58.9166, -71.2164, -87.1881", \
            "-48.898, -49.9827, -52.334, -57.5894, -66.3709, -78.6707, -94.2674" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-16.3858, -16.1785, -15.9711, -15.7638, -16.2026, -17.0927, -18.8675", \
            "-17.6154, -17.2831, -17.0758, -17.0445, -17.3584, -18.2485, -20.2556", \
            "-19.7515, -19.4192, -19.2118, -19.1806, -19.4944, -20.3845, -22.3917", \
            "-23.3606, -23.252, -22.9196, -22.8884, -23.2023, -24.0923, -26.0995", \
            "-29.2937, -29.0402, -28.7079, -28.4472, -28.761, -29.6511, -31.8844", \
            "-38.0333, -37.6548, -37.3225, -36.8454, -36.9425, -37.8325, -40.0658", \
            "-51.0879, -51.2845, -50.7504, -49.7351, -49.3448, -50.2349, -52.4682" \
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
            "9.30543, 11.3042, 15.0349, 22.2961, 36.7218, 65.4909, 122.981", \
            "10.5738, 12.578, 16.327, 23.6074, 38.0438, 66.8403, 124.3", \
            "12.3742, 14.4898, 18.2808, 25.5852, 40.0439, 68.8972, 126.615", \
            "14.6222, 16.7026, 20.5835, 28.094, 42.583, 71.4288, 129.064", \
            "17.581, 19.6629, 23.4913, 30.9182, 45.6113, 74.5688, 132.186", \
            "21.0693, 23.2592, 27.1037, 34.4665, 49.0492, 78.1065, 135.917", \
            "24.4536, 26.9647, 30.9938, 38.3852, 52.9656, 81.9431, 139.769" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.51552, 10.3794, 18.271, 34.1981, 66.2335, 130.431, 258.858", \
            "6.56965, 10.4318, 18.284, 34.2136, 66.2406, 130.435, 258.875", \
            "6.98452, 10.7412, 18.5379, 34.3321, 66.2667, 130.44, 258.876", \
            "7.12887, 10.9767, 18.8531, 34.6565, 66.5516, 130.56, 258.863", \
            "7.70018, 11.312, 18.9756, 34.8596, 66.7634, 130.842, 259.09", \
            "8.82037, 12.2023, 19.4865, 34.9689, 66.8411, 130.999, 259.338", \
            "10.8841, 14.0495, 20.879, 35.8041, 67.1648, 131.156, 259.543" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.93081, 10.7328, 14.1261, 20.7614, 33.9662, 60.3237, 113.003", \
            "10.3285, 12.1426, 15.5456, 22.1989, 35.4164, 61.8093, 114.365", \
            "12.6812, 14.5621, 17.9905, 24.6629, 37.893, 64.3282, 117.06", \
            "16.0533, 17.98, 21.4909, 28.2621, 41.5034, 67.9354, 120.865", \
            "20.9686, 22.9904, 26.5393, 33.2972, 46.6496, 73.12, 125.965", \
            "28.145, 30.3677, 34.0495, 40.8103, 54.1097, 80.6406, 133.549", \
            "38.8838, 41.4642, 45.4851, 52.3853, 65.6849, 92.1669, 145.084" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.49122, 8.80135, 15.5082, 29.1166, 56.4949, 111.334, 221.064", \
            "5.5324, 8.82302, 15.5217, 29.1187, 56.4901, 111.337, 221.069", \
            "5.81371, 9.06209, 15.6847, 29.1794, 56.4995, 111.344, 221.077", \
            "6.27338, 9.44497, 16.0234, 29.427, 56.6546, 111.374, 221.069", \
            "7.00029, 10.0258, 16.4115, 29.713, 56.8511, 111.567, 221.187", \
            "8.32413, 11.2026, 17.2198, 30.1487, 57.0649, 111.707, 221.339", \
            "10.1874, 13.131, 18.864, 31.2884, 57.6281, 111.93, 221.507" \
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
