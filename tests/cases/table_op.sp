* table_op: operating point of one device off every grid line of the gm/ID tables (docs/tables.md section 5); {device} at {corner}, {ng} finger(s) of 10 um
XM d g 0 b {device} w={w_um}u l={l_um}u ng={ng}
VD d 0 {vd}
VG g 0 {vg}
VB b 0 {vb}
.control
op
let id_a = abs(@n.xm.n{device}[ids])
let gm_s = @n.xm.n{device}[gm]
let gm_id_per_v = gm_s/id_a
let id_a_per_um = id_a/{w_um}
let gds_s_per_um = @n.xm.n{device}[gds]/{w_um}
let gmb_s_per_um = @n.xm.n{device}[gmb]/{w_um}
let cgg_f_per_um = (@n.xm.n{device}[cgg] + @n.xm.n{device}[cgsol] + @n.xm.n{device}[cgdol])/{w_um}
let cgs_f_per_um = (@n.xm.n{device}[cgs] + @n.xm.n{device}[cgsol])/{w_um}
let cgd_f_per_um = (@n.xm.n{device}[cgd] + @n.xm.n{device}[cgdol])/{w_um}
let vth_v = @n.xm.n{device}[vth]
print gm_id_per_v id_a_per_um gds_s_per_um gmb_s_per_um cgg_f_per_um cgs_f_per_um cgd_f_per_um vth_v
.endc
.end
