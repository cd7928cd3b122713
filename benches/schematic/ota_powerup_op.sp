* ota_powerup_op: the DC operating point of the power-up bench's circuit at its end values (the reference of ota_powerup.sp)
* The tool's schematic bench (jelly_gm/powerup.py; docs/ota.md section 12), not a signoff bench: powerup puts vdd,
* temperature, the corner's models and the netlist after this title and fills the <<...>> fields.
* The elements of ota_powerup.sp in the same order (so a mismatch seed draws the same devices), every source at its
* end value: supplies at vdd, VCM and the inputs at vcm, outputs: <<outputs_note>>, TRACK high, the bench's
* reference <<reference_scale>>*I_ref (times tanh(V(PBIAS)/<<v_comp_v>> V), 1 at this point); reference diode and
* generator out of the mismatch draw.
.param vcm=<<vcm_v>> iref=<<iref_a>>
<<seed_line>>
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
* PBIAS reference: the mirror's finger x <<ref_ng>> (ref_fingers x reference_scale) at reference_scale x I_ref (DR-24)
VRR REFR 0 1
BIB PBIAS 0 I = {<<reference_scale>>*iref}*v(refr)*tanh(v(pbias)/<<v_comp_v>>)
XR PBIAS PBIAS VDDB VDDB sg13_hv_pmos w=<<ref_w>> l=<<ref_l>> ng=<<ref_ng>> mm_ok=0
VCMS VCM 0 {vcm}
VIP INP VCM 0
VIN INN VCM 0
<<output_sources>>
<<track_source>>
<<nbias_source>>
XDUT VDD 0 INP INN OUTP OUTN VCM PBIAS <<nbias_port>> <<track_port>> ota
* a start for the solver near another state, where the probe asks for one (none on the plain op)
<<nodeset_line>>
* tight tolerances (errors read to the microvolt); abstol 1e-14 A, not the op bench's 1e-16: with 1e-16 the
* transient stalls (timestep too small) while the reference is off and every current is a leakage
.options reltol=1e-6 abstol=1e-14 vntol=1e-10
.control
* 12 digits: the errors are read to the microvolt and below
set numdgt=12
* one thread: ngspice-45 built with OpenMP runs 2 unless told (OMP_NUM_THREADS does not take)
set num_threads=1
op
let v_g3_v = v(xdut.g3)
let v_g3h_v = v(xdut.g3h)
let v_x_v = v(xdut.x)
let v_ncm_v = v(xdut.ncm)
let v_nbias_v = v(nbias)
let v_s1_v = v(xdut.s1)
let v_pbias_v = v(pbias)
let v_outp_v = v(outp)
let idd_a = -i(vdd)
let idd_gen_a = -i(vddg)
print v_g3_v v_g3h_v v_x_v v_ncm_v v_nbias_v v_s1_v v_pbias_v v_outp_v idd_a idd_gen_a
<<current_lets>>
<<draw_prints>>
.endc
.end
