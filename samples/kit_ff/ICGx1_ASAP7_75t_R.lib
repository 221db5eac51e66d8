/* apcorner_kit_ff_ICGx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner kit_ff */
library (apcorner_kit_ff_ICGx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at kit_ff (FF, 0.77 V, 0 C)";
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  operating_conditions (PVT_0P77V_0C_FF) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C_FF;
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
      capacitance : 2.30979;
      rise_capacitance : 2.30979;
      fall_capacitance : 2.30744;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.6417, 10.6417, 12.8786, 16.2028, 20.0551, 23.4934, 26.5177" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.0173, 20.9806, 25.8906, 33.9866, 44.8236, 58.4015, 76.1012" \
          );
        }
      }
    }
    pin (ENA) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_enable_pin : true;
      capacitance : 0.464206;
      rise_capacitance : 0.464206;
      fall_capacitance : 0.462748;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.2863, 27.0829, 29.2573, 34.2539, 44.2221, 58.2895, 78.0848", \
            "27.7863, 28.3224, 30.6218, 35.6184, 45.5866, 59.654, 79.4494", \
            "29.9401, 30.6764, 32.9758, 37.9724, 47.9406, 62.008, 81.6438", \
            "33.3726, 34.1089, 36.4083, 41.4049, 51.0239, 65.0913, 84.8521", \
            "37.6384, 38.3747, 40.6741, 45.6707, 55.2897, 69.3572, 88.9158", \
            "43.1125, 43.8488, 46.1482, 50.9488, 60.5678, 74.3884, 93.947", \
            "49.1527, 49.889, 52.1884, 56.989, 66.0818, 79.9024, 99.2476" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.7521, 22.8771, 22.2209, 21.1271, 21.1271, 22.4123, 25.5568", \
            "24.8771, 24.2108, 23.3608, 22.4478, 22.2897, 23.5748, 26.8443", \
            "27.549, 26.6884, 25.9634, 25.0504, 24.8923, 26.3024, 29.5719", \
            "32.3478, 31.6776, 30.7583, 29.8453, 29.6871, 30.9052, 34.1748", \
            "39.2736, 38.4082, 37.6138, 36.507, 36.3489, 37.3751, 40.6446", \
            "49.2932, 48.4277, 47.6333, 46.4016, 45.7434, 46.7696, 49.9141", \
            "64.34, 63.3496, 62.4302, 61.0734, 60.1653, 60.9415, 63.711" \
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
            "-22.2319, -23.1421, -25.5243, -30.9138, -39.6942, -51.4819, -65.893", \
            "-23.5402, -24.4504, -26.8326, -32.222, -41.0025, -52.7901, -67.2012", \
            "-25.8663, -26.7765, -29.1587, -34.5481, -43.3286, -54.9912, -69.4023", \
            "-29.2103, -30.1205, -32.5027, -37.7671, -46.5476, -58.2102, -72.4963", \
            "-33.4327, -34.343, -36.7252, -41.9896, -50.645, -62.1827, -76.4688", \
            "-38.7302, -39.6404, -42.0226, -47.162, -55.6925, -67.1051, -81.2662", \
            "-44.6268, -45.537, -47.9192, -52.8086, -61.0891, -72.3768, -86.2878" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-16.3714, -16.2464, -15.9678, -15.875, -15.968, -16.7139, -18.3361", \
            "-17.6061, -17.4811, -17.2024, -17.1096, -17.2027, -17.9485, -19.5707", \
            "-20.1505, -20.0255, -19.7469, -19.6541, -19.7471, -20.493, -22.1152", \
            "-24.9304, -24.8054, -24.5268, -24.2596, -24.3526, -25.0985, -26.9237", \
            "-31.6183, -31.4933, -31.0877, -30.8205, -30.9136, -31.5344, -33.3596", \
            "-41.2737, -41.1487, -40.5945, -40.1205, -40.021, -40.6418, -42.4671", \
            "-55.462, -55.337, -54.7828, -54.0985, -53.6149, -54.2357, -56.061" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock_gate_test_pin : true;
      capacitance : 0.457074;
      rise_capacitance : 0.457074;
      fall_capacitance : 0.456021;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "26.752, 27.5478, 29.7151, 34.6976, 44.6432, 58.6926, 78.6212", \
            "28.252, 28.8072, 31.0996, 36.0821, 46.0276, 60.077, 79.8358", \
            "30.5654, 31.3157, 33.608, 38.5905, 48.5361, 62.5854, 82.3442", \
            "34.388, 35.1383, 37.2737, 42.2562, 51.9775, 66.0268, 85.7856", \
            "39.116, 39.8664, 42.1674, 47.1499, 56.8711, 70.9205, 90.4796", \
            "45.5427, 46.1261, 48.4272, 53.4097, 62.8287, 76.878, 96.2566", \
            "53.0455, 53.7625, 56.0635, 60.8387, 70.0339, 83.882, 103.261" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "24.2046, 23.3296, 22.6733, 21.5796, 21.5796, 22.8647, 26.0093", \
            "25.0796, 24.3296, 23.5483, 22.5796, 22.4546, 23.8647, 27.0093", \
            "27.2671, 26.3921, 25.6108, 24.6421, 24.5171, 25.9272, 29.0718", \
            "30.7671, 30.0171, 29.2358, 28.1421, 28.0171, 29.3022, 32.5718", \
            "36.2358, 35.4858, 34.7046, 33.6108, 33.3608, 34.521, 37.6655", \
            "44.6577, 43.7827, 43.0014, 41.7827, 41.2827, 42.3178, 45.4624", \
            "57.3452, 56.5952, 55.5639, 54.2202, 53.4702, 54.2553, 57.1499" \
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
            "-22.6512, -23.6512, -26.0769, -31.4155, -40.2014, -51.8768, -66.256", \
            "-24.0457, -25.0457, -27.4714, -32.6851, -41.4709, -53.1463, -67.5255", \
            "-26.4657, -27.4657, -29.8915, -35.1051, -43.8909, -55.5664, -69.9455", \
            "-30.1694, -31.1694, -33.5952, -38.8088, -47.5947, -59.1451, -73.5242", \
            "-34.9786, -35.9786, -38.4044, -43.618, -52.1538, -63.7043, -77.9584", \
            "-41.1289, -42.1289, -44.4101, -49.6237, -58.0261, -69.5765, -83.7057", \
            "-48.6203, -49.4953, -51.7765, -56.7401, -65.1425, -76.4429, -90.3221" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-16.6993, -16.5743, -16.3233, -16.2261, -16.2826, -17.0325, -18.6965", \
            "-17.6993, -17.5743, -17.3233, -17.2261, -17.2826, -18.0325, -19.6965", \
            "-19.7779, -19.6529, -19.4019, -19.3047, -19.3612, -20.1111, -21.7751", \
            "-23.3165, -23.1915, -22.8155, -22.7182, -22.7747, -23.5246, -25.1886", \
            "-28.7087, -28.4587, -28.0827, -27.8057, -27.8622, -28.6121, -30.2761", \
            "-36.8012, -36.5512, -36.1751, -35.6918, -35.6233, -36.3732, -38.0372", \
            "-48.9087, -48.6587, -48.1577, -47.5493, -47.1603, -47.7852, -49.4492" \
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
            "9.65195, 11.7865, 15.7583, 23.4971, 38.8671, 69.522, 130.791", \
            "10.8972, 13.0319, 17.0198, 24.7758, 40.1585, 70.8366, 132.077", \
            "12.6576, 14.895, 18.9258, 26.7089, 42.112, 72.8447, 134.335", \
            "14.8099, 17.0245, 21.161, 29.1423, 44.5697, 75.3043, 136.707", \
            "17.6751, 19.8954, 23.9792, 31.8907, 47.5476, 78.3665, 139.749", \
            "21.1003, 23.4401, 27.5558, 35.4306, 50.9828, 81.9454, 143.496", \
            "24.4653, 27.1504, 31.4842, 39.4473, 55.0824, 86.0198, 147.646" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.96797, 11.0842, 19.5399, 36.5544, 70.7993, 139.41, 276.684", \
            "7.04235, 11.1325, 19.5574, 36.5719, 70.8075, 139.419, 276.684", \
            "7.41451, 11.4953, 19.8067, 36.6836, 70.8305, 139.423, 276.69", \
            "7.64831, 11.7682, 20.1434, 37.0355, 71.1245, 139.53, 276.692", \
            "8.26364, 12.1325, 20.3068, 37.2849, 71.3596, 139.832, 276.915", \
            "9.49444, 13.104, 20.9435, 37.4799, 71.535, 140.045, 277.174", \
            "11.7204, 15.1762, 22.5519, 38.5811, 72.1073, 140.436, 277.517" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.26494, 11.1518, 14.6791, 21.5894, 35.3345, 62.7683, 117.599", \
            "10.6147, 12.5105, 16.0593, 22.9825, 36.7381, 64.203, 118.926", \
            "12.9127, 14.8663, 18.4434, 25.3833, 39.152, 66.6503, 121.545", \
            "16.1192, 18.136, 21.8053, 28.8492, 42.6262, 70.1283, 125.166", \
            "20.7796, 22.8949, 26.6048, 33.6471, 47.5506, 75.0843, 130.059", \
            "27.6174, 29.9362, 33.7962, 40.8641, 54.7211, 82.3377, 137.382", \
            "37.8295, 40.5242, 44.7543, 52.0319, 65.9672, 93.5746, 148.656" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.73997, 9.21289, 16.2745, 30.5321, 59.2033, 116.652, 231.568", \
            "5.83237, 9.25081, 16.2841, 30.5286, 59.1988, 116.647, 231.582", \
            "6.18841, 9.53129, 16.4512, 30.5828, 59.2063, 116.649, 231.581", \
            "6.66682, 9.96969, 16.8357, 30.8575, 59.3764, 116.693, 231.585", \
            "7.43548, 10.611, 17.2555, 31.1989, 59.5969, 116.889, 231.692", \
            "8.7775, 11.8161, 18.1711, 31.7094, 59.8717, 117.091, 231.893", \
            "10.8222, 13.8927, 19.996, 33.0662, 60.6637, 117.482, 232.172" \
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
