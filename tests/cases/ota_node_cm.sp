* ota_node_cm: Gm at code 16 with the input common mode at VCM, 2 mV above and 2 mV below it, outputs held at VCM (docs/models.md section 4.3, DR-19)
.param vcm=1.4 iu=12n dcm=0
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
IB VDDB VBN {800*iu}
XB VBN VBN 0 0 sg13_hv_nmos w=800u l=8u ng=800
VCMS VCM 0 {vcm}
VIP INP 0 dc {vcm+dcm} ac 0.5
VIN INN 0 dc {vcm+dcm} ac -0.5
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 {vdd}
XDUT VDD 0 INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ota
.control
ac lin 1 1k 1k
let gm_cm0_us = 1e6*real(i(vop)-i(von))
print gm_cm0_us
alterparam dcm=2m
reset
ac lin 1 1k 1k
let gm_cmp2_us = 1e6*real(i(vop)-i(von))
print gm_cmp2_us
alterparam dcm=-2m
reset
ac lin 1 1k 1k
let gm_cmm2_us = 1e6*real(i(vop)-i(von))
print gm_cmm2_us
let slope_up_per_v = (ac2.gm_cmp2_us/ac1.gm_cm0_us - 1)/2e-3
let slope_down_per_v = (1 - gm_cmm2_us/ac1.gm_cm0_us)/2e-3
print slope_up_per_v slope_down_per_v
.endc
.end
