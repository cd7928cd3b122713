* highpass_diode: one sg13_hv_nmos as a diode (gate and drain tied) with 1 mV across it, W = {w_um} um, L = {l_um} um (jelly_gm/highpass.py, eq. 3); beside it the same device at VGS = 0, VDS = 0.1 V (its saturation current), and both again at the tables' width of 10 um
XD d d 0 0 sg13_hv_nmos w={w_um}u l={l_um}u ng=1
VD d 0 1m
XS s 0 0 0 sg13_hv_nmos w={w_um}u l={l_um}u ng=1
VS s 0 0.1
XD10 d10 d10 0 0 sg13_hv_nmos w=10u l={l_um}u ng=1
VD10 d10 0 1m
XS10 s10 0 0 0 sg13_hv_nmos w=10u l={l_um}u ng=1
VS10 s10 0 0.1
.control
op
let i_diode_a = -i(vd)
let r_diode_ohm = 1e-3/i_diode_a
let ids_diode_a = @n.xd.nsg13_hv_nmos[ids]
let id_vgs0_a = @n.xs.nsg13_hv_nmos[ids]
let i_diode10_a = -i(vd10)
let r_diode10_ohm = 1e-3/i_diode10_a
let id_vgs0_10_a = @n.xs10.nsg13_hv_nmos[ids]
print i_diode_a r_diode_ohm ids_diode_a id_vgs0_a i_diode10_a r_diode10_ohm id_vgs0_10_a
.endc
.end
