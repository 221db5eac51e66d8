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
      capacitance : 2.1129;
      rise_capacitance : 2.11071;
      fall_capacitance : 2.1129;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "15.3259, 14.2321, 17.0446, 22.3571, 29.5446, 38.1384, 47.3571" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "27.861, 29.736, 34.111, 44.2673, 58.9548, 67.7755, 77.5485, 88.07, 99.111" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.42207;
      rise_capacitance : 0.42207;
      fall_capacitance : 0.420947;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "36.1354, 36.9166, 38.6354, 43.4791, 54.2604, 71.6041, 82.7027, 95.1979", \
            "37.6862, 38.4675, 40.1862, 45.03, 55.8112, 73.155, 84.0974, 96.7487", \
            "40.6329, 41.4141, 43.1329, 47.9766, 58.7579, 75.9454, 86.9935, 99.5391", \
            "45.4406, 46.2218, 47.9406, 52.7843, 63.4093, 80.7531, 91.6955, 104.347", \
            "52.2644, 52.8894, 54.6082, 59.6082, 70.0769, 87.2644, 98.1168, 110.702", \
            "61.2595, 62.3533, 64.072, 68.9158, 79.2283, 96.2595, 106.982, 119.385", \
            "73.6665, 74.604, 76.479, 81.479, 91.3227, 108.041, 118.624, 131.01" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "31.7929, 30.6992, 29.6054, 28.3554, 27.1054, 26.6367, 27.1054", \
            "33.0336, 31.9399, 30.8461, 29.4399, 28.3461, 27.8774, 28.3461", \
            "35.6701, 34.5763, 33.4826, 32.2326, 30.9826, 30.6701, 31.2951", \
            "41.2532, 40.3157, 39.0657, 37.8157, 36.5657, 36.097, 36.722", \
            "50.2483, 49.1545, 48.0608, 46.6545, 45.092, 44.6233, 45.2483", \
            "62.9655, 61.8717, 60.6217, 59.0592, 57.1842, 56.403, 56.8717", \
            "80.8005, 79.7068, 77.988, 76.2693, 73.9255, 72.8318, 72.8318" \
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
            "-28.8462, -29.7837, -32.1275, -37.5962, -48.065, -62.9087, -72.0152, -81.815", \
            "-30.3971, -31.3346, -33.6784, -39.1471, -49.4596, -64.6159, -73.5109, -83.5221", \
            "-33.3438, -34.2813, -36.625, -42.0938, -52.4063, -67.4063, -76.407, -86.3125", \
            "-38.1515, -39.089, -41.4327, -46.9015, -57.0577, -72.0577, -81.0585, -90.964", \
            "-44.9753, -45.7566, -48.1003, -53.5691, -63.7253, -78.5691, -87.5193, -97.4753", \
            "-54.1255, -55.063, -57.4067, -62.7192, -72.7192, -87.4067, -96.2275, -106", \
            "-66.3774, -67.3149, -69.6586, -74.8149, -84.5024, -99.0336, -107.725, -117.315" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.5571, -21.2446, -20.9321, -20.1509, -19.5259, -18.7446, -17.9634", \
            "-22.7978, -22.4853, -22.1728, -21.2353, -20.7666, -19.9853, -19.2041", \
            "-25.5894, -25.1207, -24.8082, -24.0269, -23.4019, -22.7769, -22.1519", \
            "-31.1726, -30.7038, -30.3913, -29.6101, -28.9851, -28.3601, -27.5788", \
            "-39.8574, -39.3887, -38.9199, -37.9824, -37.3574, -36.7324, -36.1074", \
            "-52.1093, -51.4843, -50.8593, -49.7656, -48.8281, -48.2031, -47.5781", \
            "-69.0139, -68.5451, -67.4514, -66.0451, -64.7951, -64.1701, -63.5451" \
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
            "36.6006, 37.3819, 39.1006, 43.9444, 54.7256, 72.0694, 83.168, 95.6631", \
            "38.1515, 38.9327, 40.6515, 45.4952, 56.2765, 73.6202, 84.6021, 97.3702", \
            "41.2532, 42.0345, 43.7532, 48.597, 59.222, 76.5657, 87.5081, 100.159", \
            "46.3711, 47.1524, 48.8711, 53.7149, 64.3399, 81.6836, 92.626, 105.277", \
            "53.8153, 54.4403, 56.1591, 61.0028, 71.6278, 88.8153, 99.6677, 112.253", \
            "63.5858, 64.6796, 66.3983, 71.2421, 81.7108, 98.5858, 109.454, 121.867", \
            "77.3886, 78.3261, 80.2011, 85.2011, 95.2011, 111.92, 122.463, 134.732" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.1031, 31.1656, 29.9156, 28.6656, 27.4156, 27.1031, 27.5718", \
            "33.3438, 32.25, 31.1563, 29.75, 28.6563, 28.3438, 28.8125", \
            "35.6701, 34.5763, 33.4826, 32.0763, 30.8263, 30.5138, 31.2951", \
            "40.1676, 39.0739, 37.9801, 36.5739, 35.3239, 35.0114, 35.4801", \
            "47.3016, 46.3641, 45.1141, 43.8641, 42.3016, 41.8329, 42.4579", \
            "58.3128, 57.2191, 55.9691, 54.4066, 52.5316, 51.9066, 52.3753", \
            "74.1318, 73.038, 71.3193, 69.7568, 67.413, 66.3193, 66.4755" \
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
            "-29.3115, -30.249, -32.5928, -38.0615, -48.374, -63.374, -72.531, -82.2803", \
            "-30.8624, -31.7999, -34.1436, -39.6124, -49.9249, -65.0811, -73.9762, -83.9874", \
            "-33.9641, -34.9016, -37.2454, -42.7141, -53.0266, -68.0266, -77.0274, -86.9329", \
            "-39.082, -40.0195, -42.3633, -47.832, -57.9883, -72.9883, -82.0285, -92.0508", \
            "-46.3711, -47.3086, -49.6524, -55.1211, -65.2774, -80.1211, -89.0319, -98.8711", \
            "-56.6069, -57.3881, -59.7319, -65.0444, -75.0444, -89.8881, -98.6032, -108.482", \
            "-70.2546, -71.0358, -73.3796, -78.5358, -88.2233, -102.911, -111.653, -121.192" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-22.0224, -21.5537, -21.2412, -20.4599, -19.8349, -19.2099, -18.2724", \
            "-23.108, -22.7955, -22.483, -21.5455, -21.0768, -20.4518, -19.6705", \
            "-25.4343, -25.1218, -24.6531, -23.8718, -23.2468, -22.6218, -21.9968", \
            "-29.9319, -29.6194, -29.1506, -28.3694, -27.7444, -27.1194, -26.3381", \
            "-37.0659, -36.5971, -36.1284, -35.1909, -34.5659, -33.9409, -33.4721", \
            "-47.4567, -46.988, -46.363, -45.4255, -44.488, -43.7067, -43.0817", \
            "-62.5002, -62.0314, -60.9377, -59.6877, -58.5939, -57.8127, -57.1877" \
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
            "13.2302, 16.3916, 22.37, 34.1016, 57.4535, 104.099, 197.359", \
            "14.5847, 17.7526, 23.7563, 35.5146, 58.8814, 105.535, 198.798", \
            "17.1733, 20.3591, 26.3865, 38.1732, 61.5656, 108.232, 201.501", \
            "20.5842, 23.9193, 30.1218, 41.9404, 65.3545, 112.037, 205.315", \
            "25.2167, 28.5091, 34.6994, 46.7765, 70.3339, 117.028, 210.316", \
            "31.3947, 34.7557, 40.9029, 52.8512, 76.5273, 123.485, 216.778", \
            "39.0429, 42.7271, 48.983, 60.9097, 84.503, 131.445, 225.076" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "10.0358, 16.2453, 28.8277, 54.1935, 105.127, 207.111, 411.118", \
            "10.0421, 16.2516, 28.8328, 54.2051, 105.133, 207.117, 411.12", \
            "10.2629, 16.3878, 28.9054, 54.2255, 105.147, 207.122, 411.123", \
            "10.9155, 16.9927, 29.383, 54.5547, 105.236, 207.127, 411.125", \
            "11.3558, 17.3487, 29.8675, 54.9779, 105.69, 207.426, 411.122", \
            "12.7016, 18.2798, 30.2484, 55.2658, 106.013, 207.789, 411.55", \
            "15.3393, 20.4273, 31.6979, 55.9724, 106.326, 208.154, 411.906" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6914, 15.3616, 20.3893, 30.2583, 49.9093, 89.1745, 167.636", \
            "14.1251, 16.7985, 21.8454, 31.7288, 51.3893, 90.6576, 169.123", \
            "17.0393, 19.7331, 24.8024, 34.7101, 54.3855, 93.6633, 172.136", \
            "21.504, 24.3265, 29.4974, 39.42, 59.1079, 98.395, 176.879", \
            "27.6994, 30.6257, 35.8839, 45.9714, 65.7379, 105.02, 183.511", \
            "36.3365, 39.4918, 44.8785, 54.9543, 74.798, 114.249, 192.733", \
            "48.4665, 52.0487, 57.7831, 67.9771, 87.7952, 127.228, 205.96" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.98557, 12.8103, 22.611, 42.4003, 82.1959, 161.901, 321.358", \
            "7.95104, 12.8246, 22.6118, 42.4046, 82.194, 161.903, 321.357", \
            "8.1287, 12.8918, 22.6432, 42.408, 82.1945, 161.901, 321.358", \
            "8.81523, 13.4741, 23.0489, 42.6255, 82.2313, 161.901, 321.357", \
            "9.78365, 14.2688, 23.7066, 43.1138, 82.5941, 162.088, 321.356", \
            "11.3996, 15.6726, 24.6962, 43.7543, 83.0371, 162.423, 321.665", \
            "13.9986, 18.1209, 26.6486, 45.0228, 83.6897, 162.863, 322.012" \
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
