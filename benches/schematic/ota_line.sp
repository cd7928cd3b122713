* ota_line: settling of the shared tail gate line PBIAS after one trim-code step (DR-31), the OTA supply current
* The tool's schematic bench (jelly_gm/linesim.py), not a signoff bench: linesim puts vdd, temperature, the
* corner's models and the netlist after this title and fills the <<...>> fields.
* Method: MR (the mirror's finger x ref_fingers) is the diode on PBIAS; <<n_ota>> OTA instances hang on PBIAS
* (inputs and outputs tied to VCM, the 0 V sources of the other benches without their probes), the probe XP1
* on its own supply VDDP. The DAC as drawn:
* an NMOS diode of <<vbn_units>> units carrying <<vbn_units>> iu sets VBN; <<n_on>> units always on; <<n_step>> units whose source an NMOS
* switch opens or closes at t_step. One transient, fixed max step <<step_s>> s; I = I(VDDP); e = |I/I(end) - 1|
* after t_step; t_settle_s = the last time e crosses <<tol_rel>>, less t_step. Where e never reaches tol_rel
* after the step the deck prints never_exceeded = 1 and t_settle_s = 0 (linesim raises on it).
.param vcm=<<vcm_v>> iu=<<iu_a>>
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
XP1 VDDP 0 VCM VCM VCM VCM VCM PBIAS <<nbias_port>> <<track_port>> ota
<<instances>>
.control
tran <<step_s>> <<t_end_s>> 0 <<step_s>>
let ip = -i(vddp)
let i_end_a = ip[length(ip)-1]
let e = abs(ip/i_end_a - 1)*(time gt <<t_step_s>>)
let e_max_rel = vecmax(e)
meas tran i_start_a find ip at=<<t_step_s>>
if e_max_rel gt <<tol_rel>>
  meas tran t_last_s when e=<<tol_rel>> cross=LAST
  let t_settle_s = t_last_s - <<t_step_s>>
  let never_exceeded = 0
else
  let t_settle_s = 0
  let never_exceeded = 1
end
print i_end_a i_start_a e_max_rel t_settle_s never_exceeded
.endc
.end
