SHARQ settling of the input charge of B1 of sg13g2_a221oi_1 (typ_1p20V_25C)
* The capacitance deck that sharq liberty writes for sg13g2_a221oi_1 B1 from
* templates/liberty_capacitance.sp, cut to its run of B1 falling at A1=1 A2=1 B2=1 C1=0 and
* extended to 2 ns after the ramp, so that the charge is measured at the end of the 500 ps
* window and 1 ns and 2 ns after the ramp. Run it with ngspice -b in a folder that holds a
* copy of the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2, whose sourcepath holds the models.
.lib cornerMOSlv.lib mos_tt
.temp 25

vdd VDD 0 1.2
vss VSS 0 0

* side inputs
vin_A1 dut_A1 0 1.2
vin_A2 dut_A2 0 1.2
vin_B2 dut_B2 0 1.2
vin_C1 dut_C1 0 0

* driven pin, a straight ramp of 18.6 ps from 20% to 80%, from 20 ps to 51 ps
vin_B1 dut_B1 0 pwl(0 1.2 20p 1.2 51p 0)

* cell under test
Xdut_MP2 dut_Y dut_C1 dut_net3 VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6
Xdut_MP4 dut_net3 dut_B2 dut_net1 VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6
Xdut_MP1 dut_net3 dut_B1 dut_net1 VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6
Xdut_MP3 dut_net1 dut_A2 VDD VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6
Xdut_MP0 dut_net1 dut_A1 VDD VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6
Xdut_MN4 dut_Y dut_C1 VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6
Xdut_MN3 dut_net4 dut_B2 VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6
Xdut_MN2 dut_Y dut_B1 dut_net4 VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6
Xdut_MN1 dut_net2 dut_A2 VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6
Xdut_MN0 dut_Y dut_A1 dut_net2 VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6

* load
cload_Y dut_Y 0 1e-15

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran 0.62p 2.061n 0 0.62p

* charge returned by the pin over the window of sharq liberty and after 1 ns and 2 ns
meas tran charge_window integ i(vin_B1) from=0 to=551p
meas tran charge_1ns integ i(vin_B1) from=0 to=1.051n
meas tran charge_2ns integ i(vin_B1) from=0 to=2.051n
meas tran settled_Y find v(dut_Y) at=551p

* capacitance (fF) and its moves (%)
let capacitance_window = charge_window / 1.2 * 1e15
let capacitance_1ns = charge_1ns / 1.2 * 1e15
let capacitance_2ns = charge_2ns / 1.2 * 1e15
let move_window_to_1ns = (charge_1ns - charge_window) / charge_window * 100
let move_1ns_to_2ns = (charge_2ns - charge_1ns) / charge_1ns * 100
print capacitance_window capacitance_1ns capacitance_2ns
print move_window_to_1ns move_1ns_to_2ns
.endc
.end
