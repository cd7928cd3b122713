* table_ac_ft: unity current gain frequency of one device, AC current into the gate, drain held by VD (docs/tables.md section 5); {device} at {corner}, one finger of 10 um
XM d g 0 b {device} w=10u l={l_um}u ng=1
VD d 0 {vd}
VG gb 0 {vg}
LG gb g 1k
IG 0 g dc 0 ac 1
VB b 0 {vb}
.control
ac dec 100 1e3 1e12
let beta = abs(i(VD))
meas ac ft_ac_hz when beta=1 fall=1
.endc
.end
