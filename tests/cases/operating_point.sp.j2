* apcorner operating point: {{ cell }} with CLK and D low, corner {{ corner.name }}, options "{{ options }}"
.option {{ options }}
.temp {{ corner.temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies and inputs held from the start, so the transient begins at a solved operating point
vvdd VDD 0 {{ corner.voltage }}
vvss VSS 0 0
vclk CLK 0 0
vdata D 0 0

x1 {{ ports | join(' ') }} {{ cell }}

* no uic: ngspice must solve the operating point before the first step
.tran 1p 2p
.measure tran qn FIND v(QN) AT=1p
.end
