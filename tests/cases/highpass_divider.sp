* highpass_divider: the AC coupling's capacitive divider, C_ac = {c_ac_f} F into C_in = {c_in_f} F, ideal capacitors, AC at 200 kHz (jelly_gm/highpass.py, eq. 5); rshunt only gives the floating node a DC path (1e18 ohm against 0.64 Mohm of the capacitors at 200 kHz)
V1 in 0 dc 0 ac 1
CAC in mid {c_ac_f}
CIN mid 0 {c_in_f}
.option rshunt=1e18
.control
ac lin 1 200k 200k
let gain = vm(mid)
let gain_phase_deg = 180/pi*vp(mid)
print gain gain_phase_deg
.endc
.end
