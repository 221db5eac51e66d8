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

* clock: a 5 ps pulse sets the state, then two measured rising edges
vclk {{ related }} 0 PWL(0 0 {{ t.init }}p 0 {{ t.init + 5 }}p {{ corner.voltage }} {{ t.init_end }}p {{ corner.voltage }} {{ t.init_end + 5 }}p 0 {{ t.a }}p 0 {{ t.a + ramp }}p {{ corner.voltage }} {{ t.a_fall }}p {{ corner.voltage }} {{ t.a_fall + ramp }}p 0 {{ t.b }}p 0 {{ t.b + ramp }}p {{ corner.voltage }} {{ t.stop }}p {{ corner.voltage }})

* data: the value for edge a after the pulse, the other one for edge b
vdata {{ data }} 0 PWL(0 {{ v.data_init }} {{ t.data_a }}p {{ v.data_init }} {{ t.data_a + 5 }}p {{ v.data_a }} {{ t.data_b }}p {{ v.data_a }} {{ t.data_b + 5 }}p {{ v.data_init }})
{% for pin, level in ties %}
vtie_{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
cload {{ output }} 0 {{ load }}f

* the cell's steady state in the inputs' first levels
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
