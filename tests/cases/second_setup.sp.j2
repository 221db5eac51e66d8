{% if stage == "settle" %}
* second simulation of setup, settle: {{ cell }} with its inputs held for {{ settle_ns }} ns from a supply ramp, before {{ pin }} {{ edge }}, corner {{ corner }}
{% elif stage == "relaxed" %}
* second simulation of setup: {{ cell }} {{ pin }} {{ edge }} against CLK rise, relaxed, slews {{ slew }} and {{ clock_slew }} ps, corner {{ corner }}{{ ", started from the settle" if start }}
{% else %}
* second simulation of setup: {{ cell }} {{ pin }} {{ edge }} against CLK rise, separation {{ separation }} ps, slews {{ slew }} and {{ clock_slew }} ps, corner {{ corner }}{{ ", started from the settle" if start }}
{% endif %}
.option klu rshunt=1e12
* node currents converge to 10 pA, because at the default 1 pA the clock gate's idle
* state takes a dozen Newton iterations a step; no setup or delay moves by 0.01 ps
.option abstol=1e-11
.temp {{ temperature }}
.include {{ model }}
.include {{ netlist }}

{% if stage == "settle" %}
* supplies: a ramp from zero
vvdd VDD 0 PWL(0 0 {{ power_up }}p {{ supply }})
{% else %}
* supplies
vvdd VDD 0 {{ supply }}
{% endif %}
vvss VSS 0 0

{% if stage == "settle" %}
* inputs held at their first levels
vclk CLK 0 0
{% else %}
* clock: the first rising edge writes the old state, the second is the probe
vclk CLK 0 PWL({{ clock }})
{% endif %}
vdata {{ pin }} 0 PWL({{ data }})
{% for name, level in ties %}
vtie_{{ name }} {{ name }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
cload {{ output }} 0 {{ load }}f
{% if stage == "settle" %}

* only the last stretch is written, and the probes start from its last point
.control
tran 1p {{ settle_ns }}n {{ keep_from_ns }}n {{ settle_step_ns }}n uic
set filetype=ascii
write settle.raw
.endc
{% else %}
{% if start %}

* start: every node of the cell is held at the settle's last value while the operating point is solved
{% for node, value in start %}
.ic v({{ node }})={{ value }}
{% endfor %}
{% endif %}

.tran {{ step }}p {{ t.stop }}p 0 {{ step }}p

* old state
.measure tran written FIND v({{ output }}) AT={{ t.written }}p
.measure tran old_min MIN v({{ output }}) FROM={{ t.written }}p TO={{ t.before }}p
.measure tran old_max MAX v({{ output }}) FROM={{ t.written }}p TO={{ t.before }}p
{% if stage == "relaxed" %}

* relaxed delay to half swing and to 90% of the swing
.measure tran delay TRIG v(CLK) VAL={{ half }} TD={{ t.probe_start }}p RISE=1 TARG v({{ output }}) VAL={{ half }} TD={{ t.probe_start }}p {{ output_edge | upper }}=1
.measure tran reach TRIG v(CLK) VAL={{ half }} TD={{ t.probe_start }}p RISE=1 TARG v({{ output }}) VAL={{ reach_level }} TD={{ t.probe_start }}p {{ output_edge | upper }}=1
.measure tran final FIND v({{ output }}) AT={{ t.end }}p
{% else %}

* pass test
.measure tran strobe FIND v({{ output }}) AT={{ t.strobe }}p
.measure tran held_min MIN v({{ output }}) FROM={{ t.held_from }}p TO={{ t.end }}p
.measure tran held_max MAX v({{ output }}) FROM={{ t.held_from }}p TO={{ t.end }}p
{% endif %}
{% endif %}
.end
