* ota_idd: supply current of the OTA at trim codes 16, 0, 31, outputs held at VCM (docs/ota.md section 4.2)
.param vcm=1.4 iu=12n c0=0 c1=0 c2=0 c3=0 c4=1
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* VBN reference: 800 fingers of the DAC unit (1 um / 8 um) at 800 I_u, the unit's current density;
* 100x the area of the earlier 8-finger diode, so its mismatch stays out of the per-OTA spread (DR-24)
IB VDDB VBN {800*iu}
XB VBN VBN 0 0 sg13_hv_nmos w=800u l=8u ng=800
VCMS VCM 0 {vcm}
VIP INP 0 {vcm}
VIN INN 0 {vcm}
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}
VT0 TRIM0 0 {c0*vdd}
VT1 TRIM1 0 {c1*vdd}
VT2 TRIM2 0 {c2*vdd}
VT3 TRIM3 0 {c3*vdd}
VT4 TRIM4 0 {c4*vdd}
XDUT VDD 0 INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ota
.control
op
let idd16_ua = -1e6*i(vdd)
print idd16_ua
alterparam c4=0
reset
op
let idd0_ua = -1e6*i(vdd)
print idd0_ua
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
reset
op
let idd31_ua = -1e6*i(vdd)
print idd31_ua
.endc
.end
