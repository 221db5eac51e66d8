* apcorner steady state: {{ cell }} with {{ inputs | map('join', '=') | join(' ') }} V, stored bit {{ bit }}, {{ attempt }}, {{ temperature }} C, {{ voltage }} V
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ temperature }}
.include {{ model }}
.include {{ netlist }}

{% if settle %}
* supply ramped from zero with the inputs held
vvdd VDD 0 PWL(0 0 {{ power_up }}p {{ voltage }})
{% else %}
vvdd VDD 0 {{ voltage }}
{% endif %}
vvss VSS 0 0
{% for pin, level in inputs %}
vin_{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}

{% if settle %}
* the storage nodes start at the stored bit
{% else %}
* the storage nodes held at the stored bit while the operating point is solved, then freed
{% endif %}
{% for node, level in hold %}
.ic v({{ node }})={{ level }}
{% endfor %}
{% for node, level in guess %}
.nodeset v({{ node }})={{ level }}
{% endfor %}

{% if settle %}
* an open step, because only leakage moves after the first nanoseconds
.tran {{ print_step }}p {{ stop }}p 0 {{ open_step }}p uic
{% else %}
* no uic: the transient starts from the operating point
.tran 1p {{ stop }}p 0 {{ release_step }}p
{% endif %}

* every node of the cell and the outputs{% if settle %} at the end of the settle{% else %} at the operating point{% endif %}

{% for node in nodes %}
.measure tran v{{ loop.index0 }} FIND v({{ node }}) AT={{ at }}p
{% endfor %}
{% if watched %}

* the storage nodes and the output after they are freed
{% for node in watched %}
.measure tran end{{ loop.index0 }} FIND v({{ node }}) AT={{ end }}p
{% endfor %}
{% endif %}
.end
