* apcorner state pulse snapshot: {{ cell }} with {{ sources | map('join', '=') | join(' ') }}, stored bit {{ bit }}, {{ temperature }} C, {{ voltage }} V
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies at their level from the start, as in the steady state
vvdd VDD 0 {{ voltage }}
vvss VSS 0 0

* the probes' inputs at their first levels; {{ clock }} gives the state pulse, and its source's last corner,
* at {{ at }} ps, is the probes' time 0
{% if changes %}
* {{ changes | join(' and ') }} {{ 'moves' if changes | length == 1 else 'move' }} before that to the level that the probes start from
{% endif %}
{% for pin, source in sources %}
vin_{{ pin }} {{ pin }} 0 {{ source }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
{% for node, load in loads %}
cload_{{ loop.index0 }} {{ node }} 0 {{ load }}f
{% endfor %}

* the cell's steady state in the inputs' first levels ({{ method }})
{{ start }}
.tran {{ tstep }}p {{ stop }}p 0 {{ maxstep }}p{{ uic }}

* every node of the cell and the outputs at the last corner of the clock's source, a breakpoint
{% for node in nodes %}
.measure tran v{{ loop.index0 }} FIND v({{ node }}) AT={{ at }}p
{% endfor %}

* the storage nodes and the output after the probe's own wait before its first edge
{% for node in watched %}
.measure tran end{{ loop.index0 }} FIND v({{ node }}) AT={{ end }}p
{% endfor %}
.end
