/* apcorner_wcs_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs */
library (apcorner_wcs_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at wcs (SS, 0.63 V, 125 C)";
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
  nom_temperature : 125;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_125C_SS) {
    process : 1;
    temperature : 125;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_125C_SS;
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
      capacitance : 0.444014;
      rise_capacitance : 0.444014;
      fall_capacitance : 0.443119;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_8_51d618ee) {
          index_1 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "56.1786, 56.5067, 57.1482, 60.3935, 71.7931, 97.2588, 115.471, 137.701" \
          );
        }
        fall_constraint (mpw_constraint_template_9_99b7b290) {
          index_1 ("5, 10, 20, 40, 80, 113.137, 160, 226.274, 320");
          values ( \
            "43.0975, 43.0975, 43.2711, 48.4005, 61.2257, 69.2689, 78.1822, 88.0521, 98.6451" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.524459;
      rise_capacitance : 0.521111;
      fall_capacitance : 0.524459;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.1457, 16.3743, 13.3087, 8.94876, 3.29462, -4.05968, -14.5929", \
            "19.6457, 17.8743, 14.8087, 10.4488, 4.79462, -2.55968, -13.297", \
            "22.1491, 20.3777, 17.312, 12.9521, 7.29798, -0.215483, -10.8278", \
            "26.5023, 24.7309, 21.6653, 17.0188, 11.1948, 3.68131, -7.0532", \
            "34.1551, 32.3836, 29.0974, 23.9566, 17.5009, 9.49488, -1.23963", \
            "44.8993, 43.2529, 39.9667, 34.1546, 26.5937, 17.7157, 6.22645", \
            "61.3601, 59.7136, 56.2271, 50.0587, 41.4978, 31.0868, 18.1453" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "6.54182, 4.78447, 1.5746, -5.28569, -17.6199, -35.2221, -46.3283, -59.1851", \
            "7.65543, 5.89808, 2.6882, -4.17209, -16.3155, -33.9177, -45.0004, -57.8807", \
            "9.58413, 7.82679, 4.61691, -2.11838, -14.2618, -31.864, -42.974, -55.827", \
            "13.2866, 11.5293, 8.3194, 1.58411, -10.5593, -28.3613, -39.7362, -52.8885", \
            "20.4681, 18.8358, 15.4415, 8.70626, -3.43717, -21.9572, -33.9639, -47.9205", \
            "31.1286, 29.4962, 25.8965, 18.9441, 6.62011, -12.323, -24.9484, -39.9149", \
            "44.853, 43.2207, 39.6209, 32.4263, 19.8744, 0.637667, -12.342, -27.9542" \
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
            "-5.70568, -4.49911, -2.26964, 0.982731, 5.55964, 12.1964, 21.9035", \
            "-7.09537, -5.8888, -3.65933, -0.406963, 4.16994, 10.8067, 20.6388", \
            "-9.45908, -8.25251, -6.24345, -2.86608, 1.71083, 8.4726, 18.3047", \
            "-13.3418, -12.1352, -9.98212, -6.60475, -1.88712, 4.87465, 14.7067", \
            "-19.0909, -17.7161, -15.3583, -11.7684, -6.92, -0.158222, 9.4738", \
            "-27.1972, -25.8225, -23.2581, -19.1864, -13.9532, -6.94822, 2.82143", \
            "-39.5857, -38.211, -35.4988, -31.2389, -25.7645, -18.4429, -8.00315" \
          );
        }
        fall_constraint (constraint_template_7x8_58308a15) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 226.274, 320");
          values ( \
            "17.9879, 19.4879, 22.4235, 28.5001, 38.9169, 53.8801, 63.4528, 74.7761", \
            "16.4736, 17.9736, 20.9092, 26.9858, 37.5526, 52.5158, 62.1842, 73.6156", \
            "14.3139, 15.8139, 18.7494, 24.8261, 35.5203, 50.6947, 60.3984, 71.9195", \
            "12.2297, 13.7297, 16.6652, 22.7419, 33.4361, 48.7612, 58.5153, 69.9859", \
            "11.1336, 12.6336, 15.5692, 21.6458, 32.5811, 48.0486, 57.8514, 69.4091", \
            "10.7678, 11.9934, 14.929, 21.0056, 33.0365, 49.4797, 59.7616, 71.5826", \
            "11.1324, 12.0119, 14.3788, 20.5976, 33.8903, 52.4184, 63.8142, 76.5145" \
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
            "73.0211, 81.2151, 94.5898, 116.97, 157.172, 235.303, 390.745", \
            "74.5475, 82.7416, 96.1161, 118.496, 158.7, 236.867, 392.354", \
            "77.6517, 85.8459, 99.22, 121.601, 161.805, 239.998, 395.593", \
            "83.898, 92.0928, 105.466, 127.847, 168.052, 246.258, 401.899", \
            "94.9895, 103.187, 116.562, 138.943, 179.146, 257.363, 413.067", \
            "111.701, 119.904, 133.281, 155.664, 195.868, 274.086, 429.806", \
            "135.901, 144.114, 157.493, 179.884, 220.085, 298.302, 454.029" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.1905, 41.8874, 62.8166, 103.328, 185.752, 354.107, 695.715", \
            "30.2058, 41.9, 62.8131, 103.329, 185.751, 354.107, 695.713", \
            "30.1986, 41.895, 62.811, 103.33, 185.752, 354.103, 695.716", \
            "30.189, 41.8842, 62.8139, 103.329, 185.753, 354.103, 695.708", \
            "30.1944, 41.8875, 62.8146, 103.334, 185.757, 354.109, 695.715", \
            "30.2206, 41.9057, 62.8382, 103.351, 185.77, 354.115, 695.716", \
            "30.2666, 41.9489, 62.8843, 103.383, 185.787, 354.118, 695.71" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.8292, 83.8807, 98.1354, 118.838, 152.733, 214.974, 336.945", \
            "76.3798, 85.4315, 99.6872, 120.389, 154.285, 216.562, 338.575", \
            "79.4991, 88.5502, 102.806, 123.509, 157.408, 219.714, 341.823", \
            "85.7665, 94.8181, 109.075, 129.783, 163.687, 225.998, 348.086", \
            "96.8714, 105.922, 120.181, 140.899, 174.816, 237.155, 359.339", \
            "113.677, 122.71, 136.962, 157.69, 191.626, 253.985, 376.179", \
            "138.075, 147.082, 161.329, 182.076, 216.048, 278.445, 400.666" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.5602, 43.7935, 59.8536, 88.7143, 145.438, 262.76, 505.119", \
            "33.5698, 43.7953, 59.8632, 88.715, 145.441, 262.761, 505.118", \
            "33.5737, 43.8004, 59.8644, 88.7177, 145.443, 262.773, 505.116", \
            "33.5971, 43.8257, 59.8784, 88.7309, 145.45, 262.78, 505.111", \
            "33.6454, 43.8747, 59.9237, 88.7593, 145.462, 262.784, 505.11", \
            "33.6929, 43.9247, 59.967, 88.7817, 145.472, 262.789, 505.111", \
            "33.7536, 43.9925, 60.0422, 88.8533, 145.528, 262.834, 505.145" \
          );
        }
      }
    }
  }
}
