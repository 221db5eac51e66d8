* second simulation, settle: {{ cell }} with {{ state }} held for {{ settle_ns }} ns from a supply ramp, corner {{ corner }}
.option klu rshunt=1e12
* node currents converge to 10 pA, because at the default 1 pA the clock gate's idle
* state takes a dozen Newton iterations a step
.option abstol=1e-11
.temp {{ temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies: a ramp from zero
vvdd VDD 0 PWL(0 0 {{ power_up }}p {{ supply }})
vvss VSS 0 0

* inputs held at their first levels
vclk CLK 0 0
vdata {{ data_pin }} 0 PWL({{ data }})
{% for name, level in ties %}
vtie_{{ name }} {{ name }} 0 {{ level }}
{% endfor %}

x1 {{ ports | join(' ') }} {{ cell }}
cload {{ output }} 0 {{ load }}f

* only the last stretch is written, and the probes start from its last point; the time step
* is 0.1 ps, because from 1 ps the supply ramp stops with "timestep too small" at bcf
.control
tran 0.1p {{ settle_ns }}n {{ keep_from_ns }}n {{ settle_step_ns }}n uic
set filetype=ascii
write settle.raw
.endc
.end
