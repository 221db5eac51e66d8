/* apcorner_wcs_DHLx2_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs */
library (apcorner_wcs_DHLx2_ASAP7_75t_R) {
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
      capacitance : 0.442916;
      rise_capacitance : 0.442916;
      fall_capacitance : 0.442021;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.515524;
      rise_capacitance : 0.511873;
      fall_capacitance : 0.515524;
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
            "56.9172, 61.0117, 67.7514, 79.2246, 99.7362, 139.091, 217.178", \
            "58.4389, 62.5334, 69.2739, 80.7453, 101.259, 140.651, 218.778", \
            "61.5547, 65.6493, 72.3896, 83.8613, 104.375, 143.792, 222.016", \
            "67.8524, 71.9472, 78.6877, 90.1604, 110.673, 150.104, 228.376", \
            "78.8503, 82.9455, 89.6885, 101.163, 121.674, 161.098, 239.337", \
            "94.9511, 99.0471, 105.791, 117.265, 137.774, 177.2, 255.473", \
            "117.85, 121.947, 128.7, 140.189, 160.701, 200.115, 278.366" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.8349, 22.4643, 33.1143, 53.7237, 95.4625, 180.493, 352.59", \
            "16.8549, 22.4619, 33.1051, 53.7275, 95.4658, 180.489, 352.579", \
            "16.855, 22.4669, 33.1005, 53.728, 95.4659, 180.49, 352.59", \
            "16.8416, 22.4656, 33.1106, 53.7245, 95.4661, 180.491, 352.571", \
            "16.8418, 22.465, 33.1081, 53.7219, 95.4634, 180.496, 352.585", \
            "16.8504, 22.4601, 33.092, 53.7123, 95.4528, 180.489, 352.591", \
            "16.8359, 22.4622, 33.1088, 53.7256, 95.4657, 180.486, 352.574" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "56.6339, 60.8312, 67.5306, 78.1018, 95.5678, 126.996, 188.125", \
            "58.1699, 62.3689, 69.0684, 79.6405, 97.1081, 128.574, 189.749", \
            "61.2901, 65.4881, 72.1876, 82.7597, 100.229, 131.722, 192.98", \
            "67.4806, 71.6764, 78.3735, 88.9453, 106.415, 137.913, 199.168", \
            "78.2577, 82.4508, 89.1394, 99.7093, 117.182, 148.693, 210.006", \
            "94.879, 99.0787, 105.782, 116.373, 133.862, 165.38, 226.691", \
            "119.436, 123.666, 130.398, 141.018, 158.553, 190.101, 251.426" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.9105, 22.443, 30.6352, 45.6543, 74.8854, 134.333, 255.877", \
            "17.885, 22.4506, 30.6306, 45.6496, 74.8806, 134.343, 255.891", \
            "17.9, 22.4533, 30.6361, 45.65, 74.8803, 134.337, 255.878", \
            "17.9111, 22.443, 30.6369, 45.6555, 74.8797, 134.341, 255.897", \
            "17.9098, 22.4759, 30.6526, 45.666, 74.8892, 134.338, 255.876", \
            "18.1598, 22.7274, 30.8852, 45.8376, 74.9965, 134.396, 255.898", \
            "18.8, 23.2832, 31.3634, 46.2133, 75.2396, 134.557, 256.003" \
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
            "33.9856, 38.1051, 44.9044, 56.4454, 76.9928, 116.353, 194.425", \
            "35.4246, 39.5449, 46.3461, 57.8902, 78.4412, 117.85, 195.975", \
            "37.8455, 41.9652, 48.7657, 60.3137, 80.877, 120.354, 198.679", \
            "42.3633, 46.4734, 53.2627, 64.8078, 85.378, 124.865, 203.176", \
            "51.0368, 55.1888, 61.9965, 73.5515, 94.1341, 133.632, 211.939", \
            "65.0065, 69.4763, 76.6463, 88.5113, 109.265, 148.786, 227.109", \
            "85.7533, 90.8283, 98.7126, 111.221, 132.337, 172.004, 250.357" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "16.8139, 22.4566, 33.0608, 53.6711, 95.4262, 180.461, 352.531", \
            "16.8257, 22.4487, 33.0654, 53.6677, 95.431, 180.459, 352.56", \
            "16.8161, 22.4525, 33.0749, 53.6692, 95.4315, 180.452, 352.558", \
            "16.83, 22.4764, 33.1003, 53.6864, 95.4337, 180.456, 352.562", \
            "17.5251, 23.0671, 33.5468, 53.9591, 95.5603, 180.505, 352.58", \
            "19.8799, 25.4468, 35.7476, 55.6907, 96.6769, 181.065, 352.773", \
            "24.4228, 30.1555, 40.2727, 59.4992, 99.3976, 182.647, 353.519" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.9132, 48.1048, 54.818, 65.5257, 82.9746, 114.459, 175.725", \
            "45.1301, 49.3221, 56.0357, 66.7451, 84.1938, 115.753, 177.006", \
            "47.1524, 51.3419, 58.0535, 68.7622, 86.2145, 117.792, 179.19", \
            "50.9913, 55.1751, 61.8773, 72.5853, 90.0427, 121.629, 183.051", \
            "58.6856, 62.8563, 69.5502, 80.2637, 97.7388, 129.344, 190.789", \
            "71.0676, 75.5648, 82.665, 93.7931, 111.534, 143.233, 204.706", \
            "88.0399, 93.0512, 100.887, 112.902, 131.418, 163.613, 225.269" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.8359, 22.4441, 30.7434, 45.7039, 74.9271, 134.287, 255.813", \
            "17.8256, 22.4417, 30.739, 45.7039, 74.9275, 134.288, 255.835", \
            "17.8451, 22.4451, 30.7512, 45.7119, 74.9288, 134.287, 255.839", \
            "17.8223, 22.4613, 30.7605, 45.7236, 74.9326, 134.291, 255.843", \
            "18.2153, 22.7679, 31.0138, 45.8945, 75.0255, 134.341, 255.859", \
            "20.8958, 25.4995, 33.6089, 48.0689, 76.5636, 135.21, 256.215", \
            "25.44, 30.1867, 38.4071, 52.6578, 80.477, 137.985, 257.811" \
          );
        }
      }
    }
  }
}
