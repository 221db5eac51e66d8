* apcorner delay and slew: {{ cell }} {{ related }} to {{ output }}, slew {{ slew }} ps, load {{ load }} fF, corner {{ corner.name }}
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ corner.temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies at their level from the start, as in the steady state
vvdd VDD 0 {{ corner.voltage }}
vvss VSS 0 0

* clock: time 0 is {{ at }} ps after the steady state, the end of the start's snapshot, which ran the 5 ps
* pulse that sets the state and the data's change for edge a; then the two measured rising edges
vclk {{ related }} 0 PWL({{ clock }})

* data: the value for edge a from the snapshot on, the other one for edge b
vdata {{ data }} 0 PWL({{ data_source }})
{% for pin, level in ties %}
vtie_{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
cload {{ output }} 0 {{ load }}f

* the cell's state at the end of its history: every node held at its snapshot level while the
* operating point solves the devices' internal nodes, then freed
{{ start }}
.tran {{ tstep }}p {{ t.stop }}p 0 {{ maxstep }}p{{ uic }}

* edge a: output falls
.measure tran delay_fall TRIG v({{ related }}) VAL={{ vth.in_rise }} TD={{ t.a }}p RISE=1 TARG v({{ output }}) VAL={{ vth.out_fall }} TD={{ t.a }}p FALL=1
.measure tran slew_fall TRIG v({{ output }}) VAL={{ vth.upper_fall }} TD={{ t.a }}p FALL=1 TARG v({{ output }}) VAL={{ vth.lower_fall }} TD={{ t.a }}p FALL=1

* edge b: output rises
.measure tran delay_rise TRIG v({{ related }}) VAL={{ vth.in_rise }} TD={{ t.b }}p RISE=1 TARG v({{ output }}) VAL={{ vth.out_rise }} TD={{ t.b }}p RISE=1
.measure tran slew_rise TRIG v({{ output }}) VAL={{ vth.lower_rise }} TD={{ t.b }}p RISE=1 TARG v({{ output }}) VAL={{ vth.upper_rise }} TD={{ t.b }}p RISE=1

* strobes: state before each edge and settling before the next
.measure tran before_a FIND v({{ output }}) AT={{ t.a }}p
.measure tran after_a FIND v({{ output }}) AT={{ t.a_fall }}p
.measure tran before_b FIND v({{ output }}) AT={{ t.b }}p
.measure tran after_b FIND v({{ output }}) AT={{ t.stop - 1 }}p
.end
