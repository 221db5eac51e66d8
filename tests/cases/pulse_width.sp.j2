* second simulation of a drawn clock pulse: {{ name }}, the source alone, width at half swing from the {{ trig[0] | lower }} to the {{ targ[0] | lower }} crossing
vclk clk 0 PWL({{ clock }})

.tran {{ tstep }}p {{ stop }}p 0 {{ maxstep }}p

* the 5 ps pulse that writes the state comes first, so the crossings are counted past it
.measure tran width TRIG v(clk) VAL={{ half }} {{ trig[0] }}={{ trig[1] }} TARG v(clk) VAL={{ half }} {{ targ[0] }}={{ targ[1] }}
.end
