* Starting state of sg13g2_a221oi_1 A1 falling (Y rising) at A2=1 B1=0 B2=0 C1=0, slew 18.6 ps, load 1 fF: from the operating point and after A1 rose
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param supply=1.2 slew=18.6p load=1f gap=1n tail=1n step=0.3p
.param ramp={slew/0.6} start=20p edge={start+ramp+gap} stop={edge+ramp+tail}

vdd vdd 0 {supply}
vss vss 0 0

* side inputs
va2 a2 0 {supply}
vb1 b1 0 0
vb2 b2 0 0
vc1 c1 0 0

* from the operating point of A1=1, as the library's testbench
va1_op a1_op 0 pwl(0 {supply} {start} {supply} {start+ramp} 0)
xop y_op a1_op a2 b1 b2 c1 vdd vss sg13g2_a221oi_1
cop y_op 0 {load}

* from A1=0, rising at the start and falling after the gap
va1_after a1_after 0 pwl(0 0 {start} 0 {start+ramp} {supply} {edge} {supply} {edge+ramp} 0)
xafter y_after a1_after a2 b1 b2 c1 vdd vss sg13g2_a221oi_1
cafter y_after 0 {load}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 0.1p {stop} 0 {step}

* levels where each measured edge starts
.measure tran start_op find v(y_op) at={start}
.measure tran start_after find v(y_after) at={edge}
.measure tran net1_op find v(xop.net1) at={start}
.measure tran net1_after find v(xafter.net1) at={edge}
.measure tran net3_op find v(xop.net3) at={start}
.measure tran net3_after find v(xafter.net3) at={edge}

* delay at 50%, transition from 20% to 80%
.measure tran delay_op trig v(a1_op) val={0.5*supply} fall=1 targ v(y_op) val={0.5*supply} rise=1
.measure tran transition_op trig v(y_op) val={0.2*supply} rise=1 targ v(y_op) val={0.8*supply} rise=1
.measure tran delay_after trig v(a1_after) val={0.5*supply} td={edge} fall=1 targ v(y_after) val={0.5*supply} td={edge} rise=1
.measure tran transition_after trig v(y_after) val={0.2*supply} td={edge} rise=1 targ v(y_after) val={0.8*supply} td={edge} rise=1

.control
set num_threads=1
.endc
.end
