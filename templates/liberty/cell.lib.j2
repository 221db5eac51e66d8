  cell ({{ cell }}) {
    area : {{ area }};
{% if clock_gating %}
    clock_gating_integrated_cell : {{ clock_gating }};
{% endif %}
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
{% if ff %}
    ff ({{ ff.outputs | join(',') }}) {
      clocked_on : "{{ ff.clocked_on }}";
      next_state : "{{ ff.next_state }}";
    }
{% endif %}
{% if latch %}
    latch ({{ latch.outputs | join(',') }}) {
      enable : "{{ latch.enable }}";
      data_in : "{{ latch.data_in }}";
    }
{% endif %}
{% if statetable %}
    statetable ("{{ statetable.inputs }}", "{{ statetable.outputs }}") {
      table : "{{ statetable.rows | join(', \\\n               ') }}";
    }
{% endif %}
{% for pin in pins %}
    pin ({{ pin.name }}) {
      direction : {{ pin.direction }};
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
{% if pin.clock %}
      clock : true;
{% endif %}
{% if pin.function %}
      function : "{{ pin.function }}";
{% endif %}
{% if pin.state_function %}
      state_function : "{{ pin.state_function }}";
{% endif %}
{% if pin.internal_node %}
      internal_node : "{{ pin.internal_node }}";
{% endif %}
{% if pin.clock_gate %}
      {{ pin.clock_gate }} : true;
{% endif %}
{% if pin.capacitance %}
      capacitance : {{ pin.capacitance.value }};
      rise_capacitance : {{ pin.capacitance.rise }};
      fall_capacitance : {{ pin.capacitance.fall }};
      max_transition : {{ max_transition }};
{% endif %}
{% if pin.max_capacitance %}
      max_capacitance : {{ pin.max_capacitance }};
{% endif %}
{% for arc in pin.arcs %}
      timing () {
        related_pin : "{{ arc.related_pin }}";
{% if arc.timing_sense %}
        timing_sense : {{ arc.timing_sense }};
{% endif %}
        timing_type : {{ arc.timing_type }};
{% for table in arc.tables %}
        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 | join(', ') }}");
{% if table.index_2 %}
          index_2 ("{{ table.index_2 | join(', ') }}");
{% endif %}
          values ( \
{% for row in table.rows %}
            "{{ row | join(', ') }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
