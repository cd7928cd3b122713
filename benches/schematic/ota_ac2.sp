* ota_ac2: Gm = (i_outp - i_outn)/v_id at two frequencies (Gm's <<f_lo_hz>> Hz and the cutoff <<f_hi_hz>> Hz), inputs +-0.5 ac at VCM, outputs held at VCM
* The tool's schematic bench for the sizing's judge (jelly_gm/judge.py, docs/sizing.md section 2.12), not a signoff
* bench: otasim puts vdd, temperature, the corner's models and the netlist after this title and fills the <<...>> fields.
* One AC analysis of three linear points; its two ends are the two frequencies (ngspice-45 gives one row for lin 2).
.param vcm=<<vcm_v>> iref=<<iref_a>>
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* PBIAS reference: the mirror's finger x <<ref_ng>> (ref_fingers x reference_scale) at reference_scale x I_ref (DR-24)
IB PBIAS 0 {<<reference_scale>>*iref}
XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>>
VCMS VCM 0 {vcm}
VIP INP 0 dc {vcm} ac 0.5
VIN INN 0 dc {vcm} ac -0.5
VOP OUTP VCM 0
VON OUTN VCM 0
<<track_source>>
<<nbias_source>>
XDUT VDD 0 INP INN OUTP OUTN VCM PBIAS <<nbias_port>> <<track_port>> ota
.options reltol=1e-6 abstol=1e-16 vntol=1e-10
.control
ac lin 3 <<f_lo_hz>> <<f_hi_hz>>
let g = i(vop)-i(von)
let f_lo_hz = real(frequency[0])
let f_hi_hz = real(frequency[2])
let gm_re_s = real(g[0])
let gm_im_s = imag(g[0])
let gfc_re_s = real(g[2])
let gfc_im_s = imag(g[2])
print f_lo_hz f_hi_hz gm_re_s gm_im_s gfc_re_s gfc_im_s
.endc
.end
