* apcorner clock-gate {% if probe == "relaxed" %}relaxed probe: {{ cell }} CLK to GCLK with {{ arc.pin }} set, clock slew {{ related_slew }} ps{% else %}{{ arc.timing_type }} probe: {{ cell }} {{ arc.pin }} {{ edge }} against {{ arc.related }} rise, separation {{ separation }} ps, slews {{ slew }} and {{ related_slew }} ps{% endif %}, load {{ load }} fF, corner {{ corner.name }}
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ corner.temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies at their level from the start, as in the steady state
vvdd VDD 0 {{ corner.voltage }}
vvss VSS 0 0

* clock: low from the steady state, so the enable latch takes the first levels; one pulse, run in the
* start's snapshot, clocks the gate before the stimulus, as in a clocked design; the snapshot also runs
* the wait after the pulse but for a short lead before the stimulus, and time 0 is its end
vclk {{ arc.related }} 0 PWL({{ clock }})

* the constrained enable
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

* GCLK low before the measured edge
.measure tran initial FIND v({{ arc.output }}) AT={{ t.initial }}p
{% if probe == "relaxed" %}
.measure tran high FIND v({{ arc.output }}) AT={{ t.high }}p
.measure tran final FIND v({{ arc.output }}) AT={{ t.end }}p

* CLK to GCLK at half swing and at 10% of the final rail, both edges
.measure tran delay_rise TRIG v({{ arc.related }}) VAL={{ vth.in_rise }} TD={{ t.clock_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ vth.out_rise }} TD={{ t.clock_start }}p RISE=1
.measure tran reach_rise TRIG v({{ arc.related }}) VAL={{ vth.in_rise }} TD={{ t.clock_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ vth.upper_rise }} TD={{ t.clock_start }}p RISE=1
.measure tran delay_fall TRIG v({{ arc.related }}) VAL={{ vth.in_fall }} TD={{ t.fall_start }}p FALL=1 TARG v({{ arc.output }}) VAL={{ vth.out_fall }} TD={{ t.fall_start }}p FALL=1
.measure tran reach_fall TRIG v({{ arc.related }}) VAL={{ vth.in_fall }} TD={{ t.fall_start }}p FALL=1 TARG v({{ arc.output }}) VAL={{ vth.lower_fall }} TD={{ t.fall_start }}p FALL=1
{% else %}

* the measured edge: GCLK at the strobe 10% past the relaxed delay, high from the relaxed reach,
* and low through the whole window
.measure tran strobe FIND v({{ arc.output }}) AT={{ t.strobe }}p
.measure tran high_min MIN v({{ arc.output }}) FROM={{ t.high_from }}p TO={{ t.high_to }}p
.measure tran high_max MAX v({{ arc.output }}) FROM={{ t.high_from }}p TO={{ t.high_to }}p
.measure tran low_min MIN v({{ arc.output }}) FROM={{ t.clock_start }}p TO={{ t.low_to }}p
.measure tran low_max MAX v({{ arc.output }}) FROM={{ t.clock_start }}p TO={{ t.low_to }}p
{% if probe == "gate_hold" %}

* the falling CLK edge, the low phase and the next cycle
.measure tran fall FIND v({{ arc.output }}) AT={{ t.fall }}p
.measure tran quiet_min MIN v({{ arc.output }}) FROM={{ t.low_to }}p TO={{ t.next_to }}p
.measure tran quiet_max MAX v({{ arc.output }}) FROM={{ t.low_to }}p TO={{ t.next_to }}p
.measure tran next FIND v({{ arc.output }}) AT={{ t.next }}p
.measure tran next_min MIN v({{ arc.output }}) FROM={{ t.next_from }}p TO={{ t.next_to }}p
.measure tran next_max MAX v({{ arc.output }}) FROM={{ t.next_from }}p TO={{ t.next_to }}p
{% endif %}

* CLK to GCLK at half swing for the report; a failing probe may lose it
.measure tran delay_rise TRIG v({{ arc.related }}) VAL={{ vth.in_rise }} TD={{ t.clock_start }}p RISE=1 TARG v({{ arc.output }}) VAL={{ vth.out_rise }} TD={{ t.clock_start }}p RISE=1
{% if probe == "gate_hold" %}
.measure tran delay_fall TRIG v({{ arc.related }}) VAL={{ vth.in_fall }} TD={{ t.fall_start }}p FALL=1 TARG v({{ arc.output }}) VAL={{ vth.out_fall }} TD={{ t.fall_start }}p FALL=1
{% endif %}
{% endif %}
.end
