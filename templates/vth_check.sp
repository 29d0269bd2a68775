SHARQ threshold check: drain currents of sg13_lv_nmos and sg13_lv_pmos at their reported thresholds ({process}, {temp} C)
{models}
* The devices and drain biases of the sweep; each gate is held at its reported threshold.
vdn dn 0 {vds}
vgn gn 0 {vgs_n}
Xn dn gn 0 0 sg13_lv_nmos w={w_um}u l={l_um}u ng=1
vdp dp 0 -{vds}
vgp gp 0 -{vgs_p}
Xp dp gp 0 0 sg13_lv_pmos w={w_um}u l={l_um}u ng=1
.control
set num_threads=1
op
* Drain currents in the conducting sense: into the NMOS drain, out of the PMOS drain
let check_id_n = -i(vdn)
let check_id_p = i(vdp)
print check_id_n
print check_id_p
.endc
.end
