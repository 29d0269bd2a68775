* Default arcs: sg13g2_xor2_1 A rising and falling at B=0 and B=1, slew 100 ps, load 5 fF, each from the operating point of its first vector
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param supply=1.2 slew=100p load=5f step=0.5p
.param ramp={slew/0.6} start=20p stop={start+ramp+1n}

vdd vdd 0 {supply}
vss vss 0 0

* side levels
vlow low 0 0
vhigh high 0 {supply}

* switching input, a straight ramp whose 20% to 80% time is the slew
va_rise a_rise 0 pwl(0 0 {start} 0 {start+ramp} {supply})
va_fall a_fall 0 pwl(0 {supply} {start} {supply} {start+ramp} 0)

* one cell for each input edge and side level
xrise0 x_rise0 a_rise low vdd vss sg13g2_xor2_1
xrise1 x_rise1 a_rise high vdd vss sg13g2_xor2_1
xfall0 x_fall0 a_fall low vdd vss sg13g2_xor2_1
xfall1 x_fall1 a_fall high vdd vss sg13g2_xor2_1
crise0 x_rise0 0 {load}
crise1 x_rise1 0 {load}
cfall0 x_fall0 0 {load}
cfall1 x_fall1 0 {load}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 0.1p {stop} 0 {step}

* delay at 50%
.measure tran delay_rise_b0 trig v(a_rise) val={0.5*supply} rise=1 targ v(x_rise0) val={0.5*supply} rise=1
.measure tran delay_rise_b1 trig v(a_rise) val={0.5*supply} rise=1 targ v(x_rise1) val={0.5*supply} fall=1
.measure tran delay_fall_b0 trig v(a_fall) val={0.5*supply} fall=1 targ v(x_fall0) val={0.5*supply} fall=1
.measure tran delay_fall_b1 trig v(a_fall) val={0.5*supply} fall=1 targ v(x_fall1) val={0.5*supply} rise=1

.control
set num_threads=1
.endc
.end
