* ota_thd: harmonics 1...5 of i_outp - i_outn for a differential sine of peak <<v_pk_v>> V at <<f_hz>> Hz, outputs held at VCM
* The tool's schematic bench (jelly_gm/otasim.py, docs/ota.md section 11), not a signoff bench: otasim
* puts vdd, temperature, the corner's models and the netlist after this title and fills the <<...>> fields.
* Fixed step <<step_s>> s; two windows of <<periods>> periods each from <<t0_s>> s (after the sense's CM loop has settled).
.param vcm=<<vcm_v>> iref=<<iref_a>> va=<<va_v>> fin=<<f_hz>>
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* PBIAS reference: the mirror's finger x <<ref_ng>> (ref_fingers x reference_scale) at reference_scale x I_ref (DR-24)
IB PBIAS 0 {<<reference_scale>>*iref}
XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>>
VCMS VCM 0 {vcm}
VIP INP 0 dc {vcm} sin({vcm} {va} {fin})
VIN INN 0 dc {vcm} sin({vcm} {-va} {fin})
VOP OUTP VCM 0
VON OUTN VCM 0
<<track_source>>
<<nbias_source>>
XDUT VDD 0 INP INN OUTP OUTN VCM PBIAS <<nbias_port>> <<track_port>> ota
.control
tran <<step_s>> <<t_end_s>> <<t0_s>> <<step_s>>
linearize
let id = i(vop)-i(von)
let tv = time
let w = 2*pi*<<f_hz>>
let wa = (tv lt <<t_mid_s>>-<<step_s>>/2)
let wb = (tv gt <<t_mid_s>>-<<step_s>>/2)*(tv lt <<t_end_s>>-<<step_s>>/2)
let fa = mean(wa)
let fb = mean(wb)
let h1a_a = 2*sqrt(mean(wa*id*cos(w*tv))^2 + mean(wa*id*sin(w*tv))^2)/fa
let h1_a = 2*sqrt(mean(wb*id*cos(w*tv))^2 + mean(wb*id*sin(w*tv))^2)/fb
let h2_a = 2*sqrt(mean(wb*id*cos(2*w*tv))^2 + mean(wb*id*sin(2*w*tv))^2)/fb
let h3_a = 2*sqrt(mean(wb*id*cos(3*w*tv))^2 + mean(wb*id*sin(3*w*tv))^2)/fb
let h4_a = 2*sqrt(mean(wb*id*cos(4*w*tv))^2 + mean(wb*id*sin(4*w*tv))^2)/fb
let h5_a = 2*sqrt(mean(wb*id*cos(5*w*tv))^2 + mean(wb*id*sin(5*w*tv))^2)/fb
print h1a_a h1_a h2_a h3_a h4_a h5_a
.endc
.end
