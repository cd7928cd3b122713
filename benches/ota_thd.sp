* ota_thd: THD (2nd-5th) of i_outp - i_outn for 115 mV peak differential at 500 kHz, code 16 (docs/ota.md section 4.4)
.param vcm=1.4 iu=12n va=57.5m fin=500k
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* VBN reference: 800 fingers of the DAC unit (1 um / 8 um) at 800 I_u, the unit's current density;
* 100x the area of the earlier 8-finger diode, so its mismatch stays out of the per-OTA spread (DR-24)
IB VDDB VBN {800*iu}
XB VBN VBN 0 0 sg13_hv_nmos w=800u l=8u ng=800
VCMS VCM 0 {vcm}
VIP INP 0 dc {vcm} sin({vcm} {va} {fin})
VIN INN 0 dc {vcm} sin({vcm} {-va} {fin})
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 {vdd}
XDUT VDD 0 INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ota
.control
tran 2n 8u 4u 2n
linearize
let id = i(vop)-i(von)
let tv = time
let win = tv lt 7.999e-6
let fw = mean(win)
let w = 2*pi*500e3
let h1 = sqrt(mean(win*id*cos(w*tv))^2 + mean(win*id*sin(w*tv))^2)
let h2 = sqrt(mean(win*id*cos(2*w*tv))^2 + mean(win*id*sin(2*w*tv))^2)
let h3 = sqrt(mean(win*id*cos(3*w*tv))^2 + mean(win*id*sin(3*w*tv))^2)
let h4 = sqrt(mean(win*id*cos(4*w*tv))^2 + mean(win*id*sin(4*w*tv))^2)
let h5 = sqrt(mean(win*id*cos(5*w*tv))^2 + mean(win*id*sin(5*w*tv))^2)
let id1_ua = 2e6*h1/fw
let hd3_db = 20*log10(h3/h1)
let thd_db = 10*log10((h2^2+h3^2+h4^2+h5^2)/h1^2)
print id1_ua hd3_db thd_db
.endc
.end
