SHARQ FROM in a WHEN measure on net1 of sg13g2_nand2b_1 with MN2 cut, A_N=1 B=0 -> A_N=0 B=1 (typ_1p20V_25C)
* Cut from the deck that sharq stuck open writes for sg13g2_nand2b_1 MN2 at typ_1p20V_25C on
* commit de01eff (folder op), run 4 alone. That bench has no grid across the input ramp, so
* ngspice takes its own steps there. It measures where net1 crosses VDD/2 as the inputs switch,
* once with TO alone and once with FROM at the input's 50% crossing (115.5 ps), with CROSS=1 and
* CROSS=LAST each, and prints the time points around the crossing. Run it with ngspice -b in
* a folder that holds a copy of the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2,
* whose sourcepath holds the models.
.lib cornerMOSlv.lib mos_tt
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
vin_A_N dut_A_N 0 PWL(0 1.2 1.000000e-10 1.2 1.310000e-10 0)
vin_B dut_B 0 PWL(0 0 1.000000e-10 0 1.310000e-10 1.2)

* cell under test, MN2 with its source on a private node
Xdut_MP2 dut_Y dut_net2 VDD VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6
Xdut_MP1 dut_net2 dut_A_N VDD VDD sg13_lv_pmos w=8.4e-7 l=1.3e-7 ng=1 m=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-6 ps=2.36e-6
Xdut_MP0 dut_Y dut_B VDD VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6
Xdut_MN1 dut_Y dut_net2 dut_net1 VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6
Xdut_MN0 dut_net2 dut_A_N VSS VSS sg13_lv_nmos w=5.5e-7 l=1.3e-7 ng=1 m=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-6 ps=1.78e-6
Xdut_MN2 dut_net1 dut_B dut_open_MN2 VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6

* load
Xload_MN0 load_out dut_Y VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-6 ps=2.16e-6
Xload_MP0 load_out dut_Y VDD VDD sg13_lv_pmos w=1.12e-6 l=1.3e-7 ng=1 m=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-6 ps=2.92e-6

* graded time step
vgrid sharq_grid 0 PWL(0 0
+ 1.011550e-8 0 1.111550e-8 0 1.221550e-8 0 1.342550e-8 0 1.475650e-8 0 1.622060e-8 0 1.783111e-8 0 1.960267e-8 0
+ 2.155139e-8 0 2.369498e-8 0 2.605292e-8 0 2.864667e-8 0 3.149978e-8 0 3.463821e-8 0 3.809048e-8 0 4.188798e-8 0
+ 4.606523e-8 0 5.066020e-8 0 5.571467e-8 0 6.127459e-8 0 6.739050e-8 0 7.411800e-8 0 8.151825e-8 0 8.965852e-8 0
+ 9.861283e-8 0 1.084626e-7 0 1.192973e-7 0 1.312154e-7 0 1.443254e-7 0 1.587464e-7 0 1.746095e-7 0 1.920589e-7 0
+ 2.112533e-7 0 2.323670e-7 0 2.555922e-7 0 2.811399e-7 0 3.092423e-7 0 3.401550e-7 0 3.741589e-7 0 4.115633e-7 0
+ 4.527081e-7 0 4.979673e-7 0 5.477525e-7 0 6.025162e-7 0 6.627563e-7 0 7.290203e-7 0 8.019108e-7 0 8.820904e-7 0
+ 9.702878e-7 0 1.067305e-6 0 1.174024e-6 0 1.291415e-6 0 1.420545e-6 0 1.562588e-6 0 1.718835e-6 0 1.890707e-6 0
+ 2.079766e-6 0 2.287731e-6 0 2.516493e-6 0 2.768130e-6 0 3.044932e-6 0 3.349414e-6 0 3.684343e-6 0 4.052766e-6 0
+ 4.458031e-6 0 4.903823e-6 0 5.394193e-6 0 5.933601e-6 0 6.526950e-6 0 7.179633e-6 0 7.897585e-6 0 8.687332e-6 0
+ 9.556054e-6 0 1.051165e-5 0 1.156280e-5 0 1.271907e-5 0 1.399096e-5 0 1.539005e-5 0 1.692904e-5 0 1.862194e-5 0
+ 2.048412e-5 0 2.253252e-5 0 2.478576e-5 0 2.726432e-5 0 2.999074e-5 0 3.298981e-5 0 3.628877e-5 0 3.991764e-5 0
+ 4.390939e-5 0 4.830032e-5 0 5.313034e-5 0 5.844336e-5 0 6.428769e-5 0 7.071645e-5 0 7.778808e-5 0 8.556688e-5 0
+ 9.412355e-5 0)

* Damp the trapezoidal rule slightly. Undamped, it stops with "Timestep too small" on a
* floating output with microsecond steps, and Gear's method converges at first order only.
.option xmu=0.45

* net1 against VDD/2, with TO alone and with FROM
.measure tran first_to when v(dut_net1)=0.6 cross=1 to=1e-2
.measure tran last_to when v(dut_net1)=0.6 cross=last to=1e-2
.measure tran first_from when v(dut_net1)=0.6 cross=1 from=1.155e-10 to=1e-2
.measure tran last_from when v(dut_net1)=0.6 cross=last from=1.155e-10 to=1e-2

.control
set num_threads=1
tran 1p 1.000001e-2 0 1.000000e-5

* print the time points from 100 ps to 140 ps
echo time net1
let index = 0
while time[index] < 140p
  if time[index] >= 100p
    let point = time[index]
    let level = v(dut_net1)[index]
    echo $&point $&level
  end
  let index = index + 1
end
quit
.endc
.end
