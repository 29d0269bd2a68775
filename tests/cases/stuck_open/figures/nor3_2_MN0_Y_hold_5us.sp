SHARQ hold of Y of sg13g2_nor3_2 with MN0 cut, A=0 B=0 C=0 -> A=1 B=0 C=0, 5 us hold step (typ_1p20V_25C)
* Cut from the deck that sharq stuck open writes for sg13g2_nor3_2 MN0 at typ_1p20V_25C on
* commit 0b243ed (folder op), run 3 alone, with the default hold step of 5 us graded over the
* first 100 us. It measures the holding time of Y to VDD - |Vtp| = 0.7493 V, counted from the
* input's 50% crossing at 115.5 ps. Run it with ngspice -b in a folder that holds a copy of the
* kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2, whose sourcepath holds the models.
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

* graded time step
vgrid sharq_grid 0 PWL(0 0
+ 1.010000e-10 0 1.020000e-10 0 1.030000e-10 0 1.040000e-10 0 1.050000e-10 0 1.060000e-10 0 1.070000e-10 0 1.080000e-10 0
+ 1.090000e-10 0 1.100000e-10 0 1.110000e-10 0 1.120000e-10 0 1.130000e-10 0 1.140000e-10 0 1.150000e-10 0 1.155000e-10 0
+ 1.160000e-10 0 1.170000e-10 0 1.180000e-10 0 1.190000e-10 0 1.200000e-10 0 1.210000e-10 0 1.220000e-10 0 1.230000e-10 0
+ 1.240000e-10 0 1.250000e-10 0 1.260000e-10 0 1.270000e-10 0 1.280000e-10 0 1.290000e-10 0 1.300000e-10 0 1.324426e-10 0
+ 1.332897e-10 0 1.341792e-10 0 1.351131e-10 0 1.360938e-10 0 1.371235e-10 0 1.382047e-10 0 1.393399e-10 0 1.405319e-10 0
+ 1.417835e-10 0 1.430977e-10 0 1.444775e-10 0 1.459264e-10 0 1.474477e-10 0 1.490451e-10 0 1.507224e-10 0 1.524835e-10 0
+ 1.543327e-10 0 1.562743e-10 0 1.583130e-10 0 1.604537e-10 0 1.627014e-10 0 1.650614e-10 0 1.675395e-10 0 1.701415e-10 0
+ 1.728736e-10 0 1.757422e-10 0 1.787544e-10 0 1.819171e-10 0 1.852379e-10 0 1.887248e-10 0 1.923861e-10 0 1.962304e-10 0
+ 2.002669e-10 0 2.045052e-10 0 2.089555e-10 0 2.136283e-10 0 2.185347e-10 0 2.236864e-10 0 2.290957e-10 0 2.347755e-10 0
+ 2.407393e-10 0 2.470013e-10 0 2.535763e-10 0 2.604801e-10 0 2.677291e-10 0 2.753406e-10 0 2.833326e-10 0 2.917243e-10 0
+ 3.005355e-10 0 3.097872e-10 0 3.195016e-10 0 3.297017e-10 0 3.404118e-10 0 3.516574e-10 0 3.634652e-10 0 3.758635e-10 0
+ 3.888817e-10 0 4.025508e-10 0 4.169033e-10 0 4.319735e-10 0 4.477971e-10 0 4.644120e-10 0 4.818576e-10 0 5.001755e-10 0
+ 5.194092e-10 0 5.396047e-10 0 5.608099e-10 0 5.830754e-10 0 6.064542e-10 0 6.310019e-10 0 6.567770e-10 0 6.838409e-10 0
+ 7.122579e-10 0 7.420958e-10 0 7.734256e-10 0 8.063219e-10 0 8.408630e-10 0 8.771311e-10 0 9.152127e-10 0 9.551983e-10 0
+ 9.971832e-10 0 1.041267e-9 0 1.087556e-9 0 1.136159e-9 0 1.187191e-9 0 1.240776e-9 0 1.297040e-9 0 1.356117e-9 0
+ 1.418148e-9 0 1.483280e-9 0 1.551669e-9 0 1.623477e-9 0 1.698876e-9 0 1.778045e-9 0 1.861172e-9 0 1.948456e-9 0
+ 2.040104e-9 0 2.136334e-9 0 2.237376e-9 0 2.343470e-9 0 2.454868e-9 0 2.571836e-9 0 2.694653e-9 0 2.823611e-9 0
+ 2.959016e-9 0 3.101192e-9 0 3.250477e-9 0 3.407226e-9 0 3.571812e-9 0 3.744628e-9 0 3.926084e-9 0 4.116613e-9 0
+ 4.316669e-9 0 4.526727e-9 0 4.747289e-9 0 4.978878e-9 0 5.222047e-9 0 5.477374e-9 0 5.745468e-9 0 6.026967e-9 0
+ 6.322540e-9 0 6.632892e-9 0 6.958761e-9 0 7.300925e-9 0 7.660196e-9 0 8.037431e-9 0 8.433527e-9 0 8.849428e-9 0
+ 9.286125e-9 0 9.744656e-9 0 1.022611e-8 0 1.073164e-8 0 1.126245e-8 0 1.181980e-8 0 1.240501e-8 0 1.301949e-8 0
+ 1.366469e-8 0 1.434215e-8 0 1.505348e-8 0 1.580038e-8 0 1.658462e-8 0 1.740808e-8 0 1.827271e-8 0 1.918057e-8 0
+ 2.013382e-8 0 2.113474e-8 0 2.218570e-8 0 2.328921e-8 0 2.444790e-8 0 2.566452e-8 0 2.694197e-8 0 2.828329e-8 0
+ 2.969168e-8 0 3.117049e-8 0 3.272324e-8 0 3.435363e-8 0 3.606553e-8 0 3.786304e-8 0 3.975041e-8 0 4.173216e-8 0
+ 4.381299e-8 0 4.599786e-8 0 4.829198e-8 0 5.070081e-8 0 5.323007e-8 0 5.588580e-8 0 5.867432e-8 0 6.160226e-8 0
+ 6.467660e-8 0 6.790465e-8 0 7.129411e-8 0 7.485304e-8 0 7.858991e-8 0 8.251364e-8 0 8.663354e-8 0 9.095944e-8 0
+ 9.550164e-8 0 1.002709e-7 0 1.052787e-7 0 1.105369e-7 0 1.160580e-7 0 1.218551e-7 0 1.279421e-7 0 1.343334e-7 0
+ 1.410443e-7 0 1.480907e-7 0 1.554895e-7 0 1.632582e-7 0 1.714153e-7 0 1.799803e-7 0 1.889735e-7 0 1.984164e-7 0
+ 2.083315e-7 0 2.187423e-7 0 2.296736e-7 0 2.411515e-7 0 2.532033e-7 0 2.658577e-7 0 2.791448e-7 0 2.930963e-7 0
+ 3.077453e-7 0 3.231268e-7 0 3.392774e-7 0 3.562355e-7 0 3.740415e-7 0 3.927378e-7 0 4.123689e-7 0 4.329816e-7 0
+ 4.546249e-7 0 4.773504e-7 0 5.012121e-7 0 5.262669e-7 0 5.525745e-7 0 5.801974e-7 0 6.092015e-7 0 6.396558e-7 0
+ 6.716329e-7 0 7.052087e-7 0 7.404634e-7 0 7.774808e-7 0 8.163490e-7 0 8.571607e-7 0 9.000130e-7 0 9.450079e-7 0
+ 9.922525e-7 0 1.041859e-6 0 1.093947e-6 0 1.148638e-6 0 1.206064e-6 0 1.266362e-6 0 1.329674e-6 0 1.396152e-6 0
+ 1.465954e-6 0 1.539246e-6 0 1.616202e-6 0 1.697006e-6 0 1.781851e-6 0 1.870938e-6 0 1.964479e-6 0 2.062697e-6 0
+ 2.165826e-6 0 2.274112e-6 0 2.387811e-6 0 2.507196e-6 0 2.632550e-6 0 2.764172e-6 0 2.902375e-6 0 3.047488e-6 0
+ 3.199856e-6 0 3.359843e-6 0 3.527830e-6 0 3.704216e-6 0 3.889421e-6 0 4.083886e-6 0 4.288074e-6 0 4.502472e-6 0
+ 4.727590e-6 0 4.963964e-6 0 5.212156e-6 0 5.472758e-6 0 5.746390e-6 0 6.033704e-6 0 6.335384e-6 0 6.652147e-6 0
+ 6.984749e-6 0 7.333980e-6 0 7.700674e-6 0 8.085701e-6 0 8.489981e-6 0 8.914474e-6 0 9.360192e-6 0 9.828196e-6 0
+ 1.031960e-5 0 1.083557e-5 0 1.137735e-5 0 1.194621e-5 0 1.254351e-5 0 1.317068e-5 0 1.382921e-5 0 1.452067e-5 0
+ 1.524669e-5 0 1.600902e-5 0 1.680947e-5 0 1.764994e-5 0 1.853243e-5 0 1.945904e-5 0 2.043199e-5 0 2.145358e-5 0
+ 2.252626e-5 0 2.365256e-5 0 2.483518e-5 0 2.607694e-5 0 2.738078e-5 0 2.874981e-5 0 3.018730e-5 0 3.169666e-5 0
+ 3.328148e-5 0 3.494555e-5 0 3.669282e-5 0 3.852746e-5 0 4.045383e-5 0 4.247651e-5 0 4.460033e-5 0 4.683034e-5 0
+ 4.917185e-5 0 5.163044e-5 0 5.421196e-5 0 5.692255e-5 0 5.976867e-5 0 6.275710e-5 0 6.589495e-5 0 6.918969e-5 0
+ 7.264917e-5 0 7.628162e-5 0 8.009570e-5 0 8.410047e-5 0 8.830549e-5 0 9.272076e-5 0 9.735679e-5 0)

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
tran 1p 1.000001e-2 0 5.000000e-6
quit
.endc
.end
