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
            "9.92389, 10.1591, 12.704, 16.1404, 19.8905, 23.319, 25.9635" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.9456, 20.2015, 25.315, 34.0005, 45.6331, 60.9139, 81.1317" \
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
            "24.9953, 25.7686, 28.2392, 33.5612, 43.798, 58.4214, 78.8356", \
            "26.4953, 27.2686, 29.7392, 34.9217, 45.1585, 59.5834, 80.1498", \
            "28.7533, 29.5266, 31.9973, 37.3282, 47.3353, 61.9083, 82.4746", \
            "32.1897, 32.963, 35.4336, 40.7645, 50.7717, 65.1582, 85.7246", \
            "36.8044, 37.5777, 40.0483, 45.1705, 55.1776, 69.5642, 89.9579", \
            "42.3956, 43.1689, 45.6396, 50.7617, 60.5475, 74.934, 95.3278", \
            "48.9634, 49.7367, 52.2074, 57.3295, 66.803, 81.1896, 101.232" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.4633, 21.7133, 20.9633, 19.8618, 19.9086, 21.2915, 24.3852", \
            "23.7133, 22.9633, 22.2133, 21.2376, 21.1473, 22.5301, 25.7488", \
            "26.5258, 25.7758, 24.8896, 23.9139, 23.9485, 25.3314, 28.5501", \
            "31.4868, 30.7368, 29.9756, 28.8645, 28.7644, 30.1472, 33.3659", \
            "38.7915, 37.9165, 37.1552, 35.9192, 35.6941, 36.9519, 40.1706", \
            "49.2211, 48.3461, 47.4599, 46.2239, 45.6237, 46.7566, 49.8503", \
            "64.5336, 63.5336, 62.5224, 61.1614, 60.3112, 61.0691, 64.0378" \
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
            "-21.2395, -22.2395, -24.773, -30.2926, -39.517, -52.063, -68.3139", \
            "-22.5234, -23.5234, -26.0569, -31.7479, -40.8473, -53.3933, -69.6442", \
            "-24.9708, -25.9708, -28.5043, -34.0703, -43.1697, -55.7157, -71.8416", \
            "-28.2608, -29.2608, -31.7943, -37.3602, -46.4597, -58.8807, -75.0066", \
            "-32.7143, -33.7143, -36.2477, -41.6887, -50.7882, -63.0842, -79.085", \
            "-38.3313, -39.3313, -41.8647, -47.1807, -56.0302, -68.3262, -84.2021", \
            "-44.6279, -45.6279, -48.1613, -53.2273, -61.9518, -74.1228, -89.7486" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-15.483, -15.358, -15.0528, -14.9937, -15.1805, -15.986, -17.659", \
            "-16.7903, -16.6653, -16.3602, -16.301, -16.4878, -17.2933, -18.9663", \
            "-19.5433, -19.4183, -19.1131, -19.054, -19.2408, -20.0463, -21.7193", \
            "-24.3721, -24.2471, -23.942, -23.7578, -23.9446, -24.7501, -26.6679", \
            "-31.5252, -31.4002, -30.9054, -30.5897, -30.7765, -31.582, -33.4997", \
            "-41.5185, -41.3935, -40.8987, -40.3699, -40.3502, -41.1557, -43.0735", \
            "-56.1025, -55.8525, -55.2326, -54.7038, -54.2206, -55.0261, -57.1653" \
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
            "25.4293, 26.2005, 28.6679, 33.9901, 44.1993, 58.7874, 79.196", \
            "26.9293, 27.7005, 30.1679, 35.4901, 45.4514, 60.0394, 80.5731", \
            "29.3595, 30.1306, 32.598, 37.9202, 48.0065, 62.5946, 83.1282", \
            "33.158, 33.9292, 36.3966, 41.7188, 51.805, 66.1802, 86.7139", \
            "38.155, 38.9262, 41.3936, 46.7158, 56.567, 71.0672, 91.4535", \
            "44.7255, 45.4967, 47.9641, 53.1094, 62.9606, 77.2577, 97.6441", \
            "52.5351, 53.3063, 55.7737, 60.919, 70.36, 84.7821, 104.926" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "22.8995, 22.0245, 21.3683, 20.2745, 20.2745, 21.7511, 24.8956", \
            "23.8995, 23.1495, 22.3683, 21.3995, 21.3995, 22.7511, 25.8956", \
            "26.1495, 25.3995, 24.6183, 23.6495, 23.6495, 25.0011, 28.1456", \
            "29.962, 29.212, 28.4308, 27.3126, 27.3126, 28.6642, 31.8087", \
            "35.962, 35.0542, 34.273, 33.1548, 33.0003, 34.1988, 37.4683", \
            "44.7745, 43.9917, 43.0539, 41.9358, 41.4152, 42.6137, 45.731", \
            "58.2745, 57.3667, 56.4289, 55.1858, 54.2902, 55.2387, 58.231" \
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
            "-21.5919, -22.7169, -25.1075, -30.7591, -39.921, -52.3438, -60.0979, -68.5264", \
            "-23.0919, -24.0919, -26.4825, -32.1341, -41.296, -53.7188, -61.4729, -69.9014", \
            "-25.5441, -26.5441, -29.1344, -34.6609, -43.8228, -56.2457, -63.8246, -72.4283", \
            "-29.3235, -30.3235, -32.7433, -38.2698, -47.4317, -59.8546, -67.3943, -75.9122", \
            "-34.2133, -35.2133, -37.8258, -43.2273, -52.2642, -64.5621, -72.0766, -80.6197", \
            "-40.5885, -41.5885, -44.076, -49.4775, -58.3894, -70.6873, -78.1235, -86.4949", \
            "-48.2892, -49.2892, -51.7767, -56.9283, -65.5902, -77.763, -85.1348, -93.4456" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-15.7449, -15.6199, -15.3519, -15.2837, -15.4154, -16.2404, -17.9895", \
            "-16.7449, -16.6199, -16.3519, -16.2837, -16.4154, -17.2404, -18.9895", \
            "-18.9918, -18.8668, -18.5988, -18.5306, -18.6622, -19.4873, -21.2363", \
            "-22.8789, -22.6289, -22.3609, -22.1465, -22.2782, -23.1032, -25.0576", \
            "-28.5906, -28.3406, -28.0726, -27.7332, -27.8649, -28.6899, -30.6443", \
            "-37.2367, -36.9867, -36.5937, -36.1293, -36.2609, -37.0859, -39.0404", \
            "-50.181, -49.931, -49.413, -48.8236, -48.4531, -49.2781, -51.2326" \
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
