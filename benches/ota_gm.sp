* ota_gm: Gm = (i_outp - i_outn)/v_id at trim codes 16, 0, 31, outputs held at VCM (docs/ota.md section 4.1)
.param vcm=1.4 iu=12n c0=0 c1=0 c2=0 c3=0 c4=1
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* VBN reference: 800 fingers of the DAC unit (1 um / 8 um) at 800 I_u, the unit's current density;
* 100x the area of the earlier 8-finger diode, so its mismatch stays out of the per-OTA spread (DR-24)
IB VDDB VBN {800*iu}
XB VBN VBN 0 0 sg13_hv_nmos w=800u l=8u ng=800
VCMS VCM 0 {vcm}
VIP INP 0 dc {vcm} ac 0.5
VIN INN 0 dc {vcm} ac -0.5
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}
VT0 TRIM0 0 {c0*vdd}
VT1 TRIM1 0 {c1*vdd}
VT2 TRIM2 0 {c2*vdd}
VT3 TRIM3 0 {c3*vdd}
VT4 TRIM4 0 {c4*vdd}
XDUT VDD 0 INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ota
.control
ac lin 1 1k 1k
let gm16_us = 1e6*real(i(vop)-i(von))
print gm16_us
alterparam c4=0
reset
ac lin 1 1k 1k
let gm0_us = 1e6*real(i(vop)-i(von))
print gm0_us
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
reset
ac lin 1 1k 1k
let gm31_us = 1e6*real(i(vop)-i(von))
print gm31_us
let gm_low_pct = 100*(ac2.gm0_us/ac1.gm16_us - 1)
let gm_high_pct = 100*(gm31_us/ac1.gm16_us - 1)
print gm_low_pct gm_high_pct
.endc
.end
