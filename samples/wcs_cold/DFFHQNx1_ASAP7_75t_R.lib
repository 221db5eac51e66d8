/* apcorner_wcs_cold_DFFHQNx1_ASAP7_75t_R: written by apcorner from its own ngspice runs, corner wcs_cold */
library (apcorner_wcs_cold_DFFHQNx1_ASAP7_75t_R) {
  comment : "apcorner 0.1.0: ASAP7 sequential cells at wcs_cold (SS, 0.63 V, -40 C)";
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
  nom_temperature : -40;
  nom_voltage : 0.63;
  operating_conditions (PVT_0P63V_M40C_SS) {
    process : 1;
    temperature : -40;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_M40C_SS;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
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
      capacitance : 0.435765;
      rise_capacitance : 0.435765;
      fall_capacitance : 0.434821;
      max_transition : 320;
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.487725;
      rise_capacitance : 0.485978;
      fall_capacitance : 0.487725;
      max_transition : 320;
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
            "70.543, 77.5636, 88.9085, 107.633, 141.444, 207.448, 338.9", \
            "72.3078, 79.3279, 90.673, 109.399, 143.209, 209.213, 340.665", \
            "75.8533, 82.8739, 94.2183, 112.944, 146.754, 212.758, 344.211", \
            "83.015, 90.0356, 101.38, 120.106, 153.916, 219.919, 351.373", \
            "96.3913, 103.414, 114.759, 133.483, 167.292, 233.295, 364.75", \
            "118.071, 125.098, 136.445, 155.171, 188.978, 254.981, 386.438", \
            "151.909, 158.943, 170.29, 189.019, 222.822, 288.825, 420.283" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.2465, 33.857, 50.7633, 83.2142, 148.97, 283.541, 556.801", \
            "24.2325, 33.8546, 50.7548, 83.2145, 148.973, 283.542, 556.801", \
            "24.2439, 33.8578, 50.7622, 83.2149, 148.971, 283.541, 556.801", \
            "24.231, 33.8522, 50.7548, 83.2137, 148.974, 283.542, 556.801", \
            "24.2486, 33.8578, 50.7629, 83.2155, 148.971, 283.543, 556.801", \
            "24.2483, 33.8665, 50.7654, 83.225, 148.98, 283.545, 556.802", \
            "24.2772, 33.8784, 50.7848, 83.2322, 148.985, 283.545, 556.798" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "69.0816, 76.7748, 88.6907, 106.177, 135.745, 191.462, 301.465", \
            "70.8777, 78.5698, 90.4853, 107.973, 137.541, 193.258, 303.265", \
            "74.4611, 82.1534, 94.0689, 111.556, 141.124, 196.843, 306.859", \
            "81.7499, 89.443, 101.359, 118.848, 148.417, 204.136, 314.171", \
            "95.2909, 102.984, 114.902, 132.396, 161.969, 217.69, 327.754", \
            "117.293, 124.979, 136.895, 154.395, 183.974, 239.7, 349.804", \
            "151.696, 159.376, 171.294, 188.806, 218.401, 274.14, 384.286" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.4418, 35.0717, 48.6421, 73.4321, 122.681, 225.021, 435.686", \
            "26.4415, 35.0856, 48.6476, 73.43, 122.68, 225.02, 435.686", \
            "26.4449, 35.0736, 48.6436, 73.4325, 122.682, 225.021, 435.686", \
            "26.4635, 35.1062, 48.6623, 73.4401, 122.684, 225.022, 435.684", \
            "26.5183, 35.145, 48.6985, 73.4565, 122.693, 225.021, 435.684", \
            "26.5682, 35.1849, 48.727, 73.4689, 122.695, 225.021, 435.682", \
            "26.6129, 35.2538, 48.7832, 73.5185, 122.72, 225.042, 435.693" \
          );
        }
      }
    }
  }
}
