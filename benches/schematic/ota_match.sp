* ota_match: Gm under each device's one-sigma mismatch shift, one shift at a time (alter between AC runs)
* The tool's schematic bench (jelly_gm/match.py; docs/models.md, "sigma(Gm) device by device"), not a signoff
* bench: match puts vdd, temperature, the corner's nominal models and the netlist after this title and fills
* the <<...>> fields. Inputs +-0.5 ac at VCM, Gm = real(<<gm_expr>>) at <<f_hz>> Hz.
* Outputs <<outputs_name>> (mcspread.OUTPUTS): held at VCM by 0 V sources, the CMFB loop open; or
* shorted by one 0 V source, their common mode left to the CMFB, i_outp - i_outn = 2 i(short).
* Each step: read the instance parameter (n_), alter it, read it back (p_), AC, Gm (gm_), restore.
.param vcm=<<vcm_v>> iref=<<iref_a>>
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* PBIAS reference: the mirror's finger x <<ref_ng>> (ref_fingers x reference_scale) at reference_scale x I_ref (DR-24)
IB PBIAS 0 {<<reference_scale>>*iref}
XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>>
VCMS VCM 0 {vcm}
VIP INP 0 dc {vcm} ac 0.5
VIN INN 0 dc {vcm} ac -0.5
<<output_sources>>
<<track_source>>
<<nbias_source>>
XDUT VDD 0 INP INN OUTP OUTN VCM PBIAS <<nbias_port>> <<track_port>> ota
* itl1=1000: with the outputs shorted, 3 of 224 ops at the default 100 DC iterations failed gmin and source
* stepping and the transient op at J3's candidate (docs/models.md section 14.1); with 1000 none did
.options reltol=1e-6 abstol=1e-16 vntol=1e-10 itl1=1000
.control
set numdgt=12
ac lin 1 <<f_hz>> <<f_hz>>
let gm_nom_s = real(<<gm_expr>>)
print gm_nom_s
<<steps>>
ac lin 1 <<f_hz>> <<f_hz>>
let gm_end_s = real(<<gm_expr>>)
print gm_end_s
.endc
.end
