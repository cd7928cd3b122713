* table_op: operating point of one device off every grid line of the gm/ID tables (docs/tables.md section 5); {device} at {corner}, two fingers of 10 um
XM d g 0 b {device} w=20u l={l_um}u ng=2
VD d 0 {vd}
VG g 0 {vg}
VB b 0 {vb}
.control
op
let id_a = abs(@n.xm.n{device}[ids])
let gm_s = @n.xm.n{device}[gm]
let gm_id_per_v = gm_s/id_a
let id_a_per_um = id_a/20
print gm_id_per_v id_a_per_um
.endc
.end
