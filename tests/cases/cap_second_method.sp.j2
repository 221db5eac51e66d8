* second method for pin capacitance: {{ cell }} {{ pin }} against plain capacitors, {{ resistance }} ohm drivers, corner {{ corner.name }}
.option klu rshunt=1e12
.temp {{ corner.temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies: power-up from zero with uic, as in every deck of the product
vvdd VDD 0 PWL(0 0 {{ power_up }}p {{ corner.voltage }})
vvss VSS 0 0

* one ideal source: a 5 ps pulse sets the state, then one rising and one falling ramp
vsrc src 0 PWL(0 0 {{ t.pre }}p 0 {{ t.pre + 5 }}p {{ corner.voltage }} {{ t.pre_end }}p {{ corner.voltage }} {{ t.pre_end + 5 }}p 0 {{ t.rise }}p 0 {{ t.rise + ramp }}p {{ corner.voltage }} {{ t.fall }}p {{ corner.voltage }} {{ t.fall + ramp }}p 0 {{ t.stop }}p 0)

* branch under test: the cell pin behind the driver resistor
rpin src {{ pin }} {{ resistance }}
{% for name, level in ties %}
vtie_{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
x1 {{ ports | join(' ') }} {{ cell }}
{% for name in outputs %}
cload_{{ name }} {{ name }} 0 {{ load }}f
{% endfor %}

* reference branches: the same resistor into plain capacitors
{% for name, value in capacitors %}
r_{{ name }} src n_{{ name }} {{ resistance }}
c_{{ name }} n_{{ name }} 0 {{ value }}f
{% endfor %}

.tran {{ tstep }}p {{ t.stop }}p 0 {{ tstep }}p uic

{% for node in ["pin"] + capacitors | map(attribute=0) | list %}
{% set probe = pin if node == "pin" else "n_" ~ node %}
.measure tran rise_{{ node }} TRIG v(src) VAL={{ half }} TD={{ t.rise }}p RISE=1 TARG v({{ probe }}) VAL={{ half }} TD={{ t.rise }}p RISE=1
.measure tran fall_{{ node }} TRIG v(src) VAL={{ half }} TD={{ t.fall }}p FALL=1 TARG v({{ probe }}) VAL={{ half }} TD={{ t.fall }}p FALL=1
{% endfor %}
.end
