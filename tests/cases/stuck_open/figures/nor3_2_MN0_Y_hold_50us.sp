SHARQ hold of Y of sg13g2_nor3_2 with MN0 cut, A=0 B=0 C=0 -> A=1 B=0 C=0, uniform 50 us step (typ_1p20V_25C)
* nor3_2_MN0_Y_hold_5us.sp with a uniform hold step of 50 us: the breakpoints that grade the
* step over the first 100 us are left out and the largest step is 50 us. The grid across the
* input ramp stays. It measures the holding time of Y to VDD - |Vtp| = 0.7493 V, counted from
* the input's 50% crossing at 115.5 ps. Run it with ngspice -b in a folder that holds a copy of
* the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2, whose sourcepath holds the models.
.lib cornerMOSlv.lib mos_tt
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
vin_A dut_A 0 PWL(0 0 1.000000e-10 0 1.310000e-10 1.2)
vin_B dut_B 0 PWL(0 0 1.000000e-10 0 1.310000e-10 0)
vin_C dut_C 0 PWL(0 0 1.000000e-10 0 1.310000e-10 0)

* cell under test, MN0 with its source on a private node
Xdut_MP2 dut_Y dut_C dut_net2 VDD sg13_lv_pmos w=2.24e-6 l=1.3e-7 ng=2 m=1 ad=4.256e-13 as=7.616e-13 pd=3e-6 ps=5.84e-6
Xdut_MP1 dut_net2 dut_B dut_net3 VDD sg13_lv_pmos w=2.24e-6 l=1.3e-7 ng=2 m=1 ad=4.256e-13 as=7.616e-13 pd=3e-6 ps=5.84e-6
Xdut_MP0 dut_net3 dut_A VDD VDD sg13_lv_pmos w=2.24e-6 l=1.3e-7 ng=2 m=1 ad=4.256e-13 as=7.616e-13 pd=3e-6 ps=5.84e-6
Xdut_MN0 dut_Y dut_A dut_open_MN0 VSS sg13_lv_nmos w=1.48e-6 l=1.3e-7 ng=2 m=1 ad=2.812e-13 as=5.032e-13 pd=2.24e-6 ps=4.32e-6
Xdut_MN1 dut_Y dut_B VSS VSS sg13_lv_nmos w=1.48e-6 l=1.3e-7 ng=2 m=1 ad=2.812e-13 as=5.032e-13 pd=2.24e-6 ps=4.32e-6
Xdut_MN2 dut_Y dut_C VSS VSS sg13_lv_nmos w=1.48e-6 l=1.3e-7 ng=2 m=1 ad=2.812e-13 as=5.032e-13 pd=2.24e-6 ps=4.32e-6

* load
Xload_MN0 load_out dut_Y VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6
Xload_MP0 load_out dut_Y VDD VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6

* 1 ps grid across the input ramp
vgrid sharq_grid 0 PWL(0 0
+ 1.010000e-10 0 1.020000e-10 0 1.030000e-10 0 1.040000e-10 0 1.050000e-10 0 1.060000e-10 0 1.070000e-10 0 1.080000e-10 0
+ 1.090000e-10 0 1.100000e-10 0 1.110000e-10 0 1.120000e-10 0 1.130000e-10 0 1.140000e-10 0 1.150000e-10 0 1.155000e-10 0
+ 1.160000e-10 0 1.170000e-10 0 1.180000e-10 0 1.190000e-10 0 1.200000e-10 0 1.210000e-10 0 1.220000e-10 0 1.230000e-10 0
+ 1.240000e-10 0 1.250000e-10 0 1.260000e-10 0 1.270000e-10 0 1.280000e-10 0 1.290000e-10 0 1.300000e-10 0)

* Gear's method, because the trapezoidal rule rings about a slow leakage ramp and the last
* crossing of a level can then fall on a ring. Tight tolerances, because a net that charge
* sharing leaves a few millivolts short of a level crosses it at a time those millivolts set.
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14

* Y against VDD - |Vtp|
.measure tran held find v(dut_Y) at=1.155e-10
.measure tran crossing when v(dut_Y)=0.7493 cross=last to=1e-2
.measure tran end find v(dut_Y) at=1e-2
.measure tran hold param='crossing-1.155e-10'

.control
set num_threads=1
tran 1p 1.000001e-2 0 5.000000e-5
quit
.endc
.end
