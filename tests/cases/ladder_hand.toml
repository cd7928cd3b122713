# Hand values for tests/test_ladder.py (jelly-gm: architecture, §2.2, §2.6, §7;
# design review DR-15, DR-18). Units in the key names.

[design]
gm_s = 6.9e-6          # first OTA's Gm (architecture §2.3)
fc_hz = 1.1e6          # cutoff from the data rate (architecture §2.1)

# d ln fc / d ln x of the doubly terminated third-order Butterworth ladder with equal gm
# (architecture §2.6, DR-18); C1 and C3 enter like the terminations, C2 like L2.
[sensitivity]
Gin = 0.0
Gt1 = -0.16666666666666666
G12 = 0.3333333333333333
G21 = 0.3333333333333333
G23 = 0.3333333333333333
G32 = 0.3333333333333333
Gt3 = -0.16666666666666666
C1 = -0.16666666666666666
C2 = -0.6666666666666666
C3 = -0.16666666666666666
tol = 0.01             # brief's tolerance
sum_tol = 1e-6         # sums are exact by scaling (fc ∝ Gm/C)

# Cutoff shift with a pole fp in every OTA's Gm (DR-15): +8.5 % at 20·fc, +16.7 % at 10·fc.
[pole_shift]
fp_over_fc = [10.0, 20.0]
shift = [0.167, 0.085]
tol = 0.002            # absolute, a fraction

# Single RC noise: one node, conductance G (xi = 1, no flicker), C; band 0.001·fc…1000·fc;
# v² = kT/C · (2/π)·(atan(1000) − atan(0.001)).
[rc_noise]
g_s = 6.9e-6
c_f = 1.0e-12
temp_k = [300.0, 358.0]
tol = 0.01
