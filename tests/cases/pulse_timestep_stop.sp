* apcorner min_pulse_width probe: DFFHQNx1_ASAP7_75t_R CLK high pulse of 174.368535 ps with D=0, slew 320.0 ps, load 0.72 fF, corner wcs_cold
* a pulse-width probe as rendered before the 1 fs grid (times at nine significant digits); ngspice
* stops with "timestep too small" where the data ramp starts at 1010.61854 ps
.option klu rshunt=1e12
.temp -40.0
.include 7nm_SS.pm
.include DFFHQNx1_ASAP7_75t_R.sp

* supplies: the deck powers up from zero with uic, because the flops can find no
* operating point at some slow cold supplies even with the shunt
vvdd VDD 0 PWL(0 0 10p 0.63)
vvss VSS 0 0

* clock: a 5 ps pulse writes the initial state; a pulse narrower than its ramps is a triangle
vclk CLK 0 PWL(0 0 30p 0 35p 0.63 95p 0.63 100p 0 286.25p 0 573.434268p 0.452315221 860.618535p 0 1166.86854p 0 1566.86854p 0.63 1616.86854p 0.63)

* data
vdata D 0 PWL(0 0.63 130p 0.63 136.25p 0 1010.61854p 0 1016.86854p 0.63 1616.86854p 0.63)

x1 VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
cload QN 0 0.72f

.tran 0.5p 1616.86854p 0 4.0p uic

.measure tran initial FIND v(QN) AT=129.0p

* the leading edge captures: strobe 10% past the relaxed delay, then the value held until the next edge
.measure tran lead FIND v(QN) AT=653.461p
.measure tran held_min MIN v(QN) FROM=667.5663p TO=1165.86854p
.measure tran held_max MAX v(QN) FROM=667.5663p TO=1165.86854p

* the next active edge: strobe 10% past the relaxed delay, then the value held to the end
.measure tran next FIND v(QN) AT=1533.75207p
.measure tran final_min MIN v(QN) FROM=1548.17879p TO=1615.86854p
.measure tran final_max MAX v(QN) FROM=1548.17879p TO=1615.86854p

* delays at half swing for the report; a failing probe may lose them
.measure tran lead_delay TRIG v(CLK) VAL=0.315 TD=286.25p RISE=1 TARG v(QN) VAL=0.315 TD=286.25p RISE=1
.measure tran next_delay TRIG v(CLK) VAL=0.315 TD=1166.86854p RISE=1 TARG v(QN) VAL=0.315 TD=1166.86854p FALL=1
.end
