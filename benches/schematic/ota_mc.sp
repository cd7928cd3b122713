* ota_mc: one mismatch sample of Gm = (i_outp - i_outn)/v_id at one frequency, inputs +-0.5 ac at VCM
* The tool's schematic bench (jelly_gm/mcspread.py; docs/models.md, "sigma/mean of Gm by 160 seeds on the
* written cell"), not a signoff bench: mcspread puts vdd, temperature, the corner's models (the MOS section's
* _mismatch one) and the netlist after this title and fills the <<...>> fields. The seed fixes the draw.
* Outputs <<outputs_name>> (mcspread.OUTPUTS): held at VCM by 0 V sources, the CMFB loop open; or
* shorted by one 0 V source, their common mode left to the CMFB, i_outp - i_outn = 2 i(short).
.param vcm=<<vcm_v>> iref=<<iref_a>>
.options seed=<<seed>>
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* PBIAS reference: the mirror's finger x <<ref_ng>> (ref_fingers x reference_scale) at reference_scale x I_ref;
* mm_ok=0 keeps it out of the draw: in the block it is common to every OTA (DR-24)
IB PBIAS 0 {<<reference_scale>>*iref}
XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>> mm_ok=0
VCMS VCM 0 {vcm}
VIP INP 0 dc {vcm} ac 0.5
VIN INN 0 dc {vcm} ac -0.5
<<output_sources>>
<<track_source>>
<<nbias_source>>
XDUT VDD 0 INP INN OUTP OUTN VCM PBIAS <<nbias_port>> <<track_port>> ota
.options reltol=1e-6 abstol=1e-16 vntol=1e-10
.control
ac lin 1 <<f_hz>> <<f_hz>>
let g = <<gm_expr>>
let gm_re_s = real(g)
let gm_im_s = imag(g)
print gm_re_s gm_im_s
.endc
.end
