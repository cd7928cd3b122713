* ota_dc: steady differential input v_id = <<vid_v>> V about VCM, outputs held at VCM: DC i_outp - i_outn
* The tool's schematic bench (jelly_gm/otasim.py, docs/ota.md section 11), not a signoff bench: otasim
* puts vdd, temperature, the corner's models and the netlist after this title and fills the <<...>> fields.
.param vcm=<<vcm_v>> iref=<<iref_a>> vid=<<vid_v>>
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* PBIAS reference: the mirror's finger x <<ref_ng>> (ref_fingers x reference_scale) at reference_scale x I_ref (DR-24)
IB PBIAS 0 {<<reference_scale>>*iref}
XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>>
VCMS VCM 0 {vcm}
VIP INP 0 {vcm+vid/2}
VIN INN 0 {vcm-vid/2}
VOP OUTP VCM 0
VON OUTN VCM 0
<<track_source>>
<<nbias_source>>
XDUT VDD 0 INP INN OUTP OUTN VCM PBIAS <<nbias_port>> <<track_port>> ota
* tight op tolerances: the node-CM slope reads Gm to 1e-5 (ngspice's reltol 1e-3 moved it by 0.1 1/V)
.options reltol=1e-6 abstol=1e-16 vntol=1e-10
.control
op
let idiff_a = i(vop)-i(von)
print idiff_a
<<sense_nodes>>
.endc
.end
