* apcorner pin capacitance: {{ cell }} {{ pin }}, ramp {{ slew }} ps, corner {{ corner.name }}
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ corner.temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies at their level from the start, as in the steady state
vvdd VDD 0 {{ corner.voltage }}
vvss VSS 0 0

* the pin under test: a 5 ps pulse sets the state, then the measured rising and falling ramps
vpin {{ pin }} 0 PWL(0 0 {{ t.pre }}p 0 {{ t.pre + 5 }}p {{ corner.voltage }} {{ t.pre_end }}p {{ corner.voltage }} {{ t.pre_end + 5 }}p 0 {{ t.rise }}p 0 {{ t.rise + ramp }}p {{ corner.voltage }} {{ t.fall }}p {{ corner.voltage }} {{ t.fall + ramp }}p 0 {{ t.stop }}p 0)
{% for name, level in ties %}
vtie_{{ name }} {{ name }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
{% for name in outputs %}
cload_{{ name }} {{ name }} 0 {{ load }}f
{% endfor %}

* the cell's steady state in the inputs' first levels
{{ start }}
.tran {{ tstep }}p {{ t.stop }}p 0 {{ maxstep }}p{{ uic }}

* charge from the source, from the start of each ramp until the next one starts
.measure tran charge_rise INTEG i(vpin) FROM={{ t.rise }}p TO={{ t.fall }}p
.measure tran charge_fall INTEG i(vpin) FROM={{ t.fall }}p TO={{ t.end }}p
.measure tran tail_rise INTEG i(vpin) FROM={{ t.fall - check }}p TO={{ t.fall }}p
.measure tran tail_fall INTEG i(vpin) FROM={{ t.end - check }}p TO={{ t.end }}p

* settling strobes: every output and internal net near the end of each window
{% for node in nodes %}
.measure tran rise_early_{{ loop.index0 }} FIND v({{ node }}) AT={{ t.fall - check }}p
.measure tran rise_end_{{ loop.index0 }} FIND v({{ node }}) AT={{ t.fall }}p
.measure tran fall_early_{{ loop.index0 }} FIND v({{ node }}) AT={{ t.end - check }}p
.measure tran fall_end_{{ loop.index0 }} FIND v({{ node }}) AT={{ t.end }}p
{% endfor %}
.end
