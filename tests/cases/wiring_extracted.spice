* a hand-written extracted-style cell for tests/test_wiring.py (own case)
.subckt ota VDD VSS INP INN OUTP OUTN VCM VBN
X1 s1 INP OUTN VDD sg13_hv_pmos w=15u l=1u
X2 s2 INN OUTP VDD sg13_hv_pmos w=15u l=1u
Cw0 VDD s1 1e-15
Cw1 s1 VDD 2f
Cw2 S2 pref 3e-15
Cw3 s1 ncm 0.5e-15
Cw4 VBN s1 0.25e-15
Cw5 INP s1 4e-15
Cw6 INN s1 1e-16
Cw7 s1 s2 1.5e-15
Cw8 INP INN 9e-15
.ends ota
