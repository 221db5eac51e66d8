* apcorner latch {{ title }}, load {{ load }} fF, corner {{ corner.name }}
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ corner.temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies at their level from the start, as in the steady state
vvdd VDD 0 {{ corner.voltage }}
vvss VSS 0 0

* clock: {{ clock_note }}
vclk {{ arc.related }} 0 PWL({{ clock }})

* data
vdata {{ arc.data }} 0 PWL({{ data }})

x1 {{ ports | join(' ') }} {{ cell }}
cload {{ arc.output }} 0 {{ load }}f

* the cell's steady state in the inputs' first levels
{{ start }}
.tran {{ tstep }}p {{ t.stop }}p 0 {{ maxstep }}p{{ uic }}

* the output at its first level before any probe edge
.measure tran initial FIND v({{ arc.output }}) AT={{ t.initial }}p
{% if probe in ("transparent", "clock", "pulse") %}
.measure tran before FIND v({{ arc.output }}) AT={{ t.before }}p
{% endif %}
{% if probe in ("transparent", "clock") %}
.measure tran final FIND v({{ arc.output }}) AT={{ t.end }}p

* relaxed {{ trigger }} to {{ arc.output }} at half swing and at 10% of the final rail
.measure tran delay TRIG v({{ trigger }}) VAL={{ vth['in_' + trigger_edge] }} TD={{ t.trigger_start }}p {{ trigger_edge | upper }}=1 TARG v({{ arc.output }}) VAL={{ vth['out_' + out_edge] }} TD={{ t.trigger_start }}p {{ out_edge | upper }}=1
.measure tran reach TRIG v({{ trigger }}) VAL={{ vth['in_' + trigger_edge] }} TD={{ t.trigger_start }}p {{ trigger_edge | upper }}=1 TARG v({{ arc.output }}) VAL={{ reach_level }} TD={{ t.trigger_start }}p {{ out_edge | upper }}=1
{% elif probe == "hold" %}

* pass test: the output keeps its old level from before the first edge to the end
.measure tran window_min MIN v({{ arc.output }}) FROM={{ t.initial }}p TO={{ t.end }}p
.measure tran window_max MAX v({{ arc.output }}) FROM={{ t.initial }}p TO={{ t.end }}p
{% else %}

* pass test: the strobe 10% past the relaxed delay, then the new level held to the end, through the
* data's return to its old level
.measure tran strobe FIND v({{ arc.output }}) AT={{ t.strobe }}p
.measure tran held_min MIN v({{ arc.output }}) FROM={{ t.held_from }}p TO={{ t.end }}p
.measure tran held_max MAX v({{ arc.output }}) FROM={{ t.held_from }}p TO={{ t.end }}p

* {{ trigger }} to {{ arc.output }} at half swing for the report; a failing probe may lose it
.measure tran delay TRIG v({{ trigger }}) VAL={{ vth['in_' + trigger_edge] }} TD={{ t.trigger_start }}p {{ trigger_edge | upper }}=1 TARG v({{ arc.output }}) VAL={{ vth['out_' + out_edge] }} TD={{ t.trigger_start }}p {{ out_edge | upper }}=1
{% endif %}
.end
