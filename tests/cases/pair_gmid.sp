* pair_gmid: gm/ID of one input-pair device (w=120u l=1u ng=8) at I_D = I_tail/2 = 0.96 uA (eq. 3, code 16), V_S = 2.4 V, V_B = 3.3 V, V_D = 1.4 V (docs/ota.md section 3)
XM D G S B sg13_hv_pmos w=120u l=1u ng=8
VS S 0 2.4
VB B 0 3.3
VD D 0 1.4
VG G 0 1.4
.control
dc VG 1.8 0.8 -0.5m
let idv = i(VD)
meas dc vg_lo when idv=0.96u
meas dc vg_hi when idv=1.056u
let gm_id_per_v = ln(1.1)/abs(vg_hi - vg_lo)
print gm_id_per_v
.endc
.end
