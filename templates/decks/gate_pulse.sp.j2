* apcorner min_pulse_width probe: {{ cell }} {{ arc.related }} {{ "high" if edge == "rise" else "low" }} pulse of {{ width }} ps through the clock gate, slew {{ slew }} ps, load {{ load }} fF, corner {{ corner.name }}
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ corner.temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies at their level from the start, as in the steady state
vvdd VDD 0 {{ corner.voltage }}
vvss VSS 0 0

* clock: low from the steady state, with one pulse that clocks the gate before the stimulus; the start's
* snapshot runs it and the wait after it but for a short lead before the stimulus, and ends at time 0;
* a pulse narrower than its ramps is a triangle
vclk {{ arc.related }} 0 PWL({{ clock }})

* the enable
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

* the GCLK pulse: its peak, its width at half swing, and GCLK low again after it
.measure tran peak MAX v({{ arc.output }}) FROM={{ t.lead_start }}p TO={{ t.end }}p
.measure tran low_min MIN v({{ arc.output }}) FROM={{ t.low_from }}p TO={{ t.end }}p
.measure tran low_max MAX v({{ arc.output }}) FROM={{ t.low_from }}p TO={{ t.end }}p
.measure tran width TRIG v({{ arc.output }}) VAL={{ vth.out_rise }} TD={{ t.lead_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ vth.out_fall }} TD={{ t.lead_start }}p FALL=1
{% else %}

* GCLK stays low while the enable rises behind the closed latch
.measure tran before FIND v({{ arc.output }}) AT={{ t.before }}p
.measure tran quiet_min MIN v({{ arc.output }}) FROM={{ t.quiet_from }}p TO={{ t.quiet_to }}p
.measure tran quiet_max MAX v({{ arc.output }}) FROM={{ t.quiet_from }}p TO={{ t.quiet_to }}p

* the next rising edge: strobe 10% past the relaxed delay, then high to the end
.measure tran next FIND v({{ arc.output }}) AT={{ t.next }}p
.measure tran next_min MIN v({{ arc.output }}) FROM={{ t.next_from }}p TO={{ t.end }}p
.measure tran next_max MAX v({{ arc.output }}) FROM={{ t.next_from }}p TO={{ t.end }}p
.measure tran next_delay TRIG v({{ arc.related }}) VAL={{ vth.in_rise }} TD={{ t.next_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ vth.out_rise }} TD={{ t.next_start }}p RISE=1
{% endif %}
.end
