* Starting state of sg13g2_nor3_2 A falling (Y rising) at B=0 C=0, slew 2.5074 ns, load 600 fF: from the operating point and after A rose
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param supply=1.2 slew=2.5074n load=600f gap=4n tail=12n step=20p
.param ramp={slew/0.6} start=20p edge={start+ramp+gap} stop={edge+ramp+tail}

vdd vdd 0 {supply}
vss vss 0 0

* side inputs
vb b 0 0
vc c 0 0

* from the operating point of A=1, as the library's testbench
va_op a_op 0 pwl(0 {supply} {start} {supply} {start+ramp} 0)
xop y_op a_op b c vdd vss sg13g2_nor3_2
cop y_op 0 {load}

* from A=0, rising at the start and falling after the gap
va_after a_after 0 pwl(0 0 {start} 0 {start+ramp} {supply} {edge} {supply} {edge+ramp} 0)
xafter y_after a_after b c vdd vss sg13g2_nor3_2
cafter y_after 0 {load}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 0.1p {stop} 0 {step}

* levels where each measured edge starts
.measure tran start_op find v(y_op) at={start}
.measure tran start_after find v(y_after) at={edge}
.measure tran net2_op find v(xop.net2) at={start}
.measure tran net2_after find v(xafter.net2) at={edge}
.measure tran net3_op find v(xop.net3) at={start}
.measure tran net3_after find v(xafter.net3) at={edge}

* delay at 50%, transition from 20% to 80%
.measure tran delay_op trig v(a_op) val={0.5*supply} fall=1 targ v(y_op) val={0.5*supply} rise=1
.measure tran transition_op trig v(y_op) val={0.2*supply} rise=1 targ v(y_op) val={0.8*supply} rise=1
.measure tran delay_after trig v(a_after) val={0.5*supply} td={edge} fall=1 targ v(y_after) val={0.5*supply} td={edge} rise=1
.measure tran transition_after trig v(y_after) val={0.2*supply} td={edge} rise=1 targ v(y_after) val={0.8*supply} td={edge} rise=1

.control
set num_threads=1
.endc
.end
