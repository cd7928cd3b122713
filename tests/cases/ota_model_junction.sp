* ota_model_junction: junction capacitances at the sources S1, S2, op at code 16, outputs held at VCM (tests/test_ota_model.py)
.param vcm=1.4 iu=12n
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* VBN reference as in benches/: 800 fingers of the DAC unit (1 um / 8 um) at 800 I_u
IB VDDB VBN {800*iu}
XB VBN VBN 0 0 sg13_hv_nmos w=800u l=8u ng=800
VCMS VCM 0 {vcm}
VIP INP 0 {vcm}
VIN INN 0 {vcm}
VOP OUTP 0 {vcm}
VON OUTN 0 {vcm}
VT0 TRIM0 0 0
VT1 TRIM1 0 0
VT2 TRIM2 0 0
VT3 TRIM3 0 0
VT4 TRIM4 0 {vdd}
XDUT VDD 0 INP INN OUTP OUTN VCM VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ota
.control
op
* S1: source of M1, drain of M3, drain of MT1; S2: source of M2, source of M3, drain of MT2
let cj_m1_s_f = @n.xdut.xm1.nsg13_hv_pmos[cjs]
let cj_m2_s_f = @n.xdut.xm2.nsg13_hv_pmos[cjs]
let cj_m3_d_f = @n.xdut.xm3.nsg13_hv_pmos[cjd]
let cj_m3_s_f = @n.xdut.xm3.nsg13_hv_pmos[cjs]
let cj_mt1_d_f = @n.xdut.xmt1.nsg13_hv_pmos[cjd]
let cj_mt2_d_f = @n.xdut.xmt2.nsg13_hv_pmos[cjd]
print cj_m1_s_f cj_m2_s_f cj_m3_d_f cj_m3_s_f cj_mt1_d_f cj_mt2_d_f
.endc
.end
