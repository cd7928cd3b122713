* ota_model_noise: density of i_outp - i_outn at code 16, outputs held at VCM (tests/test_ota_model.py)
.param vcm=1.4 iu=12n
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* VBN reference as in benches/: 800 fingers of the DAC unit (1 um / 8 um) at 800 I_u
IB VDDB VBN {800*iu}
XB VBN VBN 0 0 sg13_hv_nmos w=800u l=8u ng=800
VCMS VCM 0 {vcm}
VIP INP 0 dc {vcm} ac 1
VIN INN 0 dc {vcm}
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}
* the differential output current as a voltage, 1 V per A (noiseless controlled sources)
HP NP 0 VOP 1
HN NN 0 VON 1
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 {vdd}
XDUT VDD 0 INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ota
.control
noise v(NP,NN) VIP dec 2 1k 100k
setplot noise1
let sd_1k_a2_hz = onoise_spectrum[0]^2
let sd_100k_a2_hz = onoise_spectrum[4]^2
let f_1k_hz = frequency[0]
let f_100k_hz = frequency[4]
print f_1k_hz f_100k_hz sd_1k_a2_hz sd_100k_a2_hz
.endc
.end
