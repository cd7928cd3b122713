* ota_phase: phase of Gm at 1.1 MHz (the ladder's cutoff), outputs held, code 16 (docs/ota.md section 4.5)
.param vcm=1.4 iu=12n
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
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 {vdd}
XDUT VDD 0 INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ota
.control
ac lin 1 1.1meg 1.1meg
let g = i(vop)-i(von)
let gm_1m1_us = 1e6*mag(g)
let gm_phase_deg = 180/pi*cph(g)
print gm_1m1_us gm_phase_deg
.endc
.end
