* apcorner timed path: launch DFFHQNx1, ICGx1 with ENA high and SE low, capture DFFHQNx1; capture D {{ edge }}s, {% if relaxed is none %}relaxed interval{% else %}interval {{ interval }} ps{% endif %}, clock slew {{ clock_slew }} ps, period {{ period }} ps, corner {{ corner.name }}
* node currents converge to 10 pA (ICGx1 at wcs_cold with every input low took over 200 s at the default
* 1 pA and 1.3 s at 10 pA), and the operating point may take 1000 iterations with its storage nodes held
.option klu rshunt=1e12 itl1=1000 abstol=1e-11
.temp {{ corner.temperature }}
.include {{ model }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}

* supplies at their level from the start, as in the steady state
vvdd VDD 0 {{ corner.voltage }}
vvss VSS 0 0

* capture clock: two rising edges a period apart, the second one measured
vclk clk 0 PWL({{ clock }})

* launch clock: the same ramp, every edge shifted ahead by the interval
vlaunch lclk 0 PWL({{ launch_clock }})

* launch data: the new value a quarter period after the first launch edge
vdata d 0 PWL({{ data }})

* the clock gate held open
vena ena 0 {{ corner.voltage }}
vse se 0 0

{% for instance, ports, cell in instances %}
{{ instance }} {{ ports | join(' ') }} {{ cell }}
{% endfor %}

* each cell's steady state in the inputs' first levels
{{ start }}
.tran {{ tstep }}p {{ t.stop }}p 0 {{ maxstep }}p{{ uic }}

* the capture flop's output at its first level before the measured edge
.measure tran initial FIND v(q) AT={{ t.initial }}p
.measure tran before FIND v(q) AT={{ t.before }}p
.measure tran final FIND v(q) AT={{ t.stop - 1 }}p
{% if relaxed is not none %}

* pass test: the strobe 10% past the relaxed capture delay
.measure tran strobe FIND v(q) AT={{ t.strobe }}p
{% endif %}

* arrivals: capture clock to GCLK, launch clock to the capture D pin, GCLK to the capture output{% if relaxed is not none %}; a failing probe may lose the last{% endif %}

.measure tran clock_arrival TRIG v(clk) VAL={{ vth.in_rise }} TD={{ t.second }}p RISE=1 TARG v(gated) VAL={{ vth.out_rise }} TD={{ t.second }}p RISE=1
.measure tran data_arrival TRIG v(lclk) VAL={{ vth.in_rise }} TD={{ t.launch }}p RISE=1 TARG v(launched) VAL={{ vth['out_' + edge] }} TD={{ t.launch }}p {{ edge | upper }}=1
.measure tran capture_delay TRIG v(gated) VAL={{ vth.in_rise }} TD={{ t.second }}p RISE=1 TARG v(q) VAL={{ vth['out_' + out_edge] }} TD={{ t.second }}p {{ out_edge | upper }}=1
{% if relaxed is none %}

* slews at the capture flop's pins, lower to upper threshold
.measure tran clock_slew TRIG v(gated) VAL={{ vth.lower_rise }} TD={{ t.second }}p RISE=1 TARG v(gated) VAL={{ vth.upper_rise }} TD={{ t.second }}p RISE=1
{% if edge == 'rise' %}
.measure tran data_slew TRIG v(launched) VAL={{ vth.lower_rise }} TD={{ t.launch }}p RISE=1 TARG v(launched) VAL={{ vth.upper_rise }} TD={{ t.launch }}p RISE=1
{% else %}
.measure tran data_slew TRIG v(launched) VAL={{ vth.upper_fall }} TD={{ t.launch }}p FALL=1 TARG v(launched) VAL={{ vth.lower_fall }} TD={{ t.launch }}p FALL=1
{% endif %}
{% endif %}
.end
