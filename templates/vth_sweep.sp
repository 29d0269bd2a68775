SHARQ threshold voltages of sg13_lv_nmos and sg13_lv_pmos by constant current ({process}, {temp} C)
{models}
* One device of each type, W = {w_um} um, L = {l_um} um, ng = 1, source and bulk at 0.
* The NMOS drain sits at +{vds} V and its gate is swept up from 0;
* the PMOS drain sits at -{vds} V and its gate is swept down from 0.
vdn dn 0 {vds}
vgn gn 0 0
Xn dn gn 0 0 sg13_lv_nmos w={w_um}u l={l_um}u ng=1
vdp dp 0 -{vds}
vgp gp 0 0
Xp dp gp 0 0 sg13_lv_pmos w={w_um}u l={l_um}u ng=1
.control
set num_threads=1
* NMOS: the drain current flows out of vdn into the drain, so i(vdn) is negative
dc vgn 0 {vgs_max} {step}
let id_n = -i(vdn)
meas dc vth_n when id_n={criterion} cross=1
meas dc id_n_first find id_n at=0
meas dc id_n_top max id_n
* PMOS: the drain current flows out of the drain into vdp, so i(vdp) is positive
dc vgp 0 -{vgs_max} -{step}
let id_p = i(vdp)
meas dc vth_p when id_p={criterion} cross=1
meas dc id_p_first find id_p at=0
meas dc id_p_top max id_p
.endc
.end
