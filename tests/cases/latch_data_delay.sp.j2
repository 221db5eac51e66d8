* second method for latch delay: {{ cell }} D to Q with CLK tied high, {{ supply }} V, {{ temperature }} C, load {{ load }} fF
.option klu rshunt=1e12
.temp {{ temperature }}
.include {{ model }}
.include {{ netlist }}

* supplies at their level: the deck starts from its DC operating point (no uic), which has
* one solution because the open latch follows D
vvdd VDD 0 {{ supply }}
vvss VSS 0 0

* enable: high, so the latch stays open
vclk CLK 0 {{ supply }}

* data: high from the start, one falling ramp, then one rising ramp
vd D 0 PWL(0 {{ supply }} {{ t.fall }}p {{ supply }} {{ t.fall + ramp }}p 0 {{ t.rise }}p 0 {{ t.rise + ramp }}p {{ supply }} {{ t.stop }}p {{ supply }})

x1 {{ ports | join(' ') }} {{ cell }}
cload Q 0 {{ load }}f

.tran {{ tstep }}p {{ t.stop }}p 0 {{ maxstep }}p

* each delay names the edge of both pins
.measure tran d_rise_q_rise TRIG v(D) VAL={{ half }} TD={{ t.rise }}p RISE=1 TARG v(Q) VAL={{ half }} TD={{ t.rise }}p RISE=1
.measure tran d_fall_q_fall TRIG v(D) VAL={{ half }} TD={{ t.fall }}p FALL=1 TARG v(Q) VAL={{ half }} TD={{ t.fall }}p FALL=1

* output levels before each edge and at the end
.measure tran q_before_fall FIND v(Q) AT={{ t.fall - 1 }}p
.measure tran q_before_rise FIND v(Q) AT={{ t.rise - 1 }}p
.measure tran q_end FIND v(Q) AT={{ t.stop - 1 }}p
.end
