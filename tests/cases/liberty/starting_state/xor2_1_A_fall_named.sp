* Starting state of sg13g2_xor2_1 A falling (X rising) at B=1, slew 560 ps, load 2.3 fF: from the operating point and after A rose
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param supply=1.2 slew=560p load=2.3f gap=1n tail=1n step=1p
.param ramp={slew/0.6} start=20p edge={start+ramp+gap} stop={edge+ramp+tail}

vdd vdd 0 {supply}
vss vss 0 0

* side input
vb b 0 {supply}

* from the operating point of A=1, as the library's testbench
va_op a_op 0 pwl(0 {supply} {start} {supply} {start+ramp} 0)
xop x_op a_op b vdd vss sg13g2_xor2_1
cop x_op 0 {load}

* from A=0, rising at the start and falling after the gap
va_after a_after 0 pwl(0 0 {start} 0 {start+ramp} {supply} {edge} {supply} {edge+ramp} 0)
xafter x_after a_after b vdd vss sg13g2_xor2_1
cafter x_after 0 {load}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 0.1p {stop} 0 {step}

* levels where each measured edge starts
.measure tran start_op find v(x_op) at={start}
.measure tran start_after find v(x_after) at={edge}
.measure tran net3_op find v(xop.net3) at={start}
.measure tran net3_after find v(xafter.net3) at={edge}
.measure tran net5_op find v(xop.net5) at={start}
.measure tran net5_after find v(xafter.net5) at={edge}
.measure tran net6_op find v(xop.net6) at={start}
.measure tran net6_after find v(xafter.net6) at={edge}

* delay at 50%, transition from 20% to 80%
.measure tran delay_op trig v(a_op) val={0.5*supply} fall=1 targ v(x_op) val={0.5*supply} rise=1
.measure tran transition_op trig v(x_op) val={0.2*supply} rise=1 targ v(x_op) val={0.8*supply} rise=1
.measure tran delay_after trig v(a_after) val={0.5*supply} td={edge} fall=1 targ v(x_after) val={0.5*supply} td={edge} rise=1
.measure tran transition_after trig v(x_after) val={0.2*supply} td={edge} rise=1 targ v(x_after) val={0.8*supply} td={edge} rise=1

.control
set num_threads=1
.endc
.end
