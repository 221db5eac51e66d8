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
            "10.2423, 10.7009, 12.8553, 16.181, 20.098, 23.581, 26.6298" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.7721, 21.009, 25.6969, 33.8959, 44.8686, 58.3615, 76.3528" \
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
            "26.1841, 27.1841, 29.2191, 34.1944, 44.0399, 58.2732, 78.3712", \
            "27.6841, 28.41, 30.57, 35.5454, 45.3909, 59.6241, 79.4916", \
            "29.907, 30.7941, 32.9541, 37.9294, 47.7749, 61.8132, 81.8057", \
            "33.275, 34.1621, 36.3222, 41.2975, 51.143, 65.1812, 85.2987", \
            "37.5684, 38.2925, 40.4525, 45.5528, 55.1572, 69.1954, 89.1614", \
            "42.9754, 43.8244, 45.9844, 50.8716, 60.4759, 74.3091, 94.0364", \
            "49.8708, 49.7198, 51.8798, 56.8501, 66.1577, 80.142, 99.6193" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "23.7895, 22.9145, 22.2602, 21.2251, 21.1217, 22.4422, 25.5146", \
            "25.0395, 24.1645, 23.5102, 22.4751, 22.3717, 23.6922, 26.8896", \
            "27.6957, 26.8207, 26.0415, 25.0064, 25.028, 26.3484, 29.5459", \
            "32.4613, 31.7113, 30.8071, 29.772, 29.6686, 30.8641, 34.3115", \
            "39.5121, 38.6371, 37.7329, 36.5728, 36.2194, 37.4148, 40.7373", \
            "49.3754, 48.6254, 47.7212, 46.4361, 45.8327, 46.9031, 49.9756", \
            "64.8637, 63.8637, 62.8344, 61.2993, 60.3209, 61.0164, 63.8388" \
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
            "-22.3887, -23.2984, -25.6293, -30.9806, -39.7519, -51.5435, -65.9556", \
            "-23.6756, -24.5853, -27.122, -32.2834, -41.2406, -52.9072, -67.0694", \
            "-26.0584, -26.968, -29.5047, -34.6662, -43.4984, -55.165, -69.5465", \
            "-29.4141, -30.3237, -32.629, -37.9411, -46.7733, -58.3149, -72.6964", \
            "-33.7427, -34.6523, -37.1215, -42.3086, -50.8908, -62.4324, -76.6889", \
            "-39.0443, -39.9539, -42.4231, -47.4852, -56.0674, -67.484, -81.7405", \
            "-44.9971, -46.0857, -48.3048, -53.149, -61.7312, -73.0228, -86.7794" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-16.7206, -16.5956, -16.4706, -16.3456, -16.6051, -17.4587, -19.1538", \
            "-18.0654, -17.9404, -17.6799, -17.5549, -17.8144, -18.668, -20.6013", \
            "-20.8112, -20.5612, -20.3007, -20.1757, -20.4352, -21.2888, -23.222", \
            "-25.3081, -25.0581, -24.9988, -24.8738, -25.1332, -25.9868, -28.1258", \
            "-32.285, -32.035, -31.6524, -31.3896, -31.5241, -32.3777, -34.5166", \
            "-42.0921, -41.7171, -41.3344, -40.8531, -40.7811, -41.6347, -43.6414", \
            "-56.3714, -56.6608, -56.0741, -55.1765, -54.6881, -55.3565, -57.1971" \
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
            "26.6624, 27.4463, 29.602, 34.5981, 44.5425, 58.6702, 78.8321", \
            "28.1624, 28.9463, 31.102, 36.0981, 46.0425, 60.1702, 79.9114", \
            "30.4747, 31.3836, 33.5393, 38.5354, 48.4799, 62.6076, 82.3487", \
            "34.3474, 35.0861, 37.2419, 42.238, 52.1824, 66.0808, 86.0644", \
            "38.9493, 39.813, 42.0937, 47.0899, 56.7633, 70.7867, 90.7702", \
            "45.2975, 46.1612, 48.4419, 53.2622, 62.9356, 76.7355, 96.719", \
            "53.7669, 53.6306, 55.7702, 60.8406, 70.1311, 84.181, 103.748" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "24.2426, 23.3676, 22.7114, 21.6176, 21.6176, 22.9028, 26.2387", \
            "25.2426, 24.4926, 23.5864, 22.6176, 22.6176, 23.9028, 27.1137", \
            "27.3676, 26.4926, 25.7114, 24.7426, 24.6176, 25.9028, 29.2387", \
            "31.0395, 30.0395, 29.2582, 28.1645, 28.0395, 29.3246, 32.6606", \
            "36.3989, 35.6489, 34.7358, 33.642, 33.3871, 34.5436, 37.8795", \
            "44.852, 43.9696, 43.0566, 41.8319, 41.4469, 42.4746, 45.4644", \
            "57.9809, 57.0985, 56.0605, 54.4608, 53.5758, 54.3535, 57.2183" \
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
            "-22.849, -23.6665, -26.1188, -31.5089, -40.2454, -51.9196, -66.3272", \
            "-24.1862, -25.1997, -27.652, -32.9171, -41.6536, -53.3278, -67.4854", \
            "-26.662, -27.6755, -30.0028, -35.2679, -44.0044, -55.6787, -70.1913", \
            "-30.2765, -31.29, -33.7424, -39.0074, -47.7439, -59.2932, -73.6809", \
            "-35.2416, -36.255, -38.5824, -43.8475, -52.459, -64.0082, -78.3959", \
            "-41.4609, -42.4744, -44.8017, -49.9418, -58.4283, -69.8526, -83.9902", \
            "-48.9346, -49.9481, -52.2754, -57.2905, -65.652, -77.0762, -90.8389" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-17.2528, -17.0651, -16.8775, -16.8297, -16.9217, -17.8347, -19.7669", \
            "-18.2528, -18.0651, -17.8775, -17.8297, -18.1685, -18.9325, -20.7397", \
            "-20.4139, -20.2263, -20.0386, -19.9908, -20.1659, -20.9299, -22.9515", \
            "-23.7362, -23.5486, -23.3609, -23.3131, -23.4882, -24.2522, -26.2738", \
            "-29.2496, -29.0619, -28.7492, -28.4878, -28.6629, -29.4269, -31.67", \
            "-37.4597, -37.1471, -36.8344, -36.3675, -36.3597, -37.1236, -39.186", \
            "-49.5729, -50.0163, -49.454, -48.3837, -48.136, -48.711, -50.7733" \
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
