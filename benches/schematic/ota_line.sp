* ota_line: the shared lines PBIAS and NBIAS after one trim-code step, the hold instant and the probe's Gm (DR-31, DR-38)
* The tool's schematic bench (jelly_gm/linesim.py), not a signoff bench: linesim puts vdd, temperature, the
* corner's models and the netlist after this title and fills the <<...>> fields.
* Method: MR (the mirror's finger x ref_fingers) is the diode on PBIAS; <<n_ota>> OTA instances hang on PBIAS
* (inputs and outputs tied to VCM), the probe XP1 on its own supply VDDP with its outputs held at VCM by 0 V
* sources; the NBIAS generator (where the cell has one) on PBIAS drives every OTA's NBIAS. The DAC as drawn:
* an NMOS diode of <<vbn_units>> units carrying <<vbn_units>> iu sets VBN; <<n_on>> units always on; <<n_step>> units whose source an NMOS
* switch opens or closes at t_step. Nominal devices, no mismatch draw, no bench reference: the line's current is
* the DAC's. TRACK (where the cell has it) of every OTA falls at <<t_hold_s>> s. One transient, fixed max step
* <<step_s>> s. Lines: I = the probe's tail current (MT1's ids) for PBIAS, its sink current (MK1's ids) for NBIAS;
* e = |I/I(t_win) - 1| between t_step and t_win = <<t_win_s>> s; t_settle = the last time e crosses <<tol_rel>>,
* less t_step (never_exceeded = 1 and t_settle = 0 where e never reaches it). Gm: the probe's inputs step by
* +-vid/2 at t_gm = <<t_gm_s>> s; gm_late_s = the change of i(VOP) - i(VON), averaged over <<t_post_s>>...<<t_end_s>> s
* against t_win...t_gm, over vid.
.param vcm=<<vcm_v>> iu=<<iu_a>> vid=<<vid_v>>
VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VCMS VCM 0 {vcm}
<<track_source>>
<<nbias_source>>
XR PBIAS PBIAS VDD VDD sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>>
IU VDD VBN {<<vbn_units>>*iu}
XB VBN VBN 0 0 sg13_hv_nmos w=<<vbn_w>> l=<<unit_l>> ng=<<vbn_units>>
XDON PBIAS VBN 0 0 sg13_hv_nmos w=<<on_w>> l=<<unit_l>> ng=<<n_on>>
XDST PBIAS VBN NSW 0 sg13_hv_nmos w=<<step_w>> l=<<unit_l>> ng=<<n_step>>
XSW NSW GSW 0 0 sg13_hv_nmos w=<<sw_w>> l=<<sw_l>> ng=1
VSW GSW 0 pwl(0 <<sw_before_v>> <<t_step_s>> <<sw_before_v>> <<t_edge_s>> <<sw_after_v>>)
VIP INP1 0 pwl(0 {vcm} <<t_gm_s>> {vcm} <<t_gm_edge_s>> {vcm+vid/2})
VIN INN1 0 pwl(0 {vcm} <<t_gm_s>> {vcm} <<t_gm_edge_s>> {vcm-vid/2})
VOP OUTP1 VCM 0
VON OUTN1 VCM 0
XP1 VDDP 0 INP1 INN1 OUTP1 OUTN1 VCM PBIAS <<nbias_port>> <<track_port>> ota
<<instances>>
.control
<<save>>
tran <<step_s>> <<t_end_s>> 0 <<step_s>>
let inwin = (time gt <<t_step_s>>)*(time lt <<t_win_s>>)
let ip = <<tail_ids>>
meas tran i_end_a find ip at=<<t_win_s>>
meas tran i_start_a find ip at=<<t_step_s>>
meas tran i_hold_a find ip at=<<t_hold_s>>
let e = abs(ip/i_end_a - 1)*inwin
let e_max_rel = vecmax(e)
if e_max_rel gt <<tol_rel>>
  meas tran t_last_s when e=<<tol_rel>> cross=LAST
  let t_settle_s = t_last_s - <<t_step_s>>
  let never_exceeded = 0
else
  let t_settle_s = 0
  let never_exceeded = 1
end
print i_end_a i_start_a i_hold_a e_max_rel t_settle_s never_exceeded
<<nbias_measure>>
let id = i(vop) - i(von)
meas tran id_pre_a avg id from=<<t_win_s>> to=<<t_gm_s>>
meas tran id_post_a avg id from=<<t_post_s>> to=<<t_end_s>>
let gm_late_s = (id_post_a - id_pre_a)/<<vid_v>>
print gm_late_s
<<hold_measure>>
.endc
.end
