* apcorner {{ arc.timing_type }} probe: {{ cell }} {{ arc.pin }} {{ edge }} against {{ arc.related }} rise, {% if relaxed is none %}relaxed{% else %}separation {{ separation }} ps{% endif %}, slews {{ slew }} and {{ related_slew }} ps, load {{ load }} fF, corner {{ corner.name }}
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
* pulse (5 ps edges, a 200 ps high phase) and of the wait after it ends, then the measured rising edge
vclk {{ arc.related }} 0 PWL({{ clock }})

* data
vdata {{ arc.pin }} 0 PWL({{ data }})
{% for pin, level in ties %}
vtie_{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
cload {{ arc.output }} 0 {{ load }}f

* the cell's state where its snapshot ends: every node held at its snapshot level while the
* operating point solves the devices' internal nodes, then freed
{{ start }}
.tran {{ tstep }}p {{ t.stop }}p 0 {{ maxstep }}p{{ uic }}

* state strobes: the output at its first level before any probe edge
.measure tran initial FIND v({{ arc.output }}) AT={{ t.initial }}p
.measure tran before FIND v({{ arc.output }}) AT={{ t.before }}p
.measure tran final FIND v({{ arc.output }}) AT={{ t.stop - 1 }}p
{% if relaxed is not none %}

* pass test: the strobe 10% past the relaxed delay, and the window after the relaxed reach
.measure tran strobe FIND v({{ arc.output }}) AT={{ t.strobe }}p
.measure tran window_min MIN v({{ arc.output }}) FROM={{ t.window }}p TO={{ t.stop - 1 }}p
.measure tran window_max MAX v({{ arc.output }}) FROM={{ t.window }}p TO={{ t.stop - 1 }}p
{% endif %}

* clock to output at half swing and at 10% of the final rail{% if relaxed is not none %}; a failing probe may lose both{% endif %}

.measure tran delay TRIG v({{ arc.related }}) VAL={{ vth.in_rise }} TD={{ t.clock_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ vth['out_' + out_edge] }} TD={{ t.clock_start }}p {{ out_edge | upper }}=1
.measure tran reach TRIG v({{ arc.related }}) VAL={{ vth.in_rise }} TD={{ t.clock_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ reach_level }} TD={{ t.clock_start }}p {{ out_edge | upper }}=1
.end
