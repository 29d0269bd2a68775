* Starting state of sg13g2_mux2_1 S rising (X rising) at A0=0 A1=1, slew 2.5074 ns, load 300 fF: from the operating point and after S fell
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param supply=1.2 slew=2.5074n load=300f gap=4n tail=12n step=20p
.param ramp={slew/0.6} start=20p edge={start+ramp+gap} stop={edge+ramp+tail}

vdd vdd 0 {supply}
vss vss 0 0

* side inputs
va0 a0 0 0
va1 a1 0 {supply}

* from the operating point of S=0, as the library's testbench
vs_op s_op 0 pwl(0 0 {start} 0 {start+ramp} {supply})
xop x_op a0 a1 s_op vdd vss sg13g2_mux2_1
cop x_op 0 {load}

* from S=1, falling at the start and rising after the gap
vs_after s_after 0 pwl(0 {supply} {start} {supply} {start+ramp} 0 {edge} 0 {edge+ramp} {supply})
xafter x_after a0 a1 s_after vdd vss sg13g2_mux2_1
cafter x_after 0 {load}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 0.1p {stop} 0 {step}

* levels where each measured edge starts
.measure tran start_op find v(x_op) at={start}
.measure tran start_after find v(x_after) at={edge}
.measure tran net1_op find v(xop.net1) at={start}
.measure tran net1_after find v(xafter.net1) at={edge}
.measure tran net3_op find v(xop.net3) at={start}
.measure tran net3_after find v(xafter.net3) at={edge}
.measure tran net4_op find v(xop.net4) at={start}
.measure tran net4_after find v(xafter.net4) at={edge}
.measure tran net5_op find v(xop.net5) at={start}
.measure tran net5_after find v(xafter.net5) at={edge}

* delay at 50%, transition from 20% to 80%
.measure tran delay_op trig v(s_op) val={0.5*supply} rise=1 targ v(x_op) val={0.5*supply} rise=1
.measure tran transition_op trig v(x_op) val={0.2*supply} rise=1 targ v(x_op) val={0.8*supply} rise=1
.measure tran delay_after trig v(s_after) val={0.5*supply} td={edge} rise=1 targ v(x_after) val={0.5*supply} td={edge} rise=1
.measure tran transition_after trig v(x_after) val={0.2*supply} td={edge} rise=1 targ v(x_after) val={0.8*supply} td={edge} rise=1

.control
set num_threads=1
.endc
.end
