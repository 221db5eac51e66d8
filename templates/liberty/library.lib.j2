/* {{ name }}: written by apcorner from its own ngspice runs, corner {{ corner.name }} */
library ({{ name }}) {
  comment : "apcorner {{ version }}: ASAP7 sequential cells at {{ corner.name }} ({{ corner.process | upper }}, {{ corner.voltage | num }} V, {{ corner.temperature | num }} C)";
  delay_model : table_lookup;
  capacitive_load_unit ({{ load_unit[0] }},{{ load_unit[1] }});
  current_unit : "{{ units.current_unit }}";
  leakage_power_unit : "{{ units.leakage_power_unit }}";
  pulling_resistance_unit : "{{ units.pulling_resistance_unit }}";
  time_unit : "{{ units.time_unit }}";
  voltage_unit : "{{ units.voltage_unit }}";
  voltage_map (VDD, {{ corner.voltage | num }});
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  default_max_transition : {{ max_transition }};
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
{% for key, value in thresholds %}
  {{ key }} : {{ value }};
{% endfor %}
  slew_derate_from_library : {{ slew_derate }};
  nom_process : 1;
  nom_temperature : {{ corner.temperature | num }};
  nom_voltage : {{ corner.voltage | num }};
  operating_conditions ({{ corner.conditions_name }}) {
    process : 1;
    temperature : {{ corner.temperature | num }};
    voltage : {{ corner.voltage | num }};
  }
  default_operating_conditions : {{ corner.conditions_name }};
{% for template in templates %}
  lu_table_template ({{ template.name }}) {
    variable_1 : {{ template.variables[0] }};
{% if template.index_2 %}
    variable_2 : {{ template.variables[1] }};
{% endif %}
    index_1 ("{{ template.index_1 | join(', ') }}");
{% if template.index_2 %}
    index_2 ("{{ template.index_2 | join(', ') }}");
{% endif %}
  }
{% endfor %}
{% for cell in cells %}
{{ cell }}
{% endfor %}
}
