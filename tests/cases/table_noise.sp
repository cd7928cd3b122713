* table_noise: drain-current noise of one device at 1 kHz and 1 MHz, the drain current read through a 1 ohm transresistance (docs/tables.md section 5); {device} at {corner}, one finger of 10 um
XM d g 0 b {device} w=10u l={l_um}u ng=1
VD d 0 {vd}
VG g 0 dc {vg} ac 1
VB b 0 {vb}
HM out 0 VD 1
.control
noise v(out) VG lin 2 1e3 1e6
setplot noise1
let s_id = onoise_spectrum^2
let s_id_1k_a2_hz = s_id[0]
let s_id_1m_a2_hz = s_id[1]
print s_id_1k_a2_hz s_id_1m_a2_hz
.endc
.end
