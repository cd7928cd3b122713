* ota_held: the replica of gate sense_held at a steady v_id = <<vid_v>> V: G3 tracks at v_id = 0, is held, then the step; DC i_outp - i_outn
* The tool's schematic bench for the sizing's judge (jelly_gm/otasim.py replica_held, docs/sizing.md section 2.12), not a
* signoff bench: otasim puts vdd, temperature, the corner's models and the netlist after this title and fills the <<...>> fields.
* TRACK high (track) until <<t_hold_s>> s, low (hold) after; v_id steps from 0 at <<t_step_s>> s; i_outp - i_outn is
* averaged over <<t_a_s>>...<<t_end_s>> s, the held gate G3H read just before the hold and at the end.
.param vcm=<<vcm_v>> iref=<<iref_a>> vid=<<vid_v>>
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* PBIAS reference: the mirror's finger x <<ref_ng>> (ref_fingers x reference_scale) at reference_scale x I_ref (DR-24)
IB PBIAS 0 {<<reference_scale>>*iref}
XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>>
VCMS VCM 0 {vcm}
VIP INP 0 pwl(0 {vcm} <<t_step_s>> {vcm} <<t_step_end_s>> {vcm+vid/2})
VIN INN 0 pwl(0 {vcm} <<t_step_s>> {vcm} <<t_step_end_s>> {vcm-vid/2})
VOP OUTP VCM 0
VON OUTN VCM 0
VTR TRACK 0 pwl(0 {vdd} <<t_hold_s>> {vdd} <<t_hold_end_s>> 0)
<<nbias_source>>
XDUT VDD 0 INP INN OUTP OUTN VCM PBIAS <<nbias_port>> TRACK ota
.control
tran <<step_s>> <<t_end_s>> 0 <<step_s>>
linearize
let id = i(vop)-i(von)
let wa = (time gt <<t_a_s>>)
let idiff_a = mean(wa*id)/mean(wa)
let wh = (time lt <<t_hold_s>>)*(time gt <<t_hold_s>>-<<t_win_s>>)
let v_g3h_track_v = mean(wh*v(xdut.g3h))/mean(wh)
let v_g3h_held_v = mean(wa*v(xdut.g3h))/mean(wa)
print idiff_a v_g3h_track_v v_g3h_held_v
.endc
.end
