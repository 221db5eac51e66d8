* apcorner min_pulse_width probe: {{ cell }} {{ arc.related }} {{ "high" if edge == "rise" else "low" }} pulse of {{ width }} ps with {{ arc.data }}={{ case }}, slew {{ slew }} ps, load {{ load }} fF, corner {{ corner.name }}
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ corner.temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies at their level from the start, as in the steady state
vvdd VDD 0 {{ corner.voltage }}
vvss VSS 0 0

* clock: low from time 0, a short lead before the first edge, where the start's snapshot of the state
* pulse (5 ps edges, a 200 ps high phase) and of the wait after it ends; a pulse narrower than its ramps is a triangle
vclk {{ arc.related }} 0 PWL({{ clock }})

* data
vdata {{ arc.data }} 0 PWL({{ data }})
{% for pin, level in ties %}
vtie_{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
cload {{ arc.output }} 0 {{ load }}f

* the cell's state where its snapshot ends: every node held at its snapshot level while the
* operating point solves the devices' internal nodes, then freed
{{ start }}
.tran {{ tstep }}p {{ t.stop }}p 0 {{ maxstep }}p{{ uic }}

.measure tran initial FIND v({{ arc.output }}) AT={{ t.initial }}p
{% if edge == "rise" %}

* the leading edge captures: strobe 10% past the relaxed delay, then the value held until the next edge
.measure tran lead FIND v({{ arc.output }}) AT={{ t.lead }}p
.measure tran held_min MIN v({{ arc.output }}) FROM={{ t.held_from }}p TO={{ t.held_to }}p
.measure tran held_max MAX v({{ arc.output }}) FROM={{ t.held_from }}p TO={{ t.held_to }}p
{% else %}

* the output keeps its first level until the low pulse starts
.measure tran before FIND v({{ arc.output }}) AT={{ t.before }}p
{% endif %}

* the next active edge: strobe 10% past the relaxed delay, then the value held to the end
.measure tran next FIND v({{ arc.output }}) AT={{ t.next }}p
.measure tran final_min MIN v({{ arc.output }}) FROM={{ t.final_from }}p TO={{ t.stop - 1 }}p
.measure tran final_max MAX v({{ arc.output }}) FROM={{ t.final_from }}p TO={{ t.stop - 1 }}p

* delays at half swing for the report; a failing probe may lose them
{% if edge == "rise" %}
.measure tran lead_delay TRIG v({{ arc.related }}) VAL={{ vth.in_rise }} TD={{ t.lead_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ vth['out_' + new_edge] }} TD={{ t.lead_start }}p {{ new_edge | upper }}=1
{% endif %}
.measure tran next_delay TRIG v({{ arc.related }}) VAL={{ vth.in_rise }} TD={{ t.next_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ vth['out_' + final_edge] }} TD={{ t.next_start }}p {{ final_edge | upper }}=1
.end
