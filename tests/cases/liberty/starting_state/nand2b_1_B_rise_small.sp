* Starting state of sg13g2_nand2b_1 B rising (Y falling) at A_N=0, slew 18.6 ps, load 1 fF: from the operating point and after B fell
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

.param supply=1.2 slew=18.6p load=1f gap=1n tail=1n step=0.3p
.param ramp={slew/0.6} start=20p edge={start+ramp+gap} stop={edge+ramp+tail}

vdd vdd 0 {supply}
vss vss 0 0

* side input
va_n a_n 0 0

* from the operating point of B=0, as the library's testbench
vb_op b_op 0 pwl(0 0 {start} 0 {start+ramp} {supply})
xop y_op a_n b_op vdd vss sg13g2_nand2b_1
cop y_op 0 {load}

* from B=1, falling at the start and rising after the gap
vb_after b_after 0 pwl(0 {supply} {start} {supply} {start+ramp} 0 {edge} 0 {edge+ramp} {supply})
xafter y_after a_n b_after vdd vss sg13g2_nand2b_1
cafter y_after 0 {load}

.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6
.tran 0.1p {stop} 0 {step}

* levels where each measured edge starts
.measure tran start_op find v(y_op) at={start}
.measure tran start_after find v(y_after) at={edge}
.measure tran net1_op find v(xop.net1) at={start}
.measure tran net1_after find v(xafter.net1) at={edge}

* delay at 50%, transition from 80% to 20%
.measure tran delay_op trig v(b_op) val={0.5*supply} rise=1 targ v(y_op) val={0.5*supply} fall=1
.measure tran transition_op trig v(y_op) val={0.8*supply} fall=1 targ v(y_op) val={0.2*supply} fall=1
.measure tran delay_after trig v(b_after) val={0.5*supply} td={edge} rise=1 targ v(y_after) val={0.5*supply} td={edge} fall=1
.measure tran transition_after trig v(y_after) val={0.8*supply} td={edge} fall=1 targ v(y_after) val={0.2*supply} td={edge} fall=1

.control
set num_threads=1
.endc
.end
