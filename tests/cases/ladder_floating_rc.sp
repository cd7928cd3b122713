* ladder_floating_rc: the differential convention of jelly_gm/ladder.py held against a two-sided circuit: one resistor R = {r_ohm} ohm between the sides P and N, {c_f} F from each side to ground; noise of v(p,n) from 1 Hz to 1 THz (docs/models.md section 3.6)
VIN IN 0 dc 0 ac 1
RIN IN P 1e18
R1 P N {r_ohm}
CP P 0 {c_f}
CN N 0 {c_f}
.control
noise v(p,n) vin dec 50 1 1e12
setplot noise2
let vn2_v2 = onoise_total^2
print vn2_v2
.endc
.end
