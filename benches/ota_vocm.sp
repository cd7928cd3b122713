* ota_vocm: output common mode set by the CMFB, OTA closed as a differential 1/Gm resistor, code 16 (docs/ota.md section 4.3)
.param vcm=1.4 iu=12n
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* VBN reference: 800 fingers of the DAC unit (1 um / 8 um) at 800 I_u, the unit's current density;
* 100x the area of the earlier 8-finger diode, so its mismatch stays out of the per-OTA spread (DR-24)
IB VDDB VBN {800*iu}
XB VBN VBN 0 0 sg13_hv_nmos w=800u l=8u ng=800
VCMS VCM 0 {vcm}
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 {vdd}
XDUT VDD 0 OUTN OUTP OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ota
.control
op
let vocm_v = (v(outp)+v(outn))/2
let vocm_err_mv = 1000*(vocm_v - v(vcm))
print vocm_v vocm_err_mv
.endc
.end
