{% if kind == "pulse" %}
* second simulation of pulse width: {{ cell }} CLK high pulse of {{ width }} ps{{ " with " ~ case if case }}{{ ", ENA high" if gate }}, slew {{ slew }} ps, {{ stage }}, corner {{ corner }}{{ ", started from the settle" if start }}
{% else %}
* second simulation of {{ kind }}: {{ cell }} {{ pin }} {{ edge }} against CLK rise, {{ "relaxed" if stage == "relaxed" else "separation " ~ separation ~ " ps" }}, slews {{ slew }} and {{ clock_slew }} ps, corner {{ corner }}{{ ", after " ~ pin ~ " toggled over " ~ cycles ~ " cycles" if history == "toggled" }}{{ ", started from the settle" if start }}
{% endif %}
* more Newton iterations for the operating point and its source steps: without them ICGx1 with every
* input low at wcs_cold and bcf and DFFHQNx1 with D low at bcf find none
.option klu rshunt=1e12 itl1=1000 itl6=1000
* node currents converge to 10 pA, because at the default 1 pA the clock gate's idle
* state takes a dozen Newton iterations a step; no setup or delay moves by 0.01 ps
.option abstol=1e-11
.temp {{ temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies
vvdd VDD 0 {{ supply }}
vvss VSS 0 0

{% if history == "toggled" %}
* clock: {{ cycles }} cycles with {{ data_pin }} moving mid low phase, then the rising edge that writes the
* state one cycle later, then the probed ones
{% else %}
* clock: the first rising edge writes the state, the later ones are probed
{% endif %}
vclk CLK 0 PWL({{ clock }})
vdata {{ data_pin }} 0 PWL({{ data }})
{% for name, level in ties %}
vtie_{{ name }} {{ name }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
cload {{ output }} 0 {{ load }}f
{% if guess %}

* the slave held at the bit that the write pulse stores while the operating point is solved, so that the
* pulse does not flip it; ngspice drops a .nodeset guess in its gmin steps and keeps an .ic
{% for node, value in guess %}
.ic v({{ node }})={{ value }}
{% endfor %}
{% endif %}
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
{% if kind in ("setup", "hold") and stage == "relaxed" %}

* relaxed delay to half swing and to 90% of the swing
.measure tran delay TRIG v(CLK) VAL={{ half }} TD={{ t.probe_start }}p RISE=1 TARG v({{ output }}) VAL={{ half }} TD={{ t.probe_start }}p {{ output_edge | upper }}=1
.measure tran reach TRIG v(CLK) VAL={{ half }} TD={{ t.probe_start }}p RISE=1 TARG v({{ output }}) VAL={{ reach_level }} TD={{ t.probe_start }}p {{ output_edge | upper }}=1
.measure tran final FIND v({{ output }}) AT={{ t.end }}p
{% elif kind in ("setup", "hold") %}

* pass test: the new level by the strobe, then held
.measure tran strobe FIND v({{ output }}) AT={{ t.strobe }}p
.measure tran held_min MIN v({{ output }}) FROM={{ t.held_from }}p TO={{ t.end }}p
.measure tran held_max MAX v({{ output }}) FROM={{ t.held_from }}p TO={{ t.end }}p
{% elif kind == "pulse" and gate %}

* pass test: a full-swing GCLK pulse and its width at half swing, which a failing probe may lose
.measure tran peak MAX v({{ output }}) FROM={{ t.lead_start }}p TO={{ t.end }}p
.measure tran width TRIG v({{ output }}) VAL={{ half }} TD={{ t.lead_start }}p RISE=1 TARG v({{ output }}) VAL={{ half }} TD={{ t.lead_start }}p FALL=1
{% elif kind == "pulse" and stage == "relaxed" %}

* relaxed delays of the pulse's own edge and of the next edge, to half swing and to 90% of the swing
.measure tran lead_delay TRIG v(CLK) VAL={{ half }} TD={{ t.lead_start }}p RISE=1 TARG v({{ output }}) VAL={{ half }} TD={{ t.lead_start }}p {{ lead_edge | upper }}=1
.measure tran lead_reach TRIG v(CLK) VAL={{ half }} TD={{ t.lead_start }}p RISE=1 TARG v({{ output }}) VAL={{ lead_level }} TD={{ t.lead_start }}p {{ lead_edge | upper }}=1
.measure tran next_delay TRIG v(CLK) VAL={{ half }} TD={{ t.next_start }}p RISE=1 TARG v({{ output }}) VAL={{ half }} TD={{ t.next_start }}p {{ next_edge | upper }}=1
.measure tran next_reach TRIG v(CLK) VAL={{ half }} TD={{ t.next_start }}p RISE=1 TARG v({{ output }}) VAL={{ next_level }} TD={{ t.next_start }}p {{ next_edge | upper }}=1
.measure tran final FIND v({{ output }}) AT={{ t.end }}p
{% else %}

* pass test: the pulse's own edge by its strobe and held until the next edge, then the next edge by its strobe and held
.measure tran lead FIND v({{ output }}) AT={{ t.lead }}p
.measure tran held_min MIN v({{ output }}) FROM={{ t.held_from }}p TO={{ t.held_to }}p
.measure tran held_max MAX v({{ output }}) FROM={{ t.held_from }}p TO={{ t.held_to }}p
.measure tran next FIND v({{ output }}) AT={{ t.next }}p
.measure tran final_min MIN v({{ output }}) FROM={{ t.final_from }}p TO={{ t.end }}p
.measure tran final_max MAX v({{ output }}) FROM={{ t.final_from }}p TO={{ t.end }}p
{% endif %}
.end
