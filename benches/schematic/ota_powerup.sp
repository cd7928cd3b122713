* ota_powerup: power-up of a written OTA (gate sense_held) from 0 V supplies, the hold cap at 0 V and TRACK high; node values at the end
* The tool's schematic bench (jelly_gm/powerup.py; docs/ota.md section 12), not a signoff bench: powerup puts vdd,
* temperature, the corner's models and the netlist after this title and fills the <<...>> fields.
* Conditions held: the cell's supply VDD, the reference's VDDB and the generator's VDDG ramp 0 -> vdd over
* 0...<<t_ramp_s>> s, VCM (and the inputs, tied to it) 0 -> vcm alongside; outputs: <<outputs_note>>;
* TRACK follows the supply (tracking throughout). The bench's reference current (an ideal element of the bench,
* not of the cell) is <<reference_scale>>*I_ref*V(REFR) times tanh(V(PBIAS)/<<v_comp_v>> V), a mirror output's
* compliance; V(REFR) (bench control, 0 -> 1 V) rises over <<t_ref0_s>>...<<t_bias_s>> s, with the supply where
* t_ref0 = 0: exactly <<reference_scale>>*I_ref at the end. Reference diode and generator out of the mismatch draw.
* uic: no operating point; every node, G3H included, starts at 0 V (every source is 0 V at t = 0).
.param vcm=<<vcm_v>> iref=<<iref_a>> tr=<<t_ramp_s>>
<<seed_line>>
VDD VDD 0 pwl(0 0 {tr} {vdd})
VDDB VDDB 0 pwl(0 0 {tr} {vdd})
* PBIAS reference: the mirror's finger x <<ref_ng>> (ref_fingers x reference_scale) at reference_scale x I_ref (DR-24)
VRR REFR 0 <<ref_pwl>>
BIB PBIAS 0 I = {<<reference_scale>>*iref}*v(refr)*tanh(v(pbias)/<<v_comp_v>>)
XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>> mm_ok=0
VCMS VCM 0 pwl(0 0 {tr} {vcm})
VIP INP VCM 0
VIN INN VCM 0
<<output_sources>>
<<track_source>>
<<nbias_source>>
XDUT VDD 0 INP INN OUTP OUTN VCM PBIAS <<nbias_port>> <<track_port>> ota
* tight tolerances (errors read to the microvolt); abstol 1e-14 A, not the op bench's 1e-16: with 1e-16 the
* transient stalls (timestep too small) while the reference is off and every current is a leakage
.options reltol=1e-6 abstol=1e-14 vntol=1e-10
.control
* 12 digits: the errors are read to the microvolt and below
set numdgt=12
* one thread: ngspice-45 built with OpenMP runs 2 unless told (OMP_NUM_THREADS does not take)
set num_threads=1
save v(vdd) v(xdut.g3) v(xdut.g3h) v(xdut.x) v(xdut.ncm) v(nbias) v(xdut.s1) v(pbias) v(outp) i(vdd) i(vddg) <<current_saves>>
tran <<step_s>> <<t_end_s>> uic
let n = length(time) - 1
let w = (time gt <<t_end_s>> - <<t_win_s>>)
let v_g3_v = v(xdut.g3)[n]
let v_g3h_v = v(xdut.g3h)[n]
let v_x_v = v(xdut.x)[n]
let v_ncm_v = v(xdut.ncm)[n]
let v_nbias_v = v(nbias)[n]
let v_s1_v = v(xdut.s1)[n]
let v_pbias_v = v(pbias)[n]
let v_outp_v = v(outp)[n]
let idd_a = -i(vdd)[n]
let idd_gen_a = -i(vddg)[n]
print v_g3_v v_g3h_v v_x_v v_ncm_v v_nbias_v v_s1_v v_pbias_v v_outp_v idd_a idd_gen_a
<<current_lets>>
* drift: each node's largest distance from its end value over the last <<t_win_s>> s
let drift_g3_v = vecmax(w*abs(v(xdut.g3) - v_g3_v))
let drift_g3h_v = vecmax(w*abs(v(xdut.g3h) - v_g3h_v))
let drift_x_v = vecmax(w*abs(v(xdut.x) - v_x_v))
let drift_ncm_v = vecmax(w*abs(v(xdut.ncm) - v_ncm_v))
let drift_nbias_v = vecmax(w*abs(v(nbias) - v_nbias_v))
print drift_g3_v drift_g3h_v drift_x_v drift_ncm_v drift_nbias_v
* how far X rose above S1 (M3 off, X towards the supply: the second state of DR-37) over the run
let x_above_s1_max_v = vecmax(v(xdut.x) - v(xdut.s1))
* and the least headroom of X under the supply once the supply is up (from <<t_ramp_s>> s on)
let x_below_vdd_min_v = vecmin(v(vdd) - v(xdut.x) + 10*(time lt <<t_ramp_s>>))
meas tran g3h_at_ramp_end find v(xdut.g3h) at=<<t_bias_s>>
let g3h_ramp_end_v = g3h_at_ramp_end
print x_above_s1_max_v x_below_vdd_min_v g3h_ramp_end_v
* TRACK time: after the supply's and the reference's end (<<t_bias_s>> s), the last time |V(G3H) - its end value|
* crosses each tolerance
let ea = abs(v(xdut.g3h) - v_g3h_v)*(time ge <<t_bias_s>>)
let ea_max_v = vecmax(ea)
if ea_max_v gt <<tol_gm_v>>
  meas tran t_gm_last when ea=<<tol_gm_v>> cross=LAST
  let t_track_s = t_gm_last - <<t_bias_s>>
else
  let t_track_s = 0
end
if ea_max_v gt <<tol_1mv_v>>
  meas tran t_1mv_last when ea=<<tol_1mv_v>> cross=LAST
  let t_track_1mv_s = t_1mv_last - <<t_bias_s>>
else
  let t_track_1mv_s = 0
end
print ea_max_v t_track_s t_track_1mv_s
<<draw_prints>>
<<wave_line>>
.endc
.end
