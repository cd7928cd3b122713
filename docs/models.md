# Design models of the channel filter

The equations jelly-gm sizes the channel filter with (*jelly-gm: architecture*, §2.1–§2.6 and
§3; *Design review of the channel filter plan*, DR-2, DR-5, DR-8…DR-11, DR-15…DR-24), each
read from the gm/ID tables of docs/tables.md (run T1) and each held against a hand value or a
second simulation by a test. The optimiser of the next issue uses them. Modules:
jelly_gm/filters.py, ladder.py, ota.py (its second part), highpass.py, calibration.py; the
command `jelly-gm` (cutoff, spread).

## 1. Runs

| run | what | when (UTC, 2026-12-21) |
|---|---|---|
| T1 | `make tables`: the ten gm/ID tables (docs/tables.md) | 21:10 |
| R4 | `signoff run signoff/channel_filter.toml` with the benches' VBN diode at 100× its area (docs/ota.md §7.1); its mismatch figures in docs/ota.md §7.1 | 22:25:50–22:27:54 |
| R5 | the same on the layout with the ptap strip for latch-up (docs/ota.md §7.2); figures in docs/ota_results.md | 04:19:42–04:20:41 on 2026-12-24 |
| M1 | `python3 -m pytest -q -s -rxX tests/test_filters.py tests/test_highpass.py tests/test_ladder.py tests/test_ota_model.py tests/test_ota_spread.py tests/test_calibration.py`, with `python3 -m jelly_gm.ladder`, `python3 -m jelly_gm.calibration`, `jelly-gm cutoff --rate R` (R = 0.5, 1, 2 Mb/s) and `jelly-gm spread --bench-reference`, on T1's tables | see §8 |

Every figure below is a line printed by M1 unless it names another run; R3 is the extracted
run of docs/ota.md §7, whose corner figures R4 and R5 repeat to the printed digits.

## 2. Cutoff from the data rate (jelly_gm/filters.py; architecture §2.1)

### 2.1 Rule
Manchester coding (*An Energy Efficient RF Transceiver for Wireless Microsensor Networks*,
§2.2.4) sends a bit as two chips of opposite sign, chip time T_c = 1/(2R). The channel
filter is the third-order Butterworth low-pass

    H(s) = 1 / ((s + 1)(s² + s + 1)),   s = p / (2π f_c).

f_c is the lowest cutoff at which the worst-case eye of a fixed sequence (400 bits,
numpy default_rng(20261221); bit 1 → chips (−1, +1), bit 0 → (+1, −1)) is ≥ 90 % of the
chip swing (2).

### 2.2 Eye
The filter (scipy.signal.butter, analog) is made discrete with a zero-order hold at
P = 128 steps a chip. The chips are constant over a chip, so the response is exact at
every step. Chip k is read at k·T_c + d_j, with d_j = (round(τ_g/Δ) + j)·Δ, Δ = T_c/P,
j = 0 … P − 1, where τ_g = 2/(2π f_c) is the group delay at DC. The eye at each d_j is

    eye(d_j) = (min y over the +1 chips − max y over the −1 chips) / 2,

leaving out the first max(20, 20/(2π f_c T_c)) chips (the start-up transient, e^−10 of the
slow pair's envelope). The eye at f_c is the largest eye(d_j).

### 2.3 Search
eye(f_c) is scanned at 80 geometric points from 0.3·R to 4·R, 3.33 % apart. scipy's brentq
then finds the root inside the first scan step whose upper end holds eye ≥ 0.9. The eye
is not monotonic in f_c. At 1 Mb/s it rises to 0.991 at 1.11 MHz, dips to 0.969 at
1.36 MHz (the Butterworth overshoot), and reaches 1.005 by 1.9 MHz. So the search looks
for the lowest crossing, and the result records `monotonic` (false here) and `holds_above`
(true: the eye stays ≥ 0.9 at every scan point above the crossing). The root is the
lowest one only if the eye crosses once inside that 3.33 % step.

### 2.4 Figures (`jelly-gm cutoff --rate R`, jelly_gm.filters.cutoff)

| R | f_c | f_c / R | eye at f_c |
|---|---|---|---|
| 0.5 Mb/s | 494.404 kHz | 0.988808 | 0.900000 |
| 1 Mb/s | 988.808 kHz | 0.988808 | 0.900000 |
| 2 Mb/s | 1.977617 MHz | 0.988808 | 0.900000 |

At 1 Mb/s the eye is 0.9152 at 1.0 MHz and 0.9836 at 1.2 MHz. The plan's first run
(architecture §2.1: about 1.1 MHz, eye 60 % at 1.0 MHz, 98 % at 1.2 MHz) is not the
rule's figure. A scratch run of `eye_from_response` reading at a fixed delay of one chip,
with no phase search, gives 0.622 at 1.0 MHz and 0.982 at 1.2 MHz: the plan's numbers
fit that reading. With the phase search, the best delay is 1.23 chips at 1.0 MHz and
0.99 chips at 1.2 MHz.

## 3. The gm-C ladder (jelly_gm/ladder.py)

The third-order Butterworth low-pass of `channel_filter` as a state-space model: element
values, cutoff, its sensitivities, the cutoff shift from an OTA pole or phase, and the
noise of the row input_noise (*jelly-gm: architecture*, §2.2, §2.6, §3, §7; *Design review
of the channel filter plan*, DR-5, DR-8, DR-9, DR-15, DR-18). Tests: tests/test_ladder.py,
hand values in tests/cases/ladder_hand.toml. Figures below are
lines printed by run M1 (§1): `python3 -m jelly_gm.ladder` (report_lines()) and the tests.

### 3.1 Prototype, mapping and conventions

Doubly terminated prototype Rs = RL = 1, C1 = 1, L2 = 2, C3 = 1. With every integrator at
gm and ω_c = 2π·fc:

    (1)  C1 = C3 = gm/ω_c,   C2 = 2·gm/ω_c,   Gin = 2·gm (two OTA units, 0 dB passband)

Every capacitance is **per side to ground**: a node's differential voltage v_d obeys
(i_outp − i_outn) = C·dv_d/dt. A floating capacitor between the sides counts twice. Gm is
differential, Gm = (i_outp − i_outn)/v_id, as in the OTA benches. At gm = 6.9 µS and
fc = 1.1 MHz, (1) gives C1 = C3 = 0.9983 pF and C2 = 1.9967 pF.

| OTA | Gin | Gt1 | G12 | G21 | G23 | G32 | Gt3 |
|---|---|---|---|---|---|---|---|---|---|
| reads → drives (OTA_NODES) | in → 1 | 1 → 1 | 2 → 1 | 1 → 2 | 3 → 2 | 2 → 3 | 3 → 3 |
| sign in (2) (OTA_SIGNS) | + | − | − | + | − | + | − |
| units (OTA_UNITS) | 2 | 1 | 1 | 1 | 1 | 1 | 1 |

So node 1 carries 2 OTA inputs and 4 output units, nodes 2 and 3 2 inputs and 2 outputs
each (node_ota_cap_f). The MIM a node needs is its capacitance less its OTAs' and its
wiring's (mim_caps_f); where that leaves ≤ 0 the function fails and names the node.

### 3.2 State space

    (2)  C1·v1' = Gin·vin − Gt1·v1 − G12·v2
         C2·v2' = G21·v1 − G23·v3
         C3·v3' = G32·v2 − Gt3·v3,            output v3

    (3)  H(0) = Gin / (Gt1·G23/G21 + G12·Gt3/G32)

A Gm with a pole, Gm/(1 + jf/f_p), adds one state, the OTA's output current
i_k' = 2π·f_p·(Gm·v_in − i_k). A complex Gm (a fixed phase at all frequencies) gives a
complex A. fc is the lowest frequency at which |H| = |H(0)|/√2: a 40-point-a-decade scan
brackets the first crossing and brentq solves it on ln f to 1e-14. The stability check
(eigenvalues of A) runs first. A negative or zero Gm is refused, naming the OTA. That is
the decision for a swapped sign such as G12 → −G12: such a ladder has a pole at the origin
(in the normalised ladder the eigenvalues are 0 and a double −1), so it is not a Butterworth.

### 3.3 Cutoff sensitivities

s_x = d ln fc / d ln x by central differences, x·e^{±h}, h = 1e-4 (SENS_STEP). Because
fc ∝ Gm/C, Σs over the Gm = 1 and Σs over the C = −1 at any design point without OTA poles
(with a pole at 41 MHz on every OTA, Σs over the Gm is 1.044). Gin only scales
the gain, so s = 0.

| x | Gin | Gt1, Gt3 | G12, G21, G23, G32 | C1, C3 | C2 | Σ Gm | Σ C | √Σs²(Gm) |
|---|---|---|---|---|---|---|---|---|---|---|
| hand (DR-18) | 0 | −1/6 | +1/3 | −1/6 | −2/3 | 1 | −1 | 0.71 |
| model | 0 | −0.166667 | +0.333333 | −0.166667 | −0.666667 | 1 + 5.5e-10 | −1 − 2.7e-10 | 0.7071 |

The greatest difference from the hand values is 4.7e-10. Across h = 1e-3, 1e-4 and 1e-5
the results spread by at most 4.6e-8 (gate 1e-4). At an unequal point (Gm ×0.93…1.12,
C ×0.97…1.05) the sums still hold to 3.3e-10.

### 3.4 Cutoff shift from an OTA pole or phase

Every OTA's Gm gets a pole at f_p. fc rises (sign +): the lag removes damping from the
loops. Gin's pole lies outside the loops and lowers fc a little (alone, < 0).

| f_p / fc | model, all 7 | model, Gin without pole | read from transfer() on a grid | 1.7·fc/f_p | DR-15 |
|---|---|---|---|---|---|---|---|
| 10 | +16.637 % | +16.998 % | +16.637 % | +17.0 % | +16.7 % |
| 20 | +8.469 % | +8.558 % | +8.469 % | +8.5 % | +8.5 % |
| 90 | +1.863 % | +1.867 % | +1.863 % | +1.89 % | — |

Below about 3·fc the rule breaks down: f_p = 3·fc gives +32.4 % (largest pole Q 2.7), and the
shift is not monotonic (+28.5 % at 5·fc). Below f_p = 2.20·fc a pole's Q passes 5 (Q_MAX) and the
model refuses the ladder as near oscillation; below 1.5·fc it oscillates (check_stable, which
fc_3db_hz and every shift run first). An excess phase φ of the Gm at fc is turned into
the one pole that has that phase at the ladder's own fc, f_p = fc/tan(−φ):

    (4)  Δfc/fc ≈ −0.0291·φ/deg   (φ = −0.01° … −1°; 1.7·tan|φ| gives −0.0297)

φ = −0.16° on every OTA gives +0.466 %. Only a lag (−90° < φ ≤ 0) is modelled; a lead is
refused.

### 3.5 One side of a capacitor halved (DR-5)

With the CMFB holding the common mode, the two sides of a node move in opposite
directions. The node then acts as the mean of its sides: C_eff = C − (1 − factor)·C_mim/2
(one_side_scaled_c_f). With every node's capacitance MIM and one side halved, the model
gives Δfc = +20.13 % for C2 and +3.60 % for C1 or C3. Read with the sensitivities, (0.75)^(−1/6) would
give +4.9 % for C1 or C3; the full model gives less because the shape changes.

### 3.6 Noise

OTA k injects a differential output current into its output node:

    (5)  S_i,k(f) = 4·k·T·ξ_k·Gm_k·(1 + f_k,k/f)      [A²/Hz, one-sided]

S_v3(f) = Σ_k |Z_3,node(k)(j2πf)|²·S_i,k(f). It is integrated over 1 kHz–20 MHz on a log
grid (Simpson, 200 points a decade):

    (6)  v_n,in = √(∫ S_v3 df) / (g_ac·|H(200 kHz)|),   g_ac = C_ac/(C_ac + C_in) ≤ 1

With equal gm and equal ξ, over all frequencies, v3² = (17/6)·ξ·kT/C1. The sum is 4 units
on node 1 at kT/(6·C1) each (|Z31|² = |H|²/(4gm²) and ∫df/(1 + (f/fc)⁶) = π·fc/3), 2 on
node 2 at kT/(4·C1) each (Z32 = 1/(2(s² + s + 1)), normalised) and 2 on node 3 at
5kT/(6·C1) each (the passive prototype's nodes 1 and 3 together give kT/C3). Per OTA, the
shares in band are Gin 12.0 %, Gt1 6.0 %, G12 6.0 %, G21 9.0 %, G23 9.0 %, G32 29.0 % and
Gt3 29.0 %.

Design case (architecture §7): gm = 6.9 µS, fc = 1.1 MHz, ξ = 2, no flicker, T = 358 K,
C per (1) ×1.1 (C1 = 1.0982 pF):

| figure | value |
|---|---|
| \|H(200 kHz)\| | 0.999968 |
| output noise, 1 kHz–20 MHz | 157.86 µVrms = 2.768·ξ·kT/C1 |
| input-referred, g_ac = 1 | 157.87 µVrms |
| input-referred, g_ac = 0.8 | 197.33 µVrms |
| input-referred with f_k = 10 kHz on every OTA | 160.62 µVrms |
| plan's rule 5.5·ξ·kT/C1 | 222.51 µVrms |

**The rule is 1.99× the model's mean square.** It matches if ξ counts per side, i.e. each
output's current PSD is 4kTξGm and the differential PSD is 8kTξGm. Under (5), ξ is defined
on the differential current. The OTA model must hand over ξ in that definition, or the
noise is off by √2 in rms.

### 3.7 Tests (tests/test_ladder.py)

| test | figure obtained | gate |
|---|---|---|
| Butterworth magnitude at 0.3, 1, 2.5·fc | max error 4.4e-16 | 1e-6 |
| fc of the mapping against the design fc | relative 2.2e-16 | 1e-9 |
| sensitivities against hand values | max 4.7e-10 | 0.01 |
| Σs Gm − 1, Σs C + 1 | 5.5e-10, −2.7e-10 | 1e-6 |
| step independence (1e-3…1e-5) | 4.6e-8 | 1e-4 |
| state space against a nodal solve (unequal, poles, complex) | — | rel 1e-10 |
| RC noise, 0.001…1000·fc, 300 K | 64.32 µVrms, ratio − 1 = −1.2e-13 | 1 % |
| RC noise, 358 K | 70.26 µVrms, ratio − 1 = −1.2e-13 | 1 % |
| two-sided circuit: R = 289.9 kΩ between the sides, 1 pF per side (G = 2/R, ξ = 2), against ngspice .noise of v(p,n) (tests/cases/ladder_floating_rc.sp) and 2kT/C | model 8.2880e-9 V², ngspice 8.2873e-9 V², 2kT/C 8.2880e-9 V² | 1 %, 2 % |
| a phase lead or a bool Gm | refused | — |
| ladder noise 1e-4…1e4·fc against Lyapunov, 300 and 358 K | −9.0e-5 | 1e-3 |
| Lyapunov against 17/6·ξ·kT/C1 | rel < 1e-14 | 1e-9 |
| pole shift against the −3 dB point read from transfer() | \|Δ\| ≤ 6.3e-10 | 2e-5 |
| pole shift against DR-15 (10·fc, 20·fc) | 16.637 %, 8.469 % | ±0.2 % abs |
| pole shift against 1.7·fc/f_p | rel −2.1 %, −0.4 %, −1.4 % | 3 % |
| G12 → −G12 | refused (ValueError naming G12) | — |
| f_p = 0.5·fc; 1.51, 2.0, 2.19·fc | flagged unstable; refused as near oscillation (Q > 5) | — |
| garbled Gm, C, f_p, g_ac, ξ, f_k, T, band | ValueError with the quantity named | — |

### 3.8 Limits of the model

- The noise of an OTA with a Gm pole is injected white at its output node, after the pole.
- Phase lead is not modelled.
- A halved side is reduced to the mean of the two sides (ideal CMFB); CM–DM coupling is
  not modelled.
- The load of the next stage on node 3 must come in through c_wire_f.
## 4. The OTA read from the gm/ID tables (jelly_gm/ota.py)

The trimmed OTA of docs/ota.md (§2–§3), modelled from the gm/ID tables of build/tables/ (run
T1, docs/tables.md) for any sizes in a cells/ota.json-shaped dict and any corner of the
specification (jelly-gm: architecture, §2.3 "Figures the tool uses" and §2.5; design review
DR-11, DR-15, DR-16, DR-17). Code: jelly_gm/ota.py, second part. Tests: tests/test_ota_model.py,
decks tests/cases/ota_model_noise.sp (.noise) and tests/cases/ota_model_junction.sp (.op). Every
figure below is a line printed by run M1 (§1; four ngspice runs of this section: benches/ota_gm.sp,
benches/ota_phase.sp and the two decks, tt, schematic netlist build/netlist/ota.spice). R3 is the
extracted signoff run of docs/ota.md §7; R4 and R5 (§1) repeat its corner figures to the printed digits, and
docs/ota_results.md holds R5's.

### 4.1 Reading the tables

A device is read from its table at its own L, VDS, VSB and VGS with the look-up's
interpolation (docs/tables.md §4): the cubic through the 4 × 4 × 4 grid points around (log L,
VDS, VSB), on the logarithm where the quantity is positive there, then the cubic through the
four nearest VGS points, both as Lagrange weights (the cubic spline through four points), the
same as `lookup`'s since the speed change (docs/sizing.md §6, run V1; tests/test_speed.py:
within 1e-9 of the c096c03 reading of the device, whose curves scipy's iterative spline solve
had put within 0.2 % of `lookup`'s); a point reads only the four VGS columns it uses. Lengths above the tables' 10 µm, up to 2 × 10 µm, are
read as a long channel: the table's device at L_max with width W·L_max/L (same W/L, so the
same I_D, g_m and white noise; g_ds is the L_max device's, read high by about L/L_max), its gate
capacitance × L/L_max (overlaps included, so they are read high) and its flicker density
× (L_max/L)³ per µm of W (S_fl ∝ g_m²/(WL)). The cell's loads (20 µm) need this, and they lie
outside the kit's valid model range (L ≤ 10 µm, §9); 50 µm or 20.00002 µm fails naming the
axis `l`, as does 0.3 µm.

### 4.2 Operating point

With the bench's bias (VBN from the kit diode of vbn_ref_fingers DAC units at vbn_ref_fingers·I_u;
inputs and outputs at V_CM = 1.4 V): the DAC groups on VBN at V_DS = V_PREF (a switched group's
source at I_group/G_sw), their sum into the diode MR (fixed point on V_PREF), the tails MT1,
MT2, MC1, MC2 at MR's V_SG and their own V_SD, then V_S of the pair from

    (1)  W_1 · I_D/W (V_SG = V_S − V_CM, V_SD = V_S − V_CM, V_SB = V_DD − V_S) = I_MT1(V_DD − V_S)

and the CMFB pairs at balance into ML3 (fixed point on V_NCM), the loads at V_NCM, V_DS = V_CM.
`operating_point(params, corner, code)` returns, per device (M1, M2, M3, MT1, MT2, MR, MC1, MC2,
MCA1…MCB2, ML1, ML2, ML3, MD0…MD5, MS1…MS5, XB): id_a, w_m, l_m, l_table_m, vgs_v, vds_v,
vsb_v, gm_id_per_v, n, ef, gm_s, gmb_s, gds_s, cgs_f, cgd_f, cgg_f, sid_a2_hz, sfl_a2_hz; M3
adds if_a (its forward current), g3_s = dI_F/dV_S and c_side_f. At tt, code 16: V_S = 2.3517 V,
I_M1 = 980.8 nA, gm/ID of M1 25.97 V⁻¹ (n = 1.373 at V_SB = 0.948 V), of MT1 6.22 V⁻¹, of ML1
5.88 V⁻¹; I_dac = 490.4 nA, 2.2 % above 40·I_u because the DAC units sit at V_DS = V_PREF =
2.347 V and the reference diode at 0.549 V.

### 4.3 Large-signal pair and Gm(code) (DR-16)

Each pair device saturated, I_k = W_k·I_D/W(V_SG = V_Sk − V_Gk, V_SD = V_Sk − V_CM, V_SB = V_DD −
V_Sk) from a bicubic spline of ln I_D/W over (V_S, V_SG) on a 5 mV grid of V_S; M3 between the
sources as the difference of its forward and reverse currents,

    (2)  I_3 = I_F(V_S1) − I_F(V_S2),   I_F(V_S) = W_3 · I_D/W(V_SG = V_S − V_CM, V_SD = V_S − V_CM, V_SB = V_DD − V_S)

(exact for a long channel; it leaves out M3's drain-voltage terms around V_DS = 0 and reads
I_F with the channel-length modulation of a device saturated at V_SD = V_S − V_CM), tails
I_t − g_t(V_S − V_S0). Newton's method solves V_S1, V_S2 at every input point at once, and

    (3)  G_m = [i_d(+h) − i_d(−h)] / 2h,   i_d = i_outp − i_outn = I_2 − I_1,   h = 1 mV

(truncation (h/(2N·n·U_T))²/6 < 10⁻⁴). The nodal analysis of §4.5 gives the same G_m within
0.07 %. d ln G_m/d ln I_tail at tt: 0.946 (code 0), 0.922 (16), 0.904 (31); its mean over 16…31
times ln(55/40) gives ln(G_m31/G_m16) within 3 % (test).

### 4.4 Distortion (DR-11)

HD_k from one period of i_d for v_id = V_pk sin ωt (256 points, FFT), THD over the 2nd–5th. The
closed-form check ties the two sources (no M3): i_d = I_tail·tanh(v_id/(2nU_T)) gives

    (4)  HD3 = (a²/12)(1 − a²/4 + O(a⁴)),   a = V_pk/(2n·U_T)

with n the tables' slope factor at the bias; at 20 nA and V_pk = 10 mV, a = 0.142 and the
neglected term is 0.5 %.

### 4.5 Source-node analysis

KCL at S1 and S2 with outputs held and the gates at AC ground but the driven input:

    (5)  Y11 = g_ms1 + g_t1 + g_3 + jω(C_gs1 + C_3 + C_gd,t1 + C_s1) + jωC_12,   Y12 = −(g_3 + jωC_12)

g_ms = g_m + g_mb + g_ds of the pair device, g_3 = dI_F/dV_S, C_3 half M3's C_gs + C_gd at
V_SD = 50 mV, C_s1 the junctions and wiring; the input drives S1 through g_m1 + jωC_gs1, and
C_gd of a pair device carries jωC_gd·v_g into its held drain. A current i_k through a device
(M1 S1→OUTN, M3 S1→S2, MT1 VDD→S1, ML1 OUTP→VSS, …) reaches i_d by H_k; at tt, code 16:
H_M1 = −0.273 = −1/N, H_M3 = 1.455 = 2g_ms/(g_ms + 2g_3), H_MT1 = −0.727, H_ML1 = −1, and a
threshold step of a pair device is referred to the input 1:1.

Noise: S_id = Σ|H_k|²(sid_k + sfl_k/f^EF), ξ = S_id/(4kT·G_m) at the corner's T; M3's channel
at V_DS = 0 gives 4kT·g_3 (in weak inversion 2q(I_F + I_R), twice its saturated density) and no
flicker; the common-mode sources (MR, the DAC, ML3, the CMFB, the bench's diode) leave i_d.
Offset: σ_I,k² = (g_m,k·A_VT/√(WL))² + I_k²[(A_β/√(WL))² + (3 nm/W)² + (3 nm/L)²] with the kit's
ngspice mismatch parameters of the hv MOS devices (A_VT 7 / 4.5 mV·µm, A_β 0.5 / 0.4 %·µm, NMOS /
PMOS), σ(v_os)² = Σ(H_k·σ_I,k)²/G_m² over the pair, tails and loads (M3 carries no current at
balance: no offset). Excess phase: φ = arg G_m(j2π·1.1 MHz), f_p = f/tan(−φ), and the ladder's
−3 dB point moves by 1.7·f_c/f_p (DR-15). The tables hold no junction capacitance; C_s1, C_s2
take it from the kit's JUNCAP2 parameters of sg13g2_hv_pmos_psp (bottom, STI and gate edge,
CJOR(1 + V_R/VBIR)^−P on AS, PS − W and W from the kit subcircuit's geometry, the corner's CJOR
factors; temperature terms left out).

### 4.6 Current (DR-17)

`supply_current_model_a` sums MR, MT1, MT2, MC1, MC2 of §4.2. `tail_for_gm_a` inverts §4.3 with
ideal tails of I_tail/2. For a fixed f_c the G_m a corner needs scales with its MIM (cap_carea of
the kit's cornerCAP.lib: ×1.1 wcs at ss_hot, ×0.9 bcs at ff_cold), I_DD = I_tail(1 + 2t + 2c)/(2t)
= 1.5·I_tail (t = 2, c = 1/2, eq. (4) of docs/ota.md).

### 4.7 Figures (run M1)

| figure | model | against | ratio − 1 or Δ | limit |
|---|---|---|---|---|
| G_m0/G_m16 − 1, G_m31/G_m16 − 1, tt | −37.73 %, +33.67 % | R3 −37.85, +33.80 % | +0.12, −0.13 pt | ±3 pt |
| the same, ss_hot | −38.01, +34.17 % | −38.12, +34.32 % | +0.11, −0.15 pt | ±3 pt |
| the same, ff_cold | −37.19, +32.79 % | −37.30, +32.82 % | +0.11, −0.03 pt | ±3 pt |
| the same, sf | −37.76, +33.70 % | −37.86, +33.82 % | +0.10, −0.12 pt | ±3 pt |
| the same, fs | −37.70, +33.62 % | −37.85, +33.77 % | +0.15, −0.15 pt | ±3 pt |
| G_m16, tt / ss_hot / ff_cold / sf / fs | 6.942 / 5.677 / 9.034 / 7.003 / 6.887 µS | R3 6.917 / 5.676 / 8.953 / 6.966 / 6.868 µS | +0.37 / +0.02 / +0.90 / +0.53 / +0.28 % | reported |
| G_m16, tt | 6.942 µS | schematic, benches/ota_gm.sp: 6.917 µS | +0.37 % | ±15 % |
| G_m0, G_m31, tt | 4.323, 9.280 µS | schematic 4.299, 9.255 µS | +0.57, +0.27 % | reported |
| THD (HD3), 115 mV pk, code 16, tt | −49.40 (−49.81) dB | R3 −49.52 dB; eq. (5) −42.8 dB | +0.12 dB | reported |
| the same, ss_hot | −48.62 (−48.72) dB | R3 −49.24 dB | +0.62 dB | reported |
| the same, ff_cold | −53.94 (−73.19; HD5 rules) dB | R3 −53.53 dB | −0.41 dB | reported |
| HD3, tied pair, 20 nA, 10 mV, tt | 1.6685·10⁻³ | a²/12 = 1.6775·10⁻³ (n 1.3625, a 0.1419) | −0.54 % | ±10 % |
| S_id at 100 kHz, tt, code 16 | 5.382·10⁻²⁵ A²/Hz (white 5.324·10⁻²⁵) | .noise, schematic: 5.331·10⁻²⁵ A²/Hz | +0.95 % | ±15 % |
| S_id at 1 kHz, tt | 1.268·10⁻²⁴ A²/Hz | .noise: 1.2535·10⁻²⁴ A²/Hz | +1.2 % | reported |
| ξ white, tt / ss_hot / ff_cold / sf / fs | 4.62 / 4.90 / 4.28 / 4.58 / 4.66 | plan §2.3 "ξ ≈ 2" | — | reported |
| ξ at 1 kHz, same order | 11.01 / 11.43 / 10.41 / 10.92 / 11.09 | — | — | reported |
| flicker corner of the OTA, same order | 1355 / 1308 / 1399 / 1356 / 1353 Hz | — | — | reported |
| white shares, tt: pair, M3, tails, loads | 8.6, 42.9, 19.4, 29.1 % | — | — | reported |
| σ(v_os), tt, code 16 | 1.209 mV (pair 0.427, tails 0.328, loads 0.664 mV each) | R3, 40 samples: 1.07 mV (−3.04 … +3.40 mV at ∓3σ) | +13 % | ±25 % |
| junctions at S1, S2, tt | 25.18, 28.06 fF | ngspice op (cjs, cjd): 25.34, 28.25 fF | −0.6, −0.7 % | ±5 % |
| phase of G_m at 1.1 MHz, tt | −1.538° (f_p 41.0 MHz, shift 4.56 %) | schematic, benches/ota_phase.sp: −1.291° | +19 % | sign, ±30 % |
| the same without junctions | −2.127° | schematic −1.291° | +65 % | not used |
| the same with R3's S1/S2 wiring (22.5, 24.5 fF to ground, 1.9 fF between) | −0.93° | R3 extracted −0.158° | — | reported |
| phase, ss_hot / ff_cold / sf / fs (schematic cell) | −1.637 / −1.423 / −1.577 / −1.504° (f_p 38.5 / 44.3 / 39.9 / 41.9 MHz) | — | — | reported |
| I_DD at codes 0, 16, 31, tt | 1.772, 2.942, 4.043 µA | R3 1.788, 2.967, 4.075 µA | −0.9, −0.8, −0.8 % | ±5 % |
| the same, ss_hot / ff_cold | 2.918 / 2.981 µA at 16 | R3 2.933 / 3.025 µA | −0.5 / −1.5 % | ±5 % |
| tail current for f_c fixed, ss_hot / tt | ×1.367 (2.681 against 1.962 µA; I_DD 4.022 against 2.943 µA) | DR-17: ≈ 1.36× | — | > 1.1 × 358.15/300.15 |
| the same, ff_cold / sf / fs | ×0.677 / 0.990 / 1.009 | — | — | reported |

### 4.8 What the model leaves out

- The tables hold no junction or intrinsic source–bulk capacitance; the junctions come from the
  kit's JUNCAP2 parameters (§4.5), the intrinsic C_sb of the pair (PSP: 9.5 fF at M1) is left
  out, which leaves the phase 19 % above the schematic's.
- The extracted cell's phase (R3 −0.16°) is not predicted: its S1/S2 wiring put to ground
  gives −0.93°; the wiring must be split by the net it couples to.
- The loads at 20 µm lie beyond the tables' 10 µm and are read as long channels (§4.1).
- The tables carry no narrow-width effect (docs/tables.md §5.4): the 1 µm fingers of the DAC,
  the loads and the bench's diode share it, so their current ratios hold and VBN, V_NCM do not.
- The switches' V_GS is clipped to the tables' 3.3 V at ff_cold (V_DD 3.6 V); their drop is
  0.3 mV.
- The large-signal model is static: HD and G_m(code) hold where the source poles (≥ 38 MHz)
  lie far above the signal.

### 4.9 Gm spread under mismatch (DR-18, DR-19, DR-24)

The kit's ngspice mismatch parameters of the hv MOS devices draw, for every device instance,
a threshold shift of σ = A_VT/√(WL) (sg13g2_hv_nmos_delvto_mm 7 mV·µm,
sg13g2_hv_pmos_delvto_mm 4.5 mV·µm), a mobility factor of σ = A_β/√(WL) (0.5 and 0.4 %·µm)
and W and L each with 3 nm; W is the instance's total width. At fixed terminal voltages a
device's current then moves by

    (4.9.1)  d ln I = −(gm/ID)·dV_T + d ln β,   σ_β² = A_β²/(WL) + (3 nm/L)² + (3 nm/W)²

and Gm = (I_tail/2)(gm/ID)/N (docs/ota.md eq. 2) by the terms below (ota.gm_spread, printed by
`jelly-gm spread`):

    (4.9.2)  (a) M3 against the pair:   σ_a² = ((N−1)/N)²·[(gm/ID)_M3²·(σ_VT,M3² + σ_VT,M1²/2) + σ_β,M3² + σ_β,M1²/2]
    (4.9.3)  (b) the tail mirror:       σ_b² = S_I²·[(gm/ID)_T²·(σ_VT,MR² + σ_VT,MT²/2) + σ_β,MR² + σ_β,MT²/2]
    (4.9.4)  (c) the DAC units:         σ_c² = S_I²·Σ_g (u_g/N_on)²·[(gm/ID)_D²·σ_VT,g² + σ_β,g²]
    (4.9.5)  (e) a reference outside:   σ_e² = S_I²·[(gm/ID)_D²·σ_VT,ref² + σ_β,ref²]
    (4.9.6)  (d) node common mode:      d ln Gm/dV_CM = (N−1)/N·(gm/ID)_M3

(N − 1)/N = 1/(1 + 2ρ) = 0.727 for ρ = 0.1875. (a): ρ is the ratio of M3's forward current to
the pair's at the sources, I_F(M3)/I_M1 of the operating point (equal to the W/L ratio of
docs/ota.md eq. 1 where M3 and the pair share one L); a threshold step of M3 moves ln ρ by (gm/ID)_M3·dV_T, and one of a
pair device moves the source (at its fixed current) and so M3's forward current by the same
slope; Gm is symmetric in M1 and M2, so each carries half the weight. (gm/ID)_M3 is that of
M3's forward current (operating_point's M3 record), at the pair's current density since both
have L = 1 µm. (b), (c), (e): these move I_tail, and Gm follows by the local slope
S_I = d ln Gm/d ln I_tail of §4.3 (0.922 at code 16, tt); the reference diode MR and the DAC
units drop out where one DAC and its diode serve every OTA (`shared_reference`, architecture
§2.5), and (e) is the benches' VBN diode, which moves every DAC unit
together and is common to every OTA in the block (DR-24): it is a figure of the bench, kept
out of the per-OTA spread. (d): an input CM error dV_CM against the degeneration gate's VCM
moves the sources by dV_CM/n and M3's forward current by n·(gm/ID) of that, the slope (4.9.6)
per volt, positive for this PMOS pair (a higher input CM turns M3 further on). The loads, the
CMFB and ML3 leave Gm alone while the outputs are held.

One OTA's output CM error under mismatch (ota.cmfb_cm_sigma_v), which sets the node-CM term
of §6: the CMFB pairs' offsets average to σ_VT of one CMFB device, and a current error of the
tails (ε_T), the CMFB tails (ε_C; the shared reference cancels) and the loads against ML3
(ε_L) is corrected by the two pairs' gm at I_dac/4 a device:

    (4.9.7)  dV_CM = v_off + 2·(ε_T − ε_C − ε_L)/(gm/ID)_CMFB

Terms for cells/ota.json at tt, code 16 (run M1, `jelly-gm spread --bench-reference`):

| term | devices | area a device | σ_VT | gm/ID | σ of Gm |
|---|---|---|---|---|---|---|---|
| (a) M3's threshold | M3 | 22.5 µm² | 0.949 mV | 25.97 V⁻¹ | 1.792 % |
| (a) the pair's threshold | M1, M2 | 120 µm² | 0.411 mV | 25.97 V⁻¹ (M3's) | 0.549 % |
| (a) β of M3 and the pair | M3, M1, M2 | — | — | — | 0.275 % |
| (b) the tails | MT1, MT2 | 80 µm² | 0.503 mV | 6.22 V⁻¹ | 0.208 % |
| (b) the tails' reference | MR | 40 µm² | 0.711 mV | 6.22 V⁻¹ | 0.419 % |
| (c) the DAC units, 40 on | MD0…MD4 | 8 µm² a unit | 2.47 mV a unit | 21.24 V⁻¹ | 0.767 % |
| (e) the benches' VBN diode (R4: 800 fingers) | XB | 6 400 µm² | 0.088 mV | 21.24 V⁻¹ (the DAC units', eq. 4.9.5) | 0.175 % |
| total, R4's bench | | | | | **2.104 %** |
| total with R3's 8-finger diode (64 µm²: term (e) 1.716 %) | | | | | 2.709 % |
| total without a bench reference | | | | | 2.096 % |
| total with one DAC and reference shared by every OTA (`--shared-reference`: no MR, DAC or bench term) | | | | | 1.905 % |

Against the extracted OTA's 40 samples (tests/test_ota_spread.py; limit 25 %):

| bench | model | signoff run | model/run − 1 |
|---|---|---|---|
| R5: R4's bench, the layout with the ptap strip (committed in docs/ota_results.md) | 2.104 % | 1.880 % | +11.9 % (test) |
| R4: reference at 100× area, the layout before the strip | 2.104 % | 2.315 % | −9.1 % (not a test: R4 is no longer committed) |
| R3: 8-finger reference | 2.709 % | 2.84 % | −4.6 % (not a test: R3 is no longer committed) |
| the deliberate test bug: M3's term dropped | 1.10 % | 1.880 % | −41 %: the comparison fails |

Over 40 samples a σ is itself uncertain by about ±11 % (1/√(2·39)). R4 and R5 are one cell and
bench whose extracted devices come in another order, so the kit's draws fall on other devices
(docs/ota.md §7.2); their 2.315 % and 1.880 % lie 19 % apart, and the model lies between them.
The model column is M1's. On the tables that `make tables` built on 2026-12-24 (the machine of
run R5), `python3 -m pytest -q -s tests/test_ota_spread.py` prints spread_total = 0.02122
(M3's term 0.01810), +12.9 % against R5, and 1.107 % with M3's term dropped (−41 %). Why the
model reads 0.9 % above M1's 2.104 % there is not known; it was not looked into. M3's term alone is 1.79 % of the 2.10 % (73 % of the variance): the spread is M3's. Against the DR-24
schematic runs quoted by the design review (2.53 % and 3.24 %, same 40 seeds, not re-run
here) the model's 2.10 % and 2.71 % lie 17 % and 16 % below.

Node-CM slope against a simulation: tests/cases/ota_node_cm.sp holds Gm at code 16 with the
input CM at VCM and 2 mV above and below it (schematic netlist, outputs at VCM), test
test_node_cm_slope_against_ngspice at tt (limit 25 %); ss_hot and ff_cold are scratch runs
of the same deck (2026-12-21, not tests):

| corner | model (4.9.6) | ngspice, +2 mV | ngspice, −2 mV | model/ngspice − 1 |
|---|---|---|---|---|
| tt | 18.89 V⁻¹ | 17.79 V⁻¹ | 17.52 V⁻¹ | +6.2 %, +7.8 % |
| ss_hot | 15.58 V⁻¹ | 14.74 V⁻¹ | 14.54 V⁻¹ | +5.7 %, +7.2 % |
| ff_cold | 24.22 V⁻¹ | 22.48 V⁻¹ | 22.11 V⁻¹ | +7.7 %, +9.5 % |

The sign holds: Gm rises with the input CM. σ of one OTA's output CM from (4.9.7):
2.70 mV at tt (the design review assumed 2.3 mV); with the sensitivities of §3.3 and the
drivers of each node (§6.3) that is 18.89 V⁻¹ × 2.70 mV × √(35/144) = 2.51 % σ of the cutoff
from the node-CM term alone.
## 5. AC-coupling high-pass (jelly_gm/highpass.py; architecture §2.4, §3; DR-8)

### 5.1 Corner

    f_hp = 1 / (2π R (C_ac + C_in))                                       (1)

C_in is the next stage's input capacitance on the node of R (H = sRC_ac/(1 + sR(C_ac + C_in)));
C_in = 0 for the thesis's examples. The thesis (*An Energy Efficient RF Transceiver for Wireless
Microsensor Networks*, §4.5) pairs 1 kHz and 1 pF with 1 GΩ, and 100 kHz with 10 MΩ. Eq. (1) gives
159.15 Hz and 15.915 kHz for those pairs. The text's figures are 1/(RC), without the 2π.

### 5.2 Pseudo-resistor
Thesis §4.5, Figure 4-10: four NMOS and four PMOS diodes in series, with the inner nodes
of the two stacks tied. The model has four levels in series. Each level is an NMOS diode
(gate and drain on the upper node) in parallel with a PMOS diode turned the other way.
The figure is not in the text copy, so that orientation is the model's reading of the
text. At zero bias:

    R_stack = 4 / (g_n + g_p) = (4/g_n) ∥ (4/g_p)                         (2)

A diode with its source at 0 and gate and drain at V gives, in the EKV weak-inversion
form,

    I = I_0 e^(V/(n U_T)) (1 − e^(−V/U_T)),   g = I_0 / U_T               (3)

The thesis's eq. 4.10 puts n in the reverse term and so gets n·φ_T/I_const. The ngspice
run of §5.6 agrees with U_T/I_0 (−4 %) and not with n·U_T/I_0.

### 5.3 I_0 from the tables
I_0 is the tables' stored drain current at VGS = 0 on the curve at the diode's L,
V_DS = 0.1 V and VSB (Table.curve, interpolated across L, VDS and VSB as the look-up does),
per µm of width times W:

    I_0 = I_D(VGS = 0, V_DS) / (1 − e^(−V_DS/U_T)),   V_DS = 0.1 V      (4)

At VGS = 0 the current lies below the tables' floor (10⁻¹¹ A at W = 10 µm), where the look-up
refuses a query: the floor marks where PSP's gm stops being the channel's, and only the
current is used here. A curve whose first four points are not positive and rising is
refused. The first form of eq. (4), written in this issue, extrapolated from the lowest VGS
the look-up accepts with the tables' slope factor n; against ngspice it read I_0 1.4× low at
tt (PSP's slope steepens below the floor: local n 1.46 at VGS = 0 against the fitted 1.338),
so it was replaced (§5.6).

### 5.4 Divider
The gain is A = C_ac/(C_ac + C_in). The noise and offset of what follows are referred to
the input ×(C_ac + C_in)/C_ac.

### 5.5 Stack at the five corners
W = 1 µm and L = 1 µm for every diode, VSB = 0, C_ac = 1 pF; highpass.stack_corners on the
tables of run T1, printed by test_stack_at_every_corner in run M1 (§1).

| corner | R NMOS diode | R PMOS diode | R_stack | f_hp |
|---|---|---|---|---|
| tt | 5.123 TΩ | 2.418 TΩ | 6.571 TΩ | 0.0242 Hz |
| ss_hot | 192.5 GΩ | 89.35 GΩ | 244.1 GΩ | 0.652 Hz |
| ff_cold | 1241 TΩ | 668.7 TΩ | 1738 TΩ | 91.6 µHz |
| sf | 9.009 TΩ | 1.399 TΩ | 4.845 TΩ | 0.0329 Hz |
| fs | 2.802 TΩ | 4.133 TΩ | 6.680 TΩ | 0.0238 Hz |

With the NMOS bodies at VSS and the stack near 1.6 V (VSB = 1.6 V for the NMOS diodes, tt) the
NMOS diode is 6.9·10¹⁸ Ω and the stack 9.67 TΩ, f_hp = 0.0165 Hz (a scratch call of
highpass.stack_r_ohm, not a test). The highpass_corner row (10–150 kHz) needs R ≈ 16 MΩ at
1 pF, 5 to 8 decades below these stacks (with C_in the corner falls further): the row stays unmet with this structure, as
architecture §2.4 expects. The tables' R at W = 1 µm is also 1.5× ngspice's (§5.6, the
narrow-width effect), which does not change that.

### 5.6 Tests and their figures

| test | figure | limit | result |
|---|---|---|---|
| closed-form step response, superposed, against the module at f_c (1 Mb/s) | eye 0.9000001 both; difference 4·10⁻¹⁴ | ≤ 0.01; ≥ 0.9 | pass |
| the same at 0.97·f_c | 0.8555 | < 0.9 | pass |
| the module at 0.99·f_c | 0.8857 | < 0.9 | pass |
| f_c/R at 0.5 and 2 Mb/s against 1 Mb/s | ratio 1.000000 | ±1 % | pass |
| thesis example 1 pF, 1 GΩ | 159.155 Hz | 159.15 Hz ± 0.5 % | pass |
| thesis example 1 pF, 10 MΩ | 15.9155 kHz | 15.915 kHz ± 0.5 % | pass |
| the corner with C_in, 0.25 pF on 1 pF and 1 pF on 0.25 pF | 159.155 Hz / 1.25 and × 4/5 | 10⁻⁴ | pass |
| divider by hand, 1 pF against 0.25 pF | 0.8, noise ×1.25 | exact | pass |
| divider, ngspice AC run at 200 kHz (ideal C) | 0.800000, 0° | 10⁻⁵ | pass |
| eq. (4) on synthetic tables, I_0 below and above the tables' floor | exact to 10⁻⁶ | 10⁻⁵ | pass |
| a table whose current at VGS = 0 is zero, negative or not rising | refused (HighpassError) | — | pass |
| eq. (3) against ngspice, I_0 from the same run (W = 1 µm / 10 µm) | 3.530/3.390 TΩ; 512.3/492.2 GΩ | 15 % | pass |
| table R of one NMOS diode, tt, W = L = 1 µm, against ngspice | 5.123 TΩ against 3.390 TΩ (×1.51) | 15 % | **miss** (xfail, strict) |
| the same at the tables' width W = 10 µm | 512.3 GΩ against 492.2 GΩ (+4.1 %) | 15 % | pass |

The miss at W = 1 µm is the narrow-width effect: the tables are of one 10 µm finger, and at
W = 1 µm the current per µm is about 1.5× the 10 µm finger's (docs/tables.md §5.4 found
+2.9 % at 5 µm and +7.7 % at 3 µm at its NMOS operating point; at VGS = 0 and 1 µm it is 1.5×). Before eq. (4) read the
stored current, the extrapolation with n gave 7.196 TΩ at W = 1 µm (×2.12) and 719.6 GΩ at
10 µm (×1.46): both cases failed, and the second case now passes with the model changed, not
the case.
## 6. Calibration: where the loop lands, and the cutoff under mismatch (jelly_gm/calibration.py)

What this models: the rounding SAR of jelly-gm: architecture, §2.6, on the trim DAC of §2.5, and the
post-calibration cutoff error of one filter under fixed-seed mismatch (design review DR-2, DR-18 to
DR-22). The ladder's sensitivities and topology are arguments; the hand values are the defaults
(`HAND_SENSITIVITIES`, `HAND_TOPOLOGY`, `HAND_UNITS`).

### 6.1 Gm(code) and the rounding edges

The shared 5-bit DAC sets every tail, I ∝ k0 + code. Gm(code) is 32 values a corner: ideal
Gm(c) = Gm(16)·(k0 + c)/(k0 + 16) (`gm_code_ideal_s`, k0 = 24 for the first OTA: step 1/(k0 + c),
4.17 % at code 0, 2.50 % at code 16, 1.85 % at code 31), or any measured or modelled table with
compression. A table that is not finite, positive and strictly rising is refused (the SAR needs a
monotonic DAC, architecture §2.5).

The SAR keeps a trial bit when the comparator does not cross, so with v_th raised by a factor h it
ends on the largest code with Gm(c) ≤ h·Gm_needed. The model's rounding rule puts every edge on the
geometric mean of its two codes, i.e. the code nearest the target in ln Gm:

    code c  ⇔  E(c−1) ≤ Gm_needed < E(c),     E(c) = √(Gm(c)·Gm(c+1))                          (6.1)

A target exactly on an edge goes to the upper code (not crossed → bit kept). One fixed v_th is
the option `threshold_factor = h`, E(c) = Gm(c+1)/h; with h = √(Gm(17)/Gm(16)) it equals (6.1) at
code 16 and moves the edge 0|1 by +0.81 % (0.61733 against 0.61237 of Gm(16)).

Range: the targets the SAR can round to run from Gm(0)²/E(0) to Gm(31)²/E(30) (each end code's
edge mirrored about it in ln Gm): 0.5879 to 1.3877 of Gm(16) for k0 = 24. A target outside is
reported `in_range = False` with the clipped code 0 or 31; it is never clipped silently.

`land(gm_code_s, gm_needed_s)` returns the code, the step there Gm(c+1)/Gm(c) − 1 (at code 31
the step below it), the residual Gm(c)/Gm_needed − 1, the flag and the ratio r = Gm_needed/Gm(16).
Landings (`landing_target_s`): 'mid' = Gm(c), the middle of code c's rounding interval; 'edge' =
E(c); a fraction f of the ln step: Gm(c)·(Gm(c+1)/Gm(c))^f.

### 6.2 Mismatch draw of one calibrated filter

`mismatch_draw` takes one `default_rng(seed).standard_normal((n, width))` call, so the first m
samples are the same for any n ≥ m and any σ. Per sample:

- each filter OTA unit's Gm error ~ N(0, σ_OTA); Gin (two units) takes the mean of its two;
- the replica's error e_rep is the mean of its k units, drawn as one normal of σ_OTA/√k (the same
  distribution);
- each filter OTA unit's CMFB leaves an output CM offset ~ N(0, σ_cm); a node's CM error is the
  mean over its driving units (node 1: Gin ×2, Gt1, G12; node 2: G21, G23; node 3: G32, Gt3);
  every OTA reading a node adds slope·V_CM(node) to its Gm error (slope 18.9 /V, DR-19); the
  input node and the replica's v_ref have exact CM;
- the comparator's offset is e_c ~ N(0, σ_comp) with σ_comp = σ(v_os,c)/v_th (DR-21);
- the SAR rounds (6.1) on Gm_needed·(1 + e_c)/(1 + e_rep) (the replica's Gm with its error,
  against the target moved by the comparator);
- the cutoff error is the exact product

      fc/fc_target − 1 = Π_i (1 + e_i)^{s_i} · (Gm(c)/Gm_needed)^{Σs} − 1                       (6.2)

  and without rounding (`rounding=False`) Gm(c)/Gm_needed = (1 + e_c)/(1 + e_rep). Σs = 1 for the
  ladder without excess phase; with an OTA pole it exceeds 1 (the ladder model gives 1.044 with a
  pole at 41 MHz on every OTA), and the common Gm the code sets then moves fc by its Σs-th power.
  The topology is checked: an OTA may read only a node some OTA drives, or the input `in`, and no
  OTA drives `in`; a topology given without its units is refused.

### 6.3 Closed form without rounding

First order of (6.2) (`closed_form_sigma`):

    σ_fc² = σ_OTA²·((Σs)²/k + Σ_i s_i²/u_i) + (slope·σ_cm)²·Σ_n S_n²/d_n + (Σs)²·σ_comp²         (6.3)

u_i the units of OTA i, S_n the sum of s over the OTAs reading node n, d_n the units driving it.
Hand values: Σ s²/u = 0.5; S = +1/6, +2/3, +1/6 on nodes 1, 2, 3 with d = 4, 2, 2, so
Σ S²/d = 35/144 = 0.2431. At σ_cm = 2.3 mV the node-CM term alone is 18.9·2.3 mV·√(35/144) =
2.14 % (6.43 % at 3σ, DR-19's ±6.4 %).

### 6.4 The row's statistic

cutoff_error_mismatch is mean ± 3σ of 10 samples at tt; σ is the sample standard deviation
(ddof = 1, as the sign-off's spec check takes `statistics.stdev`). The figure is the side of larger
magnitude, |mean| + 3σ (`mean_pm_3sigma`; the high side on a tie). `row_figure` gives it for the
seed's first set of 10 and its median and 90th percentile over 1 000 sets of 10 (numpy's linear
percentile), with the 3σ of all 10 000 draws together.

### 6.5 Tests (tests/test_calibration.py, fixed seeds; figures printed by run M1)

| test | model | reference | limit |
|---|---|---|---|
| no rounding, σ_OTA 2.84 %, k = 1, 2 000 draws | σ_fc 3.536 % | closed form 3.478 % | 10 % |
| no rounding, σ_OTA 2.84 %, k = 4 | 2.492 % | 2.460 % | 10 % |
| no rounding, k = 10 000 | 2.017 % = 0.7103·σ_OTA | 0.71·σ_OTA | 10 % |
| node CM alone, σ_cm 1.5 mV, σ_OTA 0 (rounding off; with rounding on every sample lands mid-step on code 16, so it adds nothing) | 1.366 % | 1.398 % | 10 % |
| comparator alone, σ_comp 0.2 %, no rounding | 0.2043 % | 0.2 % | 10 % |
| target on edge 16\|17, σ_OTA 1e-5, k = 2 | codes 16/17: 990/1010; σ 1.2349 % | step/2 = 1.25 % | 10 % |
| target mid-step, σ_OTA 1e-5 | all code 16; σ 7.1·10⁻⁶ | ≈ 0 | < 10⁻⁴ |
| plan §2.6: 3σ of 1 000 draws, 2.84 %, k = 1, mid / edge | 10.24 % / 10.23 % | 10.8 % | 10 % |
| plan §2.6: k = 4, mid / edge | 7.45 % / 7.64 % | 7.8 % | 10 % |
| plan §2.6, DR-20: 0.69 %, k = 2, edge: median \|mean\| + 3σ; σ of all | 4.28 %; 1.322 % | 4.1 %; 1.35 % | 10 % |

Landing hand cases (tests/cases/calibration_cases.py, Gm(c) = (24 + c)/40): on code 16; one part in
10⁹ above and below the edges 0|1, 16|17 (+1.2423 % / −1.2270 % residual) and 30|31; exactly on
16|17 (upper code); just inside and just past both range ends (flag); far outside; a table with a
×4 step where the ln edge (20) and the arithmetic middle (25) differ; a fixed v_th that moves the
edge 0|1. Garbled inputs (σ < 0 or non-finite, k = 0, 2.5, True or ∞, a missing or extra OTA, a
non-finite sensitivity, units 0, a bad topology pair, a short, non-finite, zero or flat Gm table, a
bad landing, one sample) raise `CalibrationError` naming the input. mean ± 3σ is tested on
{1, 2, 3} (high side 5) and {−1, −2, −3} (low side −5).

### 6.6 Predicted cutoff_error_mismatch

`python3 -m jelly_gm.calibration` (run M1, 23:01 UTC; seed 1, ideal Gm(code) of k0 = 24, landing at code 16 where the
step is 2.5 %; with the extra terms: σ_cm = 2.3 mV an OTA unit, slope 18.9 /V, σ_comp = 0.2 %). "Fixed
set" is the larger of |mean ± 3σ| of the seed's first 10 samples; median and 90th percentile over
1 000 sets of 10; "3σ all" over the 10 000 draws; closed form σ_fc from (6.3), which has no rounding.

| σ_OTA | k | landing | node CM + comp. | fixed set, larger of mean ± 3σ | median of sets | 90th pct. of sets | 3σ of all draws | closed-form σ_fc | closed-form 3σ |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2.84 % | 1 | mid | no | 7.65 % | 11.01 % | 14.61 % | 10.60 % | 3.48 % | 10.43 % |
| 2.84 % | 1 | mid | yes | 8.62 % | 12.89 % | 17.02 % | 12.34 % | 4.09 % | 12.27 % |
| 2.84 % | 1 | edge | no | 7.54 % | 11.06 % | 14.60 % | 10.63 % | 3.48 % | 10.43 % |
| 2.84 % | 1 | edge | yes | 8.04 % | 12.97 % | 16.89 % | 12.36 % | 4.09 % | 12.27 % |
| 2.84 % | 2 | mid | no | 6.82 % | 9.12 % | 12.11 % | 8.79 % | 2.84 % | 8.52 % |
| 2.84 % | 2 | mid | yes | 7.12 % | 11.39 % | 14.80 % | 10.84 % | 3.56 % | 10.69 % |
| 2.84 % | 2 | edge | no | 6.27 % | 9.15 % | 11.71 % | 8.71 % | 2.84 % | 8.52 % |
| 2.84 % | 2 | edge | yes | 8.10 % | 11.26 % | 14.84 % | 10.80 % | 3.56 % | 10.69 % |
| 2.84 % | 4 | mid | no | 4.69 % | 7.98 % | 10.55 % | 7.62 % | 2.46 % | 7.38 % |
| 2.84 % | 4 | mid | yes | 7.11 % | 10.49 % | 13.63 % | 9.99 % | 3.27 % | 9.81 % |
| 2.84 % | 4 | edge | no | 5.87 % | 7.99 % | 10.43 % | 7.66 % | 2.46 % | 7.38 % |
| 2.84 % | 4 | edge | yes | 6.99 % | 10.46 % | 13.63 % | 9.96 % | 3.27 % | 9.81 % |
| 2.32 % | 1 | mid | no | 6.48 % | 9.18 % | 11.99 % | 8.75 % | 2.84 % | 8.52 % |
| 2.32 % | 1 | mid | yes | 7.03 % | 11.28 % | 14.94 % | 10.82 % | 3.56 % | 10.69 % |
| 2.32 % | 1 | edge | no | 7.14 % | 9.19 % | 12.19 % | 8.76 % | 2.84 % | 8.52 % |
| 2.32 % | 1 | edge | yes | 8.05 % | 11.23 % | 14.80 % | 10.80 % | 3.56 % | 10.69 % |
| 2.32 % | 2 | mid | no | 4.38 % | 7.55 % | 10.04 % | 7.24 % | 2.32 % | 6.96 % |
| 2.32 % | 2 | mid | yes | 7.15 % | 10.14 % | 13.27 % | 9.69 % | 3.16 % | 9.49 % |
| 2.32 % | 2 | edge | no | 5.37 % | 7.56 % | 9.81 % | 7.25 % | 2.32 % | 6.96 % |
| 2.32 % | 2 | edge | yes | 6.85 % | 10.06 % | 13.14 % | 9.63 % | 3.16 % | 9.49 % |
| 2.32 % | 4 | mid | no | 3.22 % | 6.63 % | 8.69 % | 6.33 % | 2.01 % | 6.03 % |
| 2.32 % | 4 | mid | yes | 7.95 % | 9.37 % | 12.23 % | 9.00 % | 2.94 % | 8.83 % |
| 2.32 % | 4 | edge | no | 5.37 % | 6.70 % | 8.80 % | 6.43 % | 2.01 % | 6.03 % |
| 2.32 % | 4 | edge | yes | 6.85 % | 9.52 % | 12.56 % | 9.09 % | 2.94 % | 8.83 % |
| 0.69 % | 1 | mid | no | 1.00 % | 2.24 % | 3.98 % | 2.47 % | 0.85 % | 2.54 % |
| 0.69 % | 1 | mid | yes | 7.05 % | 7.19 % | 9.54 % | 6.90 % | 2.31 % | 6.94 % |
| 0.69 % | 1 | edge | no | 4.13 % | 4.28 % | 4.89 % | 3.97 % | 0.85 % | 2.54 % |
| 0.69 % | 1 | edge | yes | 6.41 % | 7.84 % | 10.29 % | 7.53 % | 2.31 % | 6.94 % |
| 0.69 % | 2 | mid | no | 1.00 % | 1.58 % | 2.39 % | 1.65 % | 0.69 % | 2.07 % |
| 0.69 % | 2 | mid | yes | 7.05 % | 6.89 % | 9.19 % | 6.67 % | 2.26 % | 6.78 % |
| 0.69 % | 2 | edge | no | 4.13 % | 4.28 % | 4.88 % | 3.97 % | 0.69 % | 2.07 % |
| 0.69 % | 2 | edge | yes | 6.41 % | 7.88 % | 10.27 % | 7.52 % | 2.26 % | 6.78 % |
| 0.69 % | 4 | mid | no | 1.00 % | 1.53 % | 2.04 % | 1.47 % | 0.60 % | 1.79 % |
| 0.69 % | 4 | mid | yes | 7.05 % | 6.85 % | 9.07 % | 6.59 % | 2.23 % | 6.70 % |
| 0.69 % | 4 | edge | no | 4.13 % | 4.28 % | 4.88 % | 3.97 % | 0.60 % | 1.79 % |
| 0.69 % | 4 | edge | yes | 6.41 % | 7.88 % | 10.38 % | 7.54 % | 2.23 % | 6.70 % |
| 0.80 % | 1 | mid | no | 1.16 % | 3.19 % | 4.59 % | 3.08 % | 0.98 % | 2.94 % |
| 0.80 % | 1 | mid | yes | 7.00 % | 7.41 % | 9.71 % | 7.10 % | 2.36 % | 7.09 % |
| 0.80 % | 1 | edge | no | 4.19 % | 4.39 % | 5.13 % | 4.09 % | 0.98 % | 2.94 % |
| 0.80 % | 1 | edge | yes | 6.40 % | 7.92 % | 10.37 % | 7.60 % | 2.36 % | 7.09 % |
| 0.80 % | 2 | mid | no | 1.16 % | 1.95 % | 3.36 % | 2.11 % | 0.80 % | 2.40 % |
| 0.80 % | 2 | mid | yes | 7.00 % | 7.01 % | 9.35 % | 6.80 % | 2.30 % | 6.89 % |
| 0.80 % | 2 | edge | no | 4.19 % | 4.36 % | 5.06 % | 4.05 % | 0.80 % | 2.40 % |
| 0.80 % | 2 | edge | yes | 6.40 % | 7.91 % | 10.37 % | 7.57 % | 2.30 % | 6.89 % |
| 0.80 % | 4 | mid | no | 1.16 % | 1.78 % | 2.43 % | 1.73 % | 0.69 % | 2.08 % |
| 0.80 % | 4 | mid | yes | 7.00 % | 6.94 % | 9.14 % | 6.66 % | 2.26 % | 6.78 % |
| 0.80 % | 4 | edge | no | 4.19 % | 4.36 % | 5.06 % | 4.05 % | 0.69 % | 2.08 % |
| 0.80 % | 4 | edge | yes | 6.40 % | 7.93 % | 10.38 % | 7.58 % | 2.26 % | 6.78 % |

σ_OTA = 2.32 % is the first OTA's per-OTA spread with the bench's reference out of the draw
(run R4); 2.84 % is R3's with it. σ_cm = 2.3 mV is the design review's figure (DR-19); the
OTA model gives 2.70 mV for this cell (§4.9), which raises the node-CM term from 2.14 % to
2.51 % σ.

Against the plan (architecture §2.6): the first OTA's ±10.8 % (k = 1) and ±7.8 % (k = 4) at 3σ over 1 000 draws
with rounding come out 10.2 % and 7.5–7.6 % here (10.6 % and 7.6–7.7 % over 10 000 draws), 2.1–5.2 %
lower. The plan's |mean| + 3σ ≈ 4.1 % at σ_OTA 0.69 %, k = 2 and the worst landing is 4.13 % for
seed 1's set of 10, 4.28 % as the median of 1 000 sets, 4.88 % at their 90th percentile.

Reading the table:
- Rounding does not add a uniform error. Mid-step, the 10 samples share code 16 and the replica's
  own spread never reaches the filter (σ_OTA 0.69 %: 3σ of all draws 1.65 % at k = 2 against the
  closed form's 2.07 %). On an edge the samples split over two codes and σ grows by about step/2
  (3.97 % against 2.07 %). Without the comparator term the fixed set's codes depend only on the
  signs of the replica's draws, which do not change with k, so its figure is the same at every k.
- With the node-CM term at today's 2.3 mV an OTA unit, the row is out of reach at every σ_OTA
  shown (median 6.9–7.9 %): 2.14 % σ of the 2.26 % total at σ_OTA 0.69 %, k = 2. DR-19's fix (the
  degeneration gate following each OTA's own input CM, or σ_CM ≤ 0.33 mV) is needed.
- A set of 10 is a noisy figure: the 90th percentile is 0.6–4.1 points above the median.
  At σ_OTA 0.80 % the edge landing's 90th percentile passes 5 % (5.06–5.13 %) before the node-CM,
  comparator and systematic terms.

### 6.7 Not modelled, and weaknesses

- The default rounding is nearest in ln Gm at every code, an ideal: one physical v_th is half a
  step only at its design code (the `threshold_factor` option models it). With one v_th half a
  step high at code 16, the residual at code 8 (near ff_cold's landing) spans −1.83 … +1.24 %
  against the default's −1.53 … +1.60 %, and at code 0 the low side reaches −2.81 % against
  −2.02 %, so architecture §2.6's "±half a step (≤ 1.6 % at ff_cold)" is low by 0.2 points. The
  budget rows (§6.6) land at code 16, where both rules agree; a corner's landing must pass the
  one v_th.
- Each Gm error is a relative error independent of the code; the DAC's own unit mismatch (common to
  replica and filter, architecture §2.5) enters only through the Gm(code) table given.
- The node-CM slope is linear (DR-19's ρ is exponential in the CM error); the replica's output CM
  and any CM effect other than through Gm are left out.
- The systematic replica-to-filter share (≤ 0.9 %, architecture §2.6), the chopped residual offset, excess
  phase and the comparator's noise are not in the draw.
- `row_figure` counts samples out of range but still computes the figure with the clipped code.
- The sensitivities are the hand values; tests/test_calibration.py holds them (and the
  topology and units) against the ladder model's within 0.01.

## 7. The first OTA: model beside the extracted cell

cells/ota.json at code 16 unless named; model from run M1, extracted from run R4 (the corner
figures are R3's and R5's to the printed digits; R5's are in docs/ota_results.md, its σ/mean of Gm
1.880 % and σ(v_os) 1.24 mV, docs/ota.md §7.2).

| figure | corner | model | extracted (R4) | model − extracted |
|---|---|---|---|---|
| Gm at code 0 | tt | 4.323 µS | 4.299 µS | +0.6 % |
| Gm at code 16 | tt | 6.942 µS | 6.917 µS | +0.4 % |
| Gm at code 31 | tt | 9.280 µS | 9.255 µS | +0.3 % |
| Gm at code 16 | ss_hot / ff_cold | 5.677 / 9.034 µS | 5.676 / 8.953 µS | +0.0 / +0.9 % |
| Gm(0)/Gm(16) − 1 | tt / ss_hot / ff_cold | −37.73 / −38.01 / −37.19 % | −37.85 / −38.12 / −37.30 % | +0.12 / +0.11 / +0.11 points |
| Gm(31)/Gm(16) − 1 | tt / ss_hot / ff_cold | +33.67 / +34.17 / +32.79 % | +33.80 / +34.32 / +32.82 % | −0.13 / −0.15 / −0.03 points |
| I_DD at codes 0 / 16 / 31 | tt | 1.772 / 2.942 / 4.043 µA | 1.788 / 2.967 / 4.075 µA | −0.9 / −0.8 / −0.8 % |
| THD, 115 mV pk, 500 kHz | tt / ss_hot / ff_cold | −49.40 / −48.62 / −53.94 dB | −49.52 / −49.24 / −53.52 dB | +0.12 / +0.62 / −0.42 dB |
| σ/mean of Gm, 40 samples | tt | 2.104 % | 2.315 % | −9.1 % |
| σ(v_os) | tt | 1.209 mV | 1.072 mV (mean ∓ 3σ −3.04 … +3.39 mV) | +12.8 % |
| phase of Gm at 1.1 MHz | tt | −1.54° (no wiring) | −0.16° | not predicted (§4.8): the schematic gives −1.29° |
| ξ (white), flicker corner | tt | 4.62, 1 355 Hz | — (no noise bench; .noise of the schematic within 1 %) | — |

## 8. Tests

Run M1 (§1) ran the six model test files as they stood then: 249 passed and 1 listed miss. The
cases added after M1 (the kit's model range, and the checks a reading of the models asked for:
a near-oscillating ladder, a phase lead, the two-sided noise circuit, the sum of sensitivities, a
mistyped topology, the corner with C_in, the common mode and code checks of the OTA model, the
CMFB hand case) ran with the whole suite in `make test` and .ci/run (§8.1); none changed a figure
that M1 printed, except the shared-reference total of §4.9, printed by `jelly-gm spread
--shared-reference` after the change.

| file | what it holds | cases |
|---|---|---|
| tests/test_filters.py | the rule against the closed-form step response of H(s); just past the limit; rate scaling; `jelly-gm cutoff`; bad rates | 33 |
| tests/test_highpass.py | the thesis's two examples; the divider by hand and by ngspice; eq. (4) on synthetic tables; one diode against ngspice (one listed miss, §5.6); garbled inputs | 36 (M1 ran 35) |
| tests/test_ladder.py | Butterworth magnitude; sensitivities against hand values; single-RC noise against kT/C; ladder noise against a Lyapunov solution; the pole shift; garbled and unstable inputs | 50 (M1 ran 43) |
| tests/test_ota_model.py | Gm(code) against R3/R4 within 3 points at five corners; Gm against the schematic; HD3 of a tied pair; noise against .noise; offset against R3; phase against the schematic; junctions against ngspice; current; garbled and missing tables; L off the grid; worst corner in both orders | 47 (M1 ran 45) |
| tests/test_ota_spread.py | the spread model against the committed signoff run (R5) within 25 %; the deliberate test bug tests/faults/drop_m3_spread_term.patch (M3's term dropped: 1.10 %, the comparison fails); the node-CM slope against ngspice; the kit's constants; `jelly-gm spread`; garbled inputs; the kit's valid model range, just inside and just past each bound, against the library's header (one listed miss, §9) | 46 (M1 ran 22) |
| tests/test_calibration.py | landing hand cases; the draw against the closed form at k = 1, 4 and large k; the node-CM and comparator terms; the rounding edge against step/2; the plan's figures; the hand sensitivities against the ladder model; garbled inputs; mean ± 3σ in both orders | 75 (M1 ran 72) |
| tests/test_results.py | reading one figure of a committed results file (the spread's), missing, garbled and repeated rows | 29 (8 new) |

### 8.1 CI runs

`.ci/run` on clean clones of main with an empty environment (PATH and PDK_ROOT only, HOME not
existing), 2026-12-21; each green, signoff's verdict SIGNOFF OPEN with nothing failed off
signoff/pending (the lock N/A in a clone without ../shared):

| commit | cores | wall | tables | pytest | ngspice runs own / signoff |
|---|---|---|---|---|---|---|---|
| cf4dbbd (the models, before their reading) | 8 | 366 s | — | 407 passed, 1 listed miss, 211.7 s | 36 / 105 |
| cf4dbbd | 2 (`taskset -c 0,1`) | 701 s | 106.7 s | 407 passed, 1 listed miss, 245.5 s | 36 / 105 |
| 60210dc (after the reading) | 8 | 390 s | 48.9 s | 443 passed, 2 listed misses, 229.5 s | 37 / 105 |
| 60210dc | 2 (`taskset -c 0,1`) | 711 s | 112.5 s | 443 passed, 2 listed misses, 233.3 s | 37 / 105 |

The signoff run of each CI run repeats the σ/mean of Gm of the signoff run of the same layout (the
same seeds): R4's 0.02315 at the commits above, R5's 0.01880 since the ptap strip for latch-up
(docs/ota.md §7.2).


## 9. Misses, weaknesses and what the models say about the plan

Listed misses (cases kept, strict xfail, they do not fail CI):

| case | figure (run M1) | limit | reason |
|---|---|---|---|
| tests/test_highpass.py::test_diode_r_against_ngspice | the tables' R of one NMOS diode at zero bias, W = L = 1 µm, tt: 5.12 TΩ against ngspice's 3.39 TΩ (×1.51) | 15 % | the narrow-width effect: the tables are of one 10 µm finger (at W = 10 µm they agree within 4.1 %) |
| tests/test_ota_spread.py::test_the_first_ota_lies_inside_the_kits_model_range | the first OTA's pair fingers 15 µm and M3's 11.25 µm against W ≤ 10 µm; its loads L = 20 µm against L ≤ 10 µm | the kit's valid model range: L 0.45–10 µm (NMOS), 0.40–10 µm (PMOS), W 0.30–10 µm (the header of the kit's hv MOS corner library; ota.outside_model_range) | the first OTA was sized before the range was read; its figures are the model's outside its stated range, and the tables (L ≤ 10 µm, one 10 µm finger) cannot hold those devices exactly. The re-sized OTA (architecture §8, step 4a) and the optimiser must keep inside |

What the models say against the plan's first-cut figures (for the optimiser of the next
issue; no limit is touched):

- Cutoff: the rule gives fc = 0.9888·R, 988.8 kHz at 1 Mb/s (§2.4), not the plan's about
  1.1 MHz; the plan's 60 % eye at 1.0 MHz fits a fixed sampling delay of one chip.
- Noise: ξ of the first OTA is 4.3–4.9 (§4.7), not ≈ 2; M3's channel noise is 43 % of it. The
  plan's rule 5.5·ξ·kT/C1 is 2.0× the ladder's in-band mean square (2.77·ξ·kT/C1, §3.6), where ξ
  is defined on the differential output current as here. Together: the design case of §3.6 with
  ξ = 4.9 gives about 247 µVrms before the divider (scaled, not a run).
- Gm spread: 2.10 % (model), 2.32 % (R4) and 1.88 % (R5) per OTA against the ≤ 0.69 % the budget needs at
  k = 2; M3's threshold is 1.79 % of it. With one DAC and reference shared by every OTA (architecture §2.5) the model still gives 1.91 %.
- Node CM: one OTA's CMFB leaves 2.70 mV σ at its output, 2.51 % σ of the cutoff with the gate of
  M3 on the global VCM (§4.9, §6.6): the row cutoff_error_mismatch is out of reach with this
  term at any σ_OTA until the gate follows each OTA's own input CM (DR-19).

Weaknesses, named:

- The Gm-spread model is 9 % under R4's 40-sample figure and 12 % over R5's (within its 25 %;
  the two runs are draws of one cell, docs/ota.md §7.2); which term is off is not known: M3's forward gm/ID is read at the
  pair's density, not measured.
- The node-CM slope of the model is 6–10 % above ngspice's at three corners (§4.9).
- The OTA's loads (L = 20 µm) lie beyond the tables' 10 µm and are read as a long channel of
  the same W/L (§4.1): the look-up itself still refuses L > 10 µm.
- The excess phase of the extracted cell is not predicted (−0.93° against −0.16°, §4.8); the
  schematic's is, within 19 %.
- The tables carry no narrow-width effect: the 1 µm fingers of the DAC, the loads and the
  benches' diode are read per µm of a 10 µm finger (docs/tables.md §5.4).
- The eye search finds the lowest crossing only if the eye crosses once inside a scan step of
  3.33 % (§2.3).
- The calibration draw's node-CM slope is linear, and the systematic replica-to-filter share,
  the residual chopped offset and the comparator's noise are not in it (§6.7).
- The cutoff at 1 Mb/s test holds the tool's own figure (0.9152 at 1.0 MHz), not the plan's.
- The rate-scaling test of the cutoff (fc/R equal at 0.5, 1 and 2 Mb/s) holds by construction:
  the rule works in chip times, so the test catches only an absolute frequency put in later.

## 10. The written cell in the tables' model, held against ngspice (design review DR-25, DR-26, DR-30)

### 10.1 The cell and its gate options
The cell the tool writes from a design record (`jelly-gm cell`, jelly_gm/cell.py; docs/ota.md
section 11) has no DAC: the tails' gate line PBIAS is a port fed from the shared reference
(architecture §2.5), read in the model as a diode MR of the cell's ref_fingers carrying
I_ref = b·I_u·units(code), b the constant-gm bias's factor of the corner. M3 is m units in series,
read as its equivalent device (W3/m at the unit's L). jelly_gm/ota.py (operating_point, PairModel)
holds four gate options of M3 (gate_of):

| option | M3's gate | large-signal model |
|---|---|---|
| vcm | VCM | as the first OTA |
| sense | V_G3 = V_X − V_SG,MX(I_K, V_SB = VDD − V_X) (10.1) | X from I_F(V_X) = (I_F(V_S1) + I_F(V_S2))/2 + (I_feed − I_K)/4, a fixed point on V_G3 |
| sense_held | (10.1) at v_id = 0, then held | as vcm at the held voltage |
| kj | the S1 half on INP, the S2 half on INN | V_S1, V_S2, V_X solved together (3 × 3 Newton) |

The sense's devices are devices of the model like any other: the feed MF (PBIAS, VDD → X, I_tail/16),
the shifter MX (n units, a diode X → G3 at the pair's current density) and the sink MK (q units,
G3 → VSS, gate on the loads' line NCM). Its excess I_feed − I_K leaves X through M3's halves, half to
each source. MX's current density enters ρ through (10.1): ρ = I_F,M3/I_M1 at the solved V_G3.
X's capacitance and the sense's noise and offset enter by a three-node analysis of S1, X, S2
(sense_transfer): with equal sides X carries no differential signal, so the feed's, shifter's and
sink's noise and current error transfer as 0 (computed, shown in noise() and offset_sigma()); MX's
threshold moves V_G3, a Gm error that the optimiser's spread terms hold.

Small-signal at DC the four options are the same at balance: M3 carries no current at VDS = 0, so a
change of its gate moves no current to first order. At fc the Krummenacher–Joehl connection differs:
the unit of M3 next to each source has its gate on that side's input, so its side of the gate
(m·c_side) is driven by v_g (small_signal's gate_drive_f): −1.78° against −1.00° for VCM at run S1's
sizes (ngspice −1.85° and −0.98°, run C4). They differ in the large signal:
PairModel.replica_gm_s(v_ref), the Gm the replica reads at a steady v_ref (DR-30: the sense lifts
V_G3 with the even part of V_X and ρ falls; sense_held does not), and harmonics(), THD at a node
swing. At 500 kHz the sense follows the period's mean lift and not its harmonics
(harmonics(..., sense_mean=True)): in the transient of run C1 at tt, V_G3's 2f part was 0.40 of
V_X's and led it by 58°, which no single pole gives; the model leaves that part out.

### 10.2 Readings mended against ngspice
Each found by the runs of 10.3, its cause traced (scratch decks of one device or one node, not
committed):

| error | cause | mend |
|---|---|---|
| Gm 4.8 % high with M3's gate on VCM | M3's forward current read at VSD = V_S − VCM ≈ 0.9 V carries a saturated device's DIBL; M3 sits at VDS ≈ 0 | I_F read at ota.LOW_VSD_V = 0.2 V (reverse current below 0.1 %), g3 = gm + gmb there: Gm within 0.5 % |
| V_G3 7.6 mV low, Gm 8 % high with the sense | the sink's 1.72 µm units against ML3's 0.49 µm fingers: the tables hold one 10 µm finger, and a 0.49 µm NMOS finger carries 0.82 of its density (a 1.72 µm one 0.91) | the writer draws the sink of ML3's own finger and the feed of the tails' (fingers over series units set the ratio): the narrow-finger density cancels |
| MX's V_SG 2.1 mV low | the diode stack's V_SG is set by its source-end unit at a small VDS | MX read at LOW_VSD_V: within 0.6 mV |
| phase 0.44° too lagging | M3's units are m times the equivalent's width: their end diffusions and the S-side gate are missing | ota.composite_source_c_f in excess_phase: (m − 1)·c_side, the end diffusion at the unit's width, inner nodes by (1 − 2j/m)² |
| phase 0.42° too lagging at m = 4 (run C6: −0.22° against +0.20° at tt), within 0.03° at m = 2 | DR-23's distributed lead of the composite's channel ((m·L)² − L², 5× larger at m = 4 than at m = 2) had been left out after the m = 2 comparison | ota.composite_lead_deg added in excess_phase for m > 1: +0.21°, +0.10°, +0.30° against +0.20°, +0.10°, +0.29° at tt, ff_cold, ss_hot (C6); at m = 2 −0.93° against −1.01° (C1) |
| the Krummenacher–Joehl phase 0.85° too leading (−1.00° against ngspice's −1.85°) | the gates of M3's units next to the sources are on the inputs, not at AC ground | their side of the gate, m·c_side, driven by v_g in nodal_transfer (gate_drive_f): −1.78° |

The first OTA's model (schema 1) takes the same M3 reading; its tests hold (test_ota_model,
test_ota_spread, with ρ now read against the pair at M3's VSD). Its figures in §4.7 and §4.9 are run
M1's, made before this reading.

### 10.3 Model against ngspice at the 1 Mb/s design (run C1)
Run C1: 2026-12-22 06:38 UTC, jelly_gm.modelcheck.run_case on the cell `jelly-gm cell --record
docs/sizing_S1.json` writes (gate sense, MX as 7 units of 170.3 µm / 0.67 µm at the pair's density,
sink 8 units of 4 × 0.49 µm / 10 µm, feed 2 units of 3.27 µm / 8.02 µm, C12 9.1 fF), b from the
cell's operating point (tt 1.000, ff_cold 0.846), v_pk = 107.1 mV, fc = 988.8 kHz; tt at code 16,
ff_cold at code 10 and ss_hot at code 22 (where the record's loop lands; ss_hot run C3, 06:47 UTC,
b = 1.110); 11, 12 and 12 ngspice runs. tests/test_modelcheck.py repeats it in CI. The tolerances (jelly_gm/modelcheck.py) were fixed before the first comparison.

| figure | tolerance | tt model | tt ngspice | ff_cold model | ff_cold ngspice | ss_hot model | ss_hot ngspice |
|---|---|---|---|---|---|---|---|
| Gm code 0 | ratio ±5 % | 3.045 µS | 3.041 µS (+0.1 %) | 3.408 µS | 3.384 µS (+0.7 %) | 2.743 µS | 2.744 µS (−0.0 %) |
| Gm code 16 | ratio ±5 % | 5.991 µS | 6.034 µS (−0.7 %) | 6.684 µS | 6.723 µS (−0.6 %) | 5.406 µS | 5.445 µS (−0.7 %) |
| Gm code 31 | ratio ±5 % | 8.653 µS | 8.756 µS (−1.2 %) | 9.638 µS | 9.755 µS (−1.2 %) | 7.820 µS | 7.903 µS (−1.1 %) |
| I_DD of the cell | ratio ±5 % | 1.928 µA | 1.929 µA | 1.380 µA | 1.380 µA | 2.470 µA | 2.471 µA |
| phase of Gm at fc | ±0.3° | −1.02° | −1.01° | −1.26° | −1.29° | −0.85° | −0.78° |
| THD at 107 mV, 500 kHz | ±3 dB | −40.0 dB | −40.8 dB | −34.5 dB | −37.0 dB | −44.2 dB | −43.9 dB |
| node-CM slope up / down | ±1 V⁻¹ | −0.061 / −0.057 | −0.033 / −0.033 | −0.055 / −0.053 | −0.020 / −0.020 | −0.070 / −0.070 | −0.047 / −0.047 |
| replica Gm error, 20 mV | ±max(0.5, 0.2·\|sim\|) points | −0.93 % | −0.93 % | −1.61 % | −1.62 % | −0.61 % | −0.61 % |
| replica Gm error, 50 mV | same | −5.61 % | −5.67 % | −9.52 % | −9.67 % | −3.74 % | −3.77 % |
| replica Gm error, 100 mV | same | −19.8 % | −20.4 % | −30.6 % | −31.6 % | −13.8 % | −14.1 % |

Run C5 (06:59 UTC) adds sf and fs at code 16 (b = 0.994 and 1.006): Gm at codes 0 / 16 / 31 within
0.0 / −0.7 / −1.3 % (model against ngspice), I_DD within 0.1 %, phase −1.10° against −1.09° (sf) and
−0.96° against −0.94° (fs), THD −39.8 against −40.7 dB and −40.1 against −41.0 dB, node-CM slope
−0.05…−0.07 against −0.03 V⁻¹, replica errors within 0.6 point; the largest share of a tolerance is
THD's, 0.31.

Every figure is inside its tolerance. Run C4 (06:53 UTC) compares the other two options at the same
sizes at tt, code 16, every figure inside its tolerance too:

| figure | VCM model | VCM ngspice | Krummenacher–Joehl model | Krummenacher–Joehl ngspice |
|---|---|---|---|---|
| Gm codes 0 / 16 / 31 | 2.882 / 5.682 / 8.219 µS | 2.895 / 5.713 / 8.274 µS | 2.882 / 5.681 / 8.218 µS | 2.895 / 5.713 / 8.274 µS |
| I_DD of the cell | 1.836 µA | 1.836 µA | 1.836 µA | 1.836 µA |
| phase of Gm at fc | −1.00° | −0.98° | −1.78° | −1.85° |
| THD at 107 mV | −47.4 dB | −48.6 dB | −18.3 dB | −18.1 dB |
| node-CM slope up / down | 19.55 / 19.16 V⁻¹ | 19.63 / 19.22 V⁻¹ | −0.12 / −0.12 V⁻¹ | −0.07 / −0.07 V⁻¹ |
| replica Gm error, 20 / 50 / 100 mV | +0.16 / +0.88 / +2.18 % | +0.16 / +0.84 / +1.92 % | −2.42 / −13.2 / −36.2 % | −2.44 / −13.4 / −36.9 % |

**Run C6** (07:29 UTC): a second design, the closest candidate of run S3 (docs/sizing.md §1; M3 as 4
units of 121 µm / 0.66 µm, ρ 0.230, its S1–S2 capacitor of 0.08 fF drawn as the least cap_cmim, 2.15 fF, k0 28 with coarse steps of 3), written with its
gate on the sense (`jelly-gm cell --record tests/cases/size_S3.json --gate sense --candidate`), at the
record's landed codes tt 18, ff_cold 11, ss_hot 24, sf 18, fs 18; tests/test_modelcheck.py repeats tt,
ff_cold and ss_hot in CI. Every figure but THD is inside its tolerance at every corner (Gm within 1.7 %,
I_DD 0.1 %, phase within 0.03°, replica error within 0.2 point). THD:

| corner | model (mean lift) | ngspice |
|---|---|---|
| tt | −49.1 dB | −44.6 dB |
| ff_cold | −41.6 dB | −43.5 dB |
| ss_hot | −55.2 dB | −47.3 dB |
| sf | −48.7 dB | −44.4 dB |
| fs | −49.1 dB | −44.9 dB |

So the sense's THD model holds run S1's design (within 2.5 dB) but not this one (up to 8 dB optimistic
at ss_hot): listed misses in CI at tt and ss_hot.

The same test holds the record's own shifter (W/L = 1, DR-25)
at tt (run C2, 2026-12-22 06:38 UTC, the CI case's cell): ngspice 19.12 µS at code 16, the model
19.08 µS with V_G3 200 mV below VCM, three times the design's Gm. The deliberate test bug
tests/faults/drop_mx_vsg_from_rho.patch (ρ ignores MX's V_SG) gives 5.68 µS there (run C2, the
patched copy) and fails the comparison in CI.

What the design shows (for the next issue's judge, no limit touched): with the sense, THD at the
node swing is −40.8 dB at tt and −37.0 dB at ff_cold on the schematic, against the optimiser's kept
−42 dB (the record predicted −57.2 dB); the replica reads Gm 5.7 % low at 50 mV and 20 % at 100 mV
of v_ref (tt): the sense as sized does not serve the loop without v_ref ≤ 20 mV or a held gate.
The other options at the same sizes (run C4 above; W4 of docs/ota.md section 11, tt): VCM gate THD
−48.6 dB, node-CM slope 19.6 V⁻¹; sense_held −47.0 dB (its hold capacitor on M3's gates, tracking);
kj −18.1 dB (M3 not sized for it).

### 10.4 Not covered, weaknesses
- The comparison is at two designs: run S1's at the five corners (with its shifter at W/L = 1 for Gm,
  and its two other gate options at tt), and run S3's closest candidate at the five corners (C6).
- The sense's THD model leaves out V_G3's harmonics (10.1), and its agreement for the sense is partly
  a coincidence: V_G3's 2f part moves THD strongly. The held gate's cell (sense_held, its 1 pF hold
  capacitor on M3's gates, TRACK high) has the same mean lift (V_G3 1405.1 mV in both) and V_G3's 2f
  part at 1.01 mV against the sense's 1.77 mV, and reads −47.0 dB against the sense's −40.8 dB in
  ngspice (run C3's transients, tt); the model gives −40.0 dB for both. A listed miss
  (tests/test_modelcheck.py::test_the_held_gates_thd_at_tt); at ff_cold the sense reads 2.5 dB worse
  than ngspice. At a second design (run C6) the sense's THD model is up to 8 dB optimistic (listed
  misses test_a_second_designs_thd at tt and ss_hot): the model's THD of a sensed option cannot judge
  a design's thd row; the next issue's ngspice judge must.
- The node-CM slope's model is twice ngspice's in size (−0.06 against −0.03 V⁻¹), inside the
  tolerance only because both are small.
- The tables still carry no narrow-width effect: the sizes are drawn so that it cancels in the
  mirrors, but absolute levels (V_NCM 30 mV off at run C1's design) keep it.
- The hold of sense_held is a placeholder (switch and 1 pF), not simulated as a hold; kj is
  modelled but no design is sized for it.
- The optimiser evaluates the written cell in this model (docs/sizing.md §2.11), and since the judge
  (docs/sizing.md §2.12) every candidate of its passes is also simulated; feasibility is by the
  simulated figures (runs J1…J20 of docs/sizing.md §1).

## 11. σ/mean of Gm by 160 seeds on the written cell (design review DR-24, DR-34)

DR-34 keeps the model's σ in the loop and asks for the final design's figure by ≥ 160 seeds in
ngspice; DR-24 keeps the bench's reference out of the draw. jelly_gm/mcspread.py measures it:
`python3 -m jelly_gm.mcspread CELL.json NETLIST.spice --code 16 --seeds 160 --jobs 8 --workdir D`.

### 11.1 Deck, seeds and statistic

benches/schematic/ota_mc.sp is the AC bench of docs/ota.md §11.2 (ota_ac.sp) at one seed: the corner's
`.lib cornerMOShv.lib mos_<process>` becomes `mos_<process>_mismatch` (its model subcircuits draw each
instance's V_T, mobility, W and L by agauss), `.options seed=N` fixes the draw, and the PBIAS diode XR
carries `mm_ok=0`. One AC run at 1 kHz a seed prints Gm = real(i_outp − i_outn) for ±0.5 V inputs at VCM.
The outputs are held at VCM (the default, as in every figure of this section) or shorted with their common
mode left to the CMFB (`--outputs shorted`, §14.1).
Seeds 1…160 (mcspread.SEEDS), one run folder each, one ngspice thread a run. A failed run, a missing or
garbled gm_re_s, or an operating point found only by ngspice's transient op after gmin and source
stepping failed (§11.3) raises; no seed is dropped. Over n samples:

    (11.1)  s/m = std(Gm, ddof 1)/mean(Gm),   u = 1/√(2(n − 1)),   95 %: s/m·(1 ∓ 1.96·u)

u is the relative uncertainty of a normal sample's σ: 5.6 % at n = 160, 11.3 % at n = 40.

XR out of the draw (scratch run MC0, 2026-12-22 08:00:43 UTC, seeds 1, 2, 3): V(PBIAS) 2.480205 V at
every seed with mm_ok=0, equal to the op bench's value on mos_tt; with mm_ok=1 2.480274, 2.480369,
2.480065 V.

### 11.2 Figure at tt, code 16, b = 1.0 (run S1's design, build/cell/ota.json)

| | σ/mean of Gm | source |
|---|---|---|
| ngspice, 160 seeds (n = 160, mean Gm 6.0302 µS, σ 0.16476 µS, Gm 5.629…6.475 µS) | **2.732 %**, 95 %: 2.432…3.032 % | run MC1 |
| model, ota.gm_spread(cell, "tt", 16, shared_reference=True): total | **1.842 %** | run MC1 (`--model`) |
| — M3's threshold (m3_vt) | 1.691 % | |
| — the pair's threshold (pair_vt) | 0.546 % | |
| — β of M3 and the pair (m3_pair_beta) | 0.391 % | |
| — the tails (tails) | 0.289 % | |

The model lies 32.6 % below ngspice, outside the 95 % interval: **a miss**. Run MC1: 2026-12-22
07:58:48 UTC, 14.3 s wall with 8 jobs (0.090 s a seed). Run MC2, the same command with 4 jobs at
07:59:04 UTC, gave the same figure to the printed digit in 8.2 s (0.051 s a seed); a first run of the
same command at 07:54:49 UTC took 54.6 s with 8 jobs (0.34 s a seed) while the machine's other work
held its load near 7 on 8 cores, again with the same figure. One run alone takes 0.19 s.

### 11.3 Where the model falls short (scratch runs MC3, MC4)

Run MC3 (2026-12-22 07:56:30–07:57:59 UTC, a script in /tmp, not committed): the same 160 seeds with
one device group in the draw, every other device `mm_ok=0` (so each group's draw is its own):

| group in the draw | σ/mean of Gm (ngspice) | 95 % | model term |
|---|---|---|---|
| pair XM1, XM2 | 0.011 % | 0.010…0.012 % | 0.546 % (pair_vt) |
| M3 (XM3_1, XM3_2) | 1.070 % | 0.952…1.187 % | 1.691 % (m3_vt), 0.391 % (β) |
| tails XMT1, XMT2 | 0.099 % | 0.088…0.110 % | 0.289 % |
| CMFB tails and pairs XMC* | 1.473 % | 1.311…1.635 % | none |
| loads XML1…3 | 1.618 % (159 seeds: seed 42 below) | 1.440…1.797 % | none |
| sense feed XMF* | 0.052 % | 0.046…0.057 % | none |
| sense shifter XMX* | 0.470 % | 0.419…0.522 % | none |
| sense sink XMK* | 0.301 % | 0.268…0.334 % | none |
| root sum of squares | 2.50 % | | 1.84 % |

The groups' root sum of squares, 2.50 %, lies inside MC1's interval. Readings:

- CMFB and loads, left out by §4.9 ("the loads, the CMFB and ML3 leave Gm alone while the outputs are
  held"): with the sense that is no longer so, since the sink MK's gate is NCM, ML3's diode. Run MC4
  (2026-12-22 08:00 UTC, scratch) printed V(NCM) and V(G3) − V(X) at each seed: with the loads alone in
  the draw σ(V_NCM) 3.33 mV, σ(V_G3 − V_X) 0.80 mV, and ln Gm correlates +1.000 with V_NCM and −1.000
  with V_G3 − V_X; with the CMFB alone 3.03 mV, 0.73 mV, the same correlations. Their mismatch moves
  the sink's current, MX's V_SG, M3's gate against X, and ρ.
- The pair's threshold: the sense lifts M3's gate with the sources' log-mean (DR-30), so a pair
  device's threshold, which moves the sources, barely moves ρ (0.011 % against 0.546 %).
- M3: the model reads M3's area as the equivalent single device (degen w_finger × fingers =
  40.5 µm by 0.669 µm, 27.1 µm²); the netlist draws two series units of 81.0 µm by 0.669 µm
  (54.3 µm² each). A reading of ota.gm_spread and the netlist, not a run: it would explain part of
  1.69 % (model, threshold alone) against 1.07 % (ngspice).
- The tails' 0.29 % against 0.10 % is not explained here.

In MC3's loads group, seed 42's operating point was found only by the transient op after gmin and
source stepping failed, and Gm read 1.7 nS (σ/mean 8.12 % with it); an op printed in the same deck
before the AC landed elsewhere again (V_X 3.27 V, M3 off). The cell under this draw has more than one
operating point ngspice can land on. mcspread now raises on such a run (mcspread.op_trusted); MC1's
160 runs have none.

### 11.4 Tests (tests/test_mcspread.py) and what is not covered

The statistic on made-up arrays (a known σ/mean, both orders, two samples pass, one fails, NaN and ±inf
fail, a mean not above zero fails); the deck's text (the section swapped at tt and ss_hot, XR's
mm_ok=0, the seed; no or two MOS lines and the process nokit fail; bad seeds fail); stand-in runners: a
failed seed, a garbled, NaN or missing gm_re_s, an untrusted op log, a repeated seed or none fail; 24
ngspice runs on run S1's cell (seeds 1…8 twice give identical Gm, 9…16 other Gm), jobs 2, 2.5 s; and
the miss of §11.2 as a strict xfail, test_the_model_within_160_seeds_interval (the model inside the
160 seeds' 95 % interval; 160 runs, up to 4 jobs, 8.3 s). The file took 12.1 s, 25 passed and 1 xfailed (run MC5:
`PYTHONPATH=$PWD python3 -m pytest -q -s -rxX tests/test_mcspread.py`, 2026-12-22 08:01:31 UTC, 8 cores).

Not covered: one corner (tt), one code (16), one design; the schematic, not the extracted cell; the
capacitors and resistors stay out of the draw (cap_typ, res_typ); the 95 % interval is the normal
approximation (11.1), not a χ² interval; the kit draws anew when the device list changes (DR-34), so
two designs' figures come from different draws. The model's figure is 33 % low at this design: the
loop's σ by the model (DR-34) under-reads the written cell with the sense until §4.9 carries the CMFB,
load and sense terms and the sense's cancellation of the pair's term.

## 12. S1/S2 wiring annotated from the first OTA's extracted cell (DR-34)

### 12.1 Method

Design review DR-34 asks that the loop's phase be simulated with the S1/S2 wiring annotated from the
generator's extracted cell: the first OTA gave −1.29° on the schematic and −0.16° extracted (docs/ota.md
§7). jelly_gm/wiring.py reads the first OTA's extracted netlist (Magic, parasitics "c", signoff run of
2026-12-22 on commit c2bdceb; the extraction output itself is not committed) and keeps every wiring
capacitor with s1 or s2 on one side, summed per (S-node, other net). The other net takes its schema-2
name: pref → PBIAS; the ports VDD VSS INP INN OUTP OUTN VCM kept; every other net (ncm, cs1, cs2, g1…g5,
and the DAC's ports VBN, TRIM0…4) → VSS, since none carries the differential signal. The sums are the
generated table cells/ota_s_wiring.json (`python3 -m jelly_gm.wiring build/first_ota_extracted.spice
cells/ota.json cells/ota_s_wiring.json`). The judge's schematic runs (jelly_gm/judge.py) add one C line
for each entry before `.ends ota` (wiring.annotate_cell). These are estimates carried over from another
cell, not drawn parts.

### 12.2 Scaling law

The wiring runs along the devices' widths (the source straps of the pair's fingers and of M3's units),
so every capacitor scales with the width it spans:

    C_candidate = C_first · (W_pair + W_M3) / L_ref,   L_ref = 8 · 15 µm + 2 · 11.25 µm = 142.5 µm   (12.1)

where W_pair is one side's pair (w_finger_m · fingers) and W_M3 is the composite's drawn units in all
(degen unit_w_m · series in the schema-2 file). For the S1 cell (docs/sizing_S1.json): W_pair = 194.6 µm,
W_M3 = 2 · 81.05 µm = 162.1 µm, so the scale is 356.7/142.5 = 2.50.

### 12.3 Table (fF; first OTA from the extraction, S1 cell by 12.1)

| S-node | net | first OTA | S1 cell |
|---|---|---|---|
| S1 | INN | 0.23 | 0.57 |
| S1 | INP | 3.72 | 9.31 |
| S1 | OUTN | 3.72 | 9.32 |
| S1 | OUTP | 0.21 | 0.53 |
| S1 | PBIAS | 2.22 | 5.57 |
| S1 | S2 | 1.89 | 4.74 |
| S1 | VCM | 1.06 | 2.67 |
| S1 | VDD | 8.83 | 22.10 |
| S1 | VSS | 0.64 | 1.60 |
| S2 | INN | 3.54 | 8.87 |
| S2 | INP | 0.05 | 0.13 |
| S2 | OUTN | 0.07 | 0.18 |
| S2 | OUTP | 3.50 | 8.77 |
| S2 | PBIAS | 2.53 | 6.33 |
| S2 | VCM | 0.91 | 2.27 |
| S2 | VDD | 11.17 | 27.96 |
| S2 | VSS | 0.80 | 2.00 |

In all, the first OTA has 22.53 fF at S1 and 24.47 fF at S2, counting S1–S2 at both. docs/ota.md §7
gives 22.5 and 24.5 fF. For the model (wiring.model_caps_f), the caps to VDD, VSS, VCM, PBIAS and the
outputs are to AC ground, because the Gm bench holds the outputs at VCM. Each source's own input
(INP–S1, INN–S2) is in parallel with C_gs. The opposite input (INN–S1, INP–S2) is a cross coupling that
the opposite input drives. Both enter ota.nodal_transfer and ota.sense_transfer as c_in_same_f and
c_in_cross_f: on Y's diagonal, plus an injection jωC·v_g. Their default of 0 leaves every earlier
figure unchanged. The old and new code gave the same phase, bit for bit, at one point (tt, code 16,
1 MHz, 3 fF and 1 fF wiring).

### 12.4 Comparison (run WIRE2, 2026-12-22 11:14 UTC)

The S1 cell (build/cell/ota.json, the same as cell.from_record of docs/sizing_S1.json) is compared at
tt, code 16 (I_ref = otasim.i_ref_a(cell, 16, 1.0)), f = 1 MHz. The ngspice figures come from otasim.gm
on the cell's netlist, plain and annotated. The model figures come from ota.excess_phase with the cell
as params. Both model calls carry the drawn S1-S2 capacitor (c12, 9.10 fF nominal), because the netlist
draws it as XC12, as modelcheck.run_case does:

| netlist | ngspice phase of Gm | model phase of Gm | model − ngspice | within ±0.3°? |
|---|---|---|---|---|
| plain | −1.022° | −0.943° (c_wire_12_f = c12) | +0.079° | yes |
| annotated (12.3) | −0.274° | +0.088° (model_caps_f of 12.3, input terms only) | +0.362° | no |
| annotated (12.3) | −0.274° | −0.184° (with the output terms, 12.5) | +0.090° | yes |

In ngspice the annotation leads by 0.748°. The model with the input terms alone leads by 1.031° and
misses the tolerance by 0.06°. |Gm| is 6.04 µS in ngspice and 6.00 µS in the model.

Run WIRE1 (10:20 UTC, the first version of this section) left the drawn c12 out of both model calls.
Its model figures (−1.345° and −0.313°) compared unlike circuits and are withdrawn. Its ngspice figures
are the same as WIRE2's.

### 12.5 The miss and its mend: wiring from a source to an output

Wiring from S1 to OUTN (S1's own drain, 9.32 fF here) and from S2 to OUTP (8.77 fF) is at AC ground for
KCL at the source, because the bench holds the outputs at VCM. Its current jωC·v_s, however, flows into
the output source that the bench measures. So it adds to Gm:

    Δ(i_outp − i_outn) = jω[(C_S1,OUTP − C_S1,OUTN)·v_S1 + (C_S2,OUTP − C_S2,OUTN)·v_S2]   (12.2)

The source follows its gate, so the own-drain terms subtract a quadrature current. That is a lag,
which the input terms alone did not have. ota.nodal_transfer and ota.sense_transfer take it as
c_out_same_f (S1–OUTN, S2–OUTP) and c_out_cross_f (S1–OUTP, S2–OUTN); excess_phase takes it as
c_wire_out_same_f and c_wire_out_cross_f; wiring.model_caps_f returns both, per side. These caps stay
in c_s_gnd_f as well, for the KCL at the sources. With these terms the model lies 0.090° from ngspice.
With their default of 0, the phase at six points (first OTA and S1 cell; tt, ss_hot, ff_cold; code 16,
1 MHz, 3 fF and 5 fF wiring) came out bit for bit the same as before the change. The same holds for
the input terms.

The scaling law (12.1) is tested at this one point only (one cell, one corner, one code). It is an
estimate until a re-sized OTA is extracted (DR-34's second half).

## 13. The tail line's settling by ngspice (DR-31)

**Bench.** benches/schematic/ota_line.sp, filled and run by jelly_gm/linesim.py (`line_settle`, `compare`): MR
(the mirror's finger × ref_fingers) a diode on PBIAS from VDD; 8 + k instances of the written OTA on PBIAS
(inputs and outputs tied to VCM, TRACK high for sense_held), the probe XP1 on its own supply VDDP; the DAC as
drawn in units (DAC_UNIT 1 µm / 8 µm, DAC_SWITCH 1 µm / 0.45 µm): a VBN diode of N units at N·iu,
units_by_code[code_to] units always on, |u_from − u_to| units behind one switch that opens (a fall) or
closes (a rise) at 1 µs. iu = b·iu_tt_a, b the cell's bias factor at the corner (1 where the cell holds
none, ota.reference_current_a's rule: build/cell/ota.json holds none).

**Method.** One transient, 201 µs, 20 ns fixed max step. I = I(VDDP); e(t) = |I(t)/I(end) − 1| after the
step; t_settle = the last crossing of e = step/10 less the step time; τ_sim = t_settle / ln(10·jump/step).
A run where e never reaches the tolerance prints never_exceeded = 1 and raises; so does t_settle ≥ half the
window after the step (I(end) then is no final value). The step is the SAR's largest jump
(largest_jump_codes: 16 → 8, jump 0.2889 against the new current, finest step 1/61 = 0.01639), the model
is optimize.tail_line on ota.operating_point of the cell at the code with MD0 from optimize.dac_unit_op
(full_figures' op0), τ = C_line/gm_MR, settle = ln(10·jump/step)·τ = 5.17 τ (settle_time_s).

**Figures** (cell build/cell/ota.json, gate sense; ngspice-45; runs L1–L4 by
`python3 -m jelly_gm.linesim build/cell/ota.json build/cell/ota.spice --corner C --k 3 --vbn-units N`,
started 2026-12-22 08:26:11 UTC, four in parallel, wall 45 s (ss_hot) and 70 s (ff_cold) each; run L5 is
tests/test_linesim.py's ngspice case, 2026-12-22 ≈ 09:31 UTC, 25.8 s wall). By the model at code 0 with b = 1,
the slowest corner is ss_hot (τ 9.89 µs; tt 8.82, sf 8.86, fs 8.80, ff_cold 7.69 µs, k = 3).

| run | corner, k | VBN diode | t_settle sim | τ_sim | model τ, code 8 | model settle, code 8 | sim/model | model τ, code 0 (sizing's) | settle, code 0 |
|---|---|---|---|---|---|---|---|---|---|
| L1 | ss_hot, 3 | 1 unit | 64.8 µs | 12.53 µs | 7.78 µs | 40.3 µs | 1.61 | 9.89 µs | 51.1 µs |
| L2 | ss_hot, 3 | 100 units | 39.0 µs | 7.53 µs | 7.78 µs | 40.3 µs | 0.97 | 9.89 µs | 51.1 µs |
| L3 | ff_cold, 3 | 1 unit | 50.3 µs | 9.73 µs | 6.10 µs | 31.5 µs | 1.60 | 7.69 µs | 39.8 µs |
| L4 | ff_cold, 3 | 100 units | 30.0 µs | 5.79 µs | 6.10 µs | 31.5 µs | 0.95 | 7.69 µs | 39.8 µs |
| L5 | tt, 1 | 1 unit | 54.4 µs | 10.51 µs | 5.72 µs | 29.6 µs | 1.84 | – | – |

The model's C_line at ss_hot, k = 3: 9.96 pF (code 8) on gm_MR 1.28 µS at I_ref 142 nA.

**Reading.** With a stiff VBN (100 units) the line alone settles as tail_line says, within 5 % (L2, L4): a
factor-of-2 error in C_line or gm_MR would show. With VBN from one unit diode at iu (as the bench draws the
DAC), VBN's own settling after the switch moves the step units' source adds 60–85 %: the model leaves
VBN out. Either way the line needs 30–65 µs to settle to a tenth of a step against the FSM's wait of
15 µs (FSM_SETTLE_PERIODS · T_REF_S): this cell does not meet DR-31's constraint.

**Not covered, weaknesses.** The cell holds no bias factors, so every corner ran at b = 1 (the sizing's
b differs at ss_hot and ff_cold). The largest jump lands on code 8; the sizing's figure at code 0 is the
model's alone (no SAR jump of that size lands on code 0). The bench switches the step's net units behind
one switch; the drawn DAC toggles two groups at 16 → 8 (TRIM4 off, TRIM3 on). Only falling steps were
run; the rising case is drawn but not simulated. The chip's VBN source is not drawn: the unit diode is
the bench's. The settled rule trusts I(end) once t_settle is within half the window.

The bench has since changed: §14 reads PBIAS on the probe's tail current, adds NBIAS and the hold, and
gives the reason for the change.

## 14. The tail line with NBIAS and the hold (DR-31, DR-38)

### 14.1 Bench and conditions
benches/schematic/ota_line.sp, filled and run by jelly_gm/linesim.py (`line_settle`, `covers`,
`model_nbias`). It is the bench of §13 with three additions. First, one generator nbias_gen (XGEN, on PBIAS
and VCM) drives the NBIAS port of all 8 + k OTAs. Second, TRACK of every OTA falls, with a 10 ns edge, at
t_hold = t_step + FSM_SETTLE_PERIODS·T_REF_S = 1 µs + 64 · 0.234 µs = 16 µs. Third, the probe XP1 has input
sources of its own, and 0 V sources hold its outputs at VCM. Conditions:
- Nominal devices: the corner's plain MOS section, so no device is in a mismatch draw.
- No bench reference: PBIAS carries the DAC's current, from a one-unit VBN diode at b·iu_tt_a, with b the
  cell's bias factor.
- The other OTAs have their inputs and outputs tied to VCM. Every output is held, so every CMFB loop is open.
- The generator and the OTAs share VDD. The probe has its own supply, VDDP.
- Fixed max step 20 ns; ngspice's default tolerances.

### 14.2 Method
Each deck runs one transient (221 µs). The lines' window runs from t_step to t_win = t_step + 200 µs.
- **PBIAS**: I_P is the probe's tail current (ids of MT1). The error is e_P = |I_P(t)/I_P(t_win) − 1|.
  t_settle,P is the last time e_P crosses a tenth of the finest step, less t_step. Then
  τ_P = t_settle,P / ln(10·jump/step), as in §13.
- **NBIAS**: the same measure on the probe's sink current (ids of MK1). This gives t_settle,N and
  τ_N,eff = t_settle,N / ln(10·jump/step): NBIAS as the sinks see it, PBIAS's settling through the
  generator followed by NBIAS's own. The lag t_settle,N − t_settle,P is about NBIAS's own τ when that τ is
  well below PBIAS's. `model_nbias` gives that τ as τ_N = ((8 + k) + r)·C_stack/(r·gm_MK). Here r is the
  generator's ratio (10), and C_stack is the tables' cgg of the sink's equivalent device times q² (q units
  in series). As r grows without bound, τ_N falls to a floor of C_stack/gm_MK.
- **Residuals at the hold**: r_P = I_P(t_hold)/I_P(t_win) − 1, and r_K is the same ratio for the sink.
- **The hold**: 4 µs after t_win, the probe's inputs step by ±10 mV (v_id = 20 mV). Then
  Gm_late = Δ(i(VOP) − i(VON))/v_id, from averages over the 4 µs before the step and over the 10 µs that
  start 6 µs after it. A second deck is identical except that TRACK falls at 181 µs, 20 µs before t_win,
  when both lines have settled. The figure is ε_hold = Gm_late(FSM's wait)/Gm_late(long wait) − 1.
  - ε_hold is the Gm error of the state the hold froze (V_G3H), read once both lines have settled, so the
    tail's own residual is not in it.
  - The switch's pedestal and the read's non-linearity are the same in both decks and cancel.
  - The deck also prints ΔV_G3H (the first deck's less the second's).
- **The constraint** (`covers`), with both parts required:
  - 6·max(τ_P, τ_N,eff) ≤ the FSM's wait less the sizing's margin (DR-31);
  - |ε_hold| ≤ a tenth of the finest step (DR-38, with DR-31's tolerance).
  At a frozen gate, Gm at the start of the trial is ≈ (1 + ε_hold)(1 + r_P) − 1. This is an estimate, not
  a read: ρ follows V_G3H − V_in,CM, not the tail current, so Gm ∝ I_tail. The r_P part of it is the lines'
  criterion.
- **Why the tail current and not I(VDDP)** (§13's measure). A voltage source's branch current carries the
  trapezoidal rule's point-to-point ringing:
  - 2.7·10⁻⁵ of I at the default reltol, 6.8·10⁻⁴ at reltol 10⁻⁵, and ±3·10⁻⁴ after the hold's edge
    (scratch run LX1);
  - against a tolerance of 1.39·10⁻³, this moved t_settle,P by 0.9 µs between the two reltols;
  - a device's ids is computed from the node voltages and shows none of this ringing.
  On the tail current, LN1's case at the default reltol and at reltol 10⁻⁵ (scratch run LX2) agrees to 6 ns
  on t_settle,P, 6 ns on t_settle,N and 2.3·10⁻⁶ on ε_hold.

### 14.3 Figures
Cell build/j3n/ota.json, written by `python3 -m jelly_gm.cli cell --record docs/sizing_1e6.json --candidate
--out build/j3n/ota.json --netlist build/j3n/ota.spice` (the 1 Mb/s record's candidate, gate sense_held) (run J3's record; since run R2 took docs/sizing_1e6.json it is tests/cases/sizing_1e6_j3.json).
k = 2. Step 16 → 8: this is DR-38's case and also the SAR's largest jump (largest_jump_codes). The jump is
0.2273 against the new current; the finest step is 1/72 = 1.389 %, so the tolerance is 0.139 %. ngspice-45,
two runs at a time, two decks each:

| run | command (UTC, 2026-12-22) | wall |
|---|---|---|
| LN1 | `python3 -m jelly_gm.linesim build/j3n/ota.json build/j3n/ota.spice --corner ss_hot --k 2 --workdir build/ln/LN1` (22:01:58, commit f06a73c) | 67.8 s |
| LN2 | the same, `--corner tt`, `build/ln/LN2` (22:01:58, f06a73c) | 69.7 s |
| LN3 | LN1 with `--wait-periods 128` (a 30 µs wait), `build/ln/LN3` (22:07:29, 05de8f4) | 90.8 s |
| LN4 | LN2 with `--wait-periods 128`, `build/ln/LN4` (22:07:29, 05de8f4) | 90.8 s |
| LN5 | `python3 -m pytest -q -s tests/test_linesim.py` (22:12:11, 93 passed; its one ngspice case: S1's cell, gate sense, no hold, tt, k = 1, 16 → 8) | 28.9 s |

| figure | LN1 ss_hot, 15 µs | LN2 tt, 15 µs | LN3 ss_hot, 30 µs | LN4 tt, 30 µs |
|---|---|---|---|---|
| t_settle,P / τ_P | 24.02 / 4.71 µs | 23.19 / 4.55 µs | 24.02 / 4.71 µs | 23.19 / 4.55 µs |
| t_settle,N / τ_N,eff | 24.61 / 4.83 µs | 23.75 / 4.66 µs | 24.61 / 4.83 µs | 23.75 / 4.66 µs |
| NBIAS lag (model τ_N, code 8) | 0.59 (0.45) µs | 0.57 (0.44) µs | 0.59 µs | 0.57 µs |
| r_P, r_K at the hold | +0.741 %, +0.835 % | +0.681 %, +0.768 % | +0.059 %, +0.063 % | +0.051 %, +0.055 % |
| ΔV_G3H (FSM's − long wait) | −86 µV | −65 µV | −5 µV | −4 µV |
| Gm_late FSM / long | 4.22854 / 4.22295 µS | 4.78822 / 4.78252 µS | 4.22324 / 4.22295 µS | 4.78279 / 4.78252 µS |
| ε_hold (limit 0.139 %) | +0.132 % met | +0.119 % met | +0.007 % met | +0.006 % met |
| Gm at the trial's start (estimate) | +0.87 % | +0.80 % | +0.07 % | +0.06 % |
| 6τ of the slower line (NBIAS) against the wait | 28.97 against 15 µs: missed | 27.96 against 15 µs: missed | 28.97 against 30 µs: met | 27.96 against 30 µs: met |
| covers | no | no | yes | yes |

LN5, S1's cell: t_settle,P 56.95 µs (τ_P 11.01 µs against the model's 5.72 µs; §13's L5 read 54.4 µs on the
supply current, without the generator), t_settle,N 59.06 µs, lag 2.11 µs against model_nbias's 1.72 µs.

The model (optimize.tail_line, code 8) gives τ_P = 1.83 µs at ss_hot and 1.73 µs at tt, so the bench
reads 2.58 and 2.62 times the model. Sources of the remaining figures: V(NBIAS) at the end is 0.8932 V
(ss_hot) and 0.8625 V (tt); I_K at the end is 80.8 nA and 73.6 nA; model_nbias gives τ_N 0.454 µs
(ss_hot) and 0.440 µs (tt), with a floor of 0.227 µs and 0.220 µs.

### 14.4 Reading
- **The FSM's 15 µs covers neither line.** The slower line is NBIAS (τ_N,eff 4.83 µs at ss_hot), and
  6τ_N,eff = 29.0 µs. Both lines settle to a tenth of a step only at 24.0 µs (PBIAS) and 24.6 µs (NBIAS),
  9.0 and 9.6 µs after the hold. At the hold the tail is still 0.74 % high, half of a finest step.
- **What would cover it.** A wait of at least 6 · 4.83 µs / T_REF_S = 124 periods; 128 periods (30 µs)
  covers both lines and the hold at ss_hot and tt (LN3, LN4). The other way is a stronger MR (DR-31).
- **NBIAS at 10 sinks' current is not what misses.** It settles 0.59 µs after PBIAS, against
  model_nbias's 0.45 µs. It is late against the 15 µs wait only because PBIAS is: NBIAS follows PBIAS
  through the generator, so no ratio can bring it in before PBIAS. Raising the ratio without bound would
  save at most 0.59 − 0.23 = 0.36 µs of NBIAS's own lag, by model_nbias's floor. The ratio of 10 is left
  as written.
- **The hold meets its tolerance, narrowly.** NBIAS follows PBIAS, so at the hold the sink-to-tail ratio is
  off by only r_K − r_P = +0.094 % (ss_hot). DR-38's 2.1 % was for NBIAS at one sink's current. V_G3H is
  held 86 µV low, and ε_hold = +0.132 % against the 0.139 % tolerance: a 5 % margin at ss_hot and 14 % at
  tt. The Gm read per held volt is −15.4 V⁻¹ (ss_hot) and −18.3 V⁻¹ (tt).

### 14.5 Not covered, weaknesses
- Only the falling step 16 → 8, at ss_hot and tt. ff_cold, sf and fs, rising steps, and other SAR jumps were
  not run.
- The hold's margin is 5 % at ss_hot. A slower NBIAS, or any corner not run, could cross it.
- ε_hold comes from a 20 mV differential step at one instant, not from an AC Gm. Both decks read it the same
  way.
- Gm at the trial's start is an estimate ((1 + ε_hold)(1 + r_P) − 1), not a read. Gm was not read during the
  trial.
- ΔV_G3H is not explained in full. The sink-to-tail ratio alone, r_P/(gm/ID)_pair − r_K/(gm/ID)_MX, gives
  −42 µV (ss_hot) and −32 µV (tt) against −86 µV and −65 µV measured: about half. The gm/ID values are the
  tables', 22.5 V⁻¹ and 27.6 V⁻¹ (ota.operating_point, code 8).
- No mismatch is in the bench. The generator's ratio error (DR-39) moves the final value of every OTA
  alike; the bench does not show its effect on settling.
- τ_N,eff is a two-pole cascade read as one τ, so 6τ_N,eff is DR-31's single-pole rule applied to it.
- The model's tail_line leaves out the generator's feed gates on PBIAS: 10 feed stacks, 0.80 pF against the
  model's 4.92 pF at ss_hot, code 8 (+16 %). optimize.tail_line was not changed. The bench reads τ_P
  2.6 times the model's, most of it VBN's own settling (§13).
- The bench's VBN is one unit's diode (§13). The step's units sit behind one switch. The chip's VBN source
  is not drawn.
- Each ngspice-45 process of these runs showed two busy threads although OMP_NUM_THREADS=1 (user time about
  twice the wall time); since commit 03971cc every run's .spiceinit sets `num_threads=1` (jelly_gm/kit.py).
- LX1 and LX2 are scratch runs (21:31–21:51 UTC), made before commit f06a73c.
  - LX1 measured PBIAS on the supply current. It ran LN1's case through line_settle at the default reltol,
    10⁻⁴ and 10⁻⁵ (t_settle,P 24.19, 25.07 and 25.05 µs). Two of its decks (the default reltol and 10⁻⁵)
    also had their waveforms written out; in those decks the Gm step was at t_win.
  - LX2 ran LN1's case on the tail current through line_settle, at both the default reltol and 10⁻⁵.
  - Their waveforms are not kept.

## 15. σ(Gm) device by device (design review DR-35, DR-36)

DR-36 (*Design review of the channel filter plan*) finds the loop's model of σ/mean of Gm missing the terms
that dominate, and asks for σ(Gm) device by device: each instance's one-sigma shift of its threshold, mobility
factor, width and length, one at a time in one ngspice process, their root sum of squares held against ≥ 160
seeds. `jelly-gm match` (jelly_gm/match.py) gives it. The cell here is J3's candidate, the 1 Mb/s judged
record's OTA as written at commit ea7685b (tests/cases/j3_candidate_ota.json and .spice, gate sense_held,
the sense's sink gate on the load diode's node NCM: the circuit as judged), at tt, code 17, b = 1.0
(I_ref = 527.8 nA, otasim.i_ref_a).

### 15.1 Method

**The kit's shifts, read, not retyped.** The corner's mismatch section (cornerMOShv.lib mos_tt_mismatch)
names the files it includes. Their `.param` lines give the one-sigma constants and their model subcircuits
give each instance parameter's draw as agauss(nom, avar, sig). ngspice's agauss has the standard deviation
avar/sig, and sig is 1 (0 with mm_ok = 0: out of the draw). For an instance of width W (total), length L and
multiplier m, in µm, match evaluates:

    (15.1)  σ_VT = A_VT/√(m·W·L),   σ_f = A_f/√(m·W·L),   σ_W = ΔW,   σ_L = ΔL

From the kit: A_VT = 4.5 mV·µm (PMOS) and 7 mV·µm (NMOS); A_f = 0.4 and 0.5 %·µm; ΔW = ΔL = 3 nm, W the
total width (§4.9). A device kind, or one of the four parameters, without such a formula fails, as does a
constant that no `.param` defines.

**One process, one shift at a time.** benches/schematic/ota_match.sp is the AC bench of ota_ac.sp (±0.5 V
ac inputs at VCM, 1 kHz, PBIAS from the bench's reference diode at reference_scale × I_ref) on the corner's
nominal section mos_tt. Its control block reads Gm₀. Then, for each of the 28 MOS instances and 4
parameters, at k = +1 and then −1, it reads the parameter (`let n = @n.xdut.xm3_1.nsg13_hv_pmos[l]`),
sets `alter … = nominal + k·σ` and reads it back. It then runs `ac`, reads Gm and the device's own ids,
vgs and vds, and restores the parameter with the netlist's own text (`166.882u`), so that ngspice parses
the same number. Gm₀ is read again at the end. That makes 226 AC analyses. A second run takes the largest
term to ±3σ (4 more analyses). Per term, share and sum:

    (15.2)  t_i = [Gm(p_i + σ_i) − Gm(p_i − σ_i)] / (2·Gm₀)
    (15.3)  (σ/mean)² = Σ_i t_i²,   share_i = t_i² / Σ_j t_j²,   σ_g² = Σ_{i ∈ g} t_i²

where a group g is a netlist role (pair, degen, tail, cmfb_tail, cmfb_pair, load, feed, shifter, sink,
hold_switch). Each of the following fails the run:
- a failed run, an unprinted or garbled figure, or an operating point found only by the transient op;
- a parameter that reads other than the formula's nominal before the alter, or other than the value set
  after it;
- an alter that did not take. Either the device's own ids, vgs and vds are unchanged within 1e−8 (the
  least move at this cell is 1.5e−7, XMX1's W), or Gm is unchanged at one sign while it moves at the other;
- Gm₀ at the end, or in the second run, off the first by more than 1e−6.

A term can be exactly zero. With the outputs held, the output loads ML1 and ML2 move only the current into
the holding sources.

**Alter of W and L takes on this PSP instance** (the OSDI psp103 model of the kit, ngspice-45). A scratch
deck on J3's cell (2026-12-22, before MA1, not committed) read PSP's own outputs after an alter of XM1 (17
fingers):
- W + 3 nm moved weff by 3 nm/17 (9.816588 → 9.816765 µm);
- L + 3 nm moved leff by 3 nm (0.717445 → 0.720445 µm);
- delvto + 10 mV moved vto by 10.000 mV.

No op output shows factuo alone: beff depends on the bias. Test test_alter_of_w_and_l_equals_the_netlist_edited
writes XM3_1's W, then its L, +3 nm into the netlist and runs a fresh AC. Gm moved −3.208735e−3 against the
alter's −3.208733e−3 for L, and 1.6154e−5 against 1.6184e−5 for W (0.2 %, the op's history below).

**An op depends on the ones before it.** At the 1e−8 level, each op's result depends on the ops before it.
Gm₀ read at the end moved −1.5e−9 (held) and +1.1e−8 (shorted), and the zero terms of ML1 and ML2 (held) read
up to 2.7e−8. Terms below ≈ 3e−8 are not resolved, and they carry less than 1e−12 of the variance.

**Outputs.** held: both outputs at VCM by 0 V sources, the CMFB loop open (the project's bench), Gm =
real(i(vop) − i(von)). shorted: one 0 V source between the outputs, their common mode left to the CMFB,
Gm = real(2·i(vsh)). The 160-seed bench (§11) takes the same option (mcspread `--outputs`, default held).
On the shorted bench, 3 of the 224 ops at ngspice's default 100 DC iterations failed gmin stepping,
source stepping and the transient op (a first attempt at this cell before MA4, the same deck without itl1). After such a failure ngspice printed the
previous step's Gm, with the device's vds as nan; the run's error lines failed it. The bench therefore sets
itl1 = 1000: no op fails on either bench, and the held figures are the same to the printed digit.

### 15.2 Runs

Machine: 8 cores, shared with other work (load ≈ 18 when read at 21:44 UTC); ngspice-45. One ngspice run of
the match deck, read while it ran with OMP_NUM_THREADS=1, had two threads of equal CPU time, and its CPU time
was 1.9× its wall time (the runs of this section; since commit 03971cc every run sets `num_threads=1`).

| run | what | command | started (UTC, 2026-12-22), wall |
|---|---|---|---|
| MA1 | 160 seeds, held (commit 6e64190) | `python3 -m jelly_gm.mcspread tests/cases/j3_candidate_ota.json tests/cases/j3_candidate_ota.spice --corner tt --code 17 --bias-factor 1.0 --seeds 160 --jobs 4 --outputs held --workdir D` | 22:10:33, 36.0 s |
| MA2 | 160 seeds, shorted (6e64190) | the same with `--outputs shorted` | 22:11:09, 41.7 s |
| MA3 | contributions, held (b588781) | `python3 -m jelly_gm.cli match tests/cases/j3_candidate_ota.json tests/cases/j3_candidate_ota.spice --corner tt --code 17 --bias-factor 1.0 --outputs held --workdir D --chart docs/sigma_gm_j3_held.png` | 22:22:38, 35.7 s, 2 ngspice runs |
| MA4 | contributions, shorted (b588781) | the same with `--outputs shorted --chart docs/sigma_gm_j3_shorted.png` | 22:23:13, 48.0 s, 2 ngspice runs |
| MA5 | the kit's draws (scratch, a script in /tmp, not committed) | MA1's and MA2's decks with every MOS's delvto, factuo, w and l printed, seeds 1…160, 4 jobs | 22:24:21, 49 s and 61 s |

MA1 and MA2 repeat the design review's every-device figures (DR-35) to the printed digit: 2.740 % and 1.340 %.

### 15.3 Contributions by device

σ part = √(Σ over the device's four terms of t²), in % of Gm. share = part of σ² (%). The largest term is
named by its parameter. Gm₀ = 5.586238 µS (held, MA3) and 5.563179 µS (shorted, MA4).

| device | role | held: σ part (MA3) | held: share | largest term | shorted: σ part (MA4) | shorted: share | largest term |
|---|---|---|---|---|---|---|---|
| XML3 | load (diode) | 1.6746 % | 43.21 % | delvto | 0.0025 % | 0.00 % | delvto |
| XMCA1, XMCA2, XMCB1, XMCB2 (each) | cmfb_pair | 0.7010 % | 7.57 % | delvto | 0.0010 % | 0.00 % | delvto |
| XM3_1, XM3_2 (each) | degen | 0.6741 % | 7.00 % | delvto | 0.6761 % | 24.85 % | delvto |
| XMK1 | sink | 0.4784 % | 3.53 % | delvto | 0.4518 % | 11.10 % | delvto |
| XMC1, XMC2 (each) | cmfb_tail | 0.3309 % | 1.69 % | delvto | 0.0005 % | 0.00 % | delvto |
| XMK2 | sink | 0.2731 % | 1.15 % | delvto | 0.2580 % | 3.62 % | delvto |
| XMK3 | sink | 0.2209 % | 0.75 % | delvto | 0.2087 % | 2.37 % | delvto |
| XMK4 | sink | 0.1931 % | 0.57 % | delvto | 0.1825 % | 1.81 % | delvto |
| XMX1…XMX6 (each) | shifter | 0.176…0.183 % | 0.48…0.52 % | delvto | 0.176…0.184 % | 1.69…1.84 % | delvto |
| XMT1, XMT2 (each) | tail | 0.0583 % | 0.05 % | delvto | 0.2116 % | 2.43 % | delvto |
| XMF2 | feed | 0.0497 % | 0.04 % | delvto | 0.0241 % | 0.03 % | delvto |
| XMF1 | feed | 0.0257 % | 0.01 % | delvto | 0.0125 % | 0.01 % | delvto |
| XM1, XM2 (each) | pair | 0.0041 % | 0.00 % | l | 0.0042 % | 0.00 % | l |
| XML1, XML2 (each) | load (outputs) | 0.0000 % | 0.00 % | – | 0.3826 % | 7.96 % | delvto |
| XMH | hold_switch | 0.0000 % | 0.00 % | – | 0.0000 % | 0.00 % | – |

By parameter (√Σt² over every device): delvto 2.424 % / 1.237 %, factuo 0.216 % / 0.099 %, W 0.537 % /
0.152 %, L 0.529 % / 0.527 % (held / shorted). The thresholds carry 90.5 % / 83.1 % of the variance.

The largest term at ±3σ (non-linearity):
- held, XML3's threshold: +4.724 % against 3 × (+1σ) = +4.747 %, and −4.787 % against −4.768 % (MA3);
- shorted, XM3_2's threshold: −1.797 % against −1.787 %, and +1.765 % against +1.776 % (MA4).

Both are within 0.6 % of linear.

![σ(Gm) shares, outputs held (run MA3)](sigma_gm_j3_held.png)
![σ(Gm) shares, outputs shorted (run MA4)](sigma_gm_j3_shorted.png)

**Reading.** With the outputs held, the CMFB loop is open. NCM is then ML3's diode, fed by the CMFB pairs'
VCM sides, so ML3's and the CMFB's mismatch moves V(NCM). That moves the sink's current, M3's gate and ρ:
loads and CMFB carry 76.9 % of the variance. With the outputs shorted, the CMFB loop sets the outputs'
common mode so that ML1 and ML2 carry the tails' current. V(NCM) then follows ML1's and ML2's thresholds,
and ML3, the CMFB pairs and their tails drop out (< 0.01 %). M3 (49.7 %) and the sense (sink 18.9 %,
shifter 10.6 %) lead. On both benches the pair's threshold barely moves Gm: the sense lifts M3's gate with
the sources (§11.3).

### 15.4 By group and in sum, against the seeds

The design review's figures come from its own 160-seed runs with only the named groups in the draw (DR-35;
the M3, sense and pair figures from the issue "The OTA's Gm spread explained device by device"). Their
95 % interval at n = 160 is the figure × (1 ∓ 0.110), by (11.1). Only the every-device figures were re-run
here (MA1, MA2). The contribution sets are √Σt² over their terms (15.3).

| in the draw | held: contributions (MA3) | held: 160 seeds | held: inside? | shorted: contributions (MA4) | shorted: 160 seeds | shorted: inside? |
|---|---|---|---|---|---|---|
| every device | **2.548 %** | **2.740 %** (MA1), 95 %: 2.439…3.041 % | yes | **1.356 %** | **1.340 %** (MA2), 95 %: 1.193…1.487 % | yes |
| loads and CMFB only | 2.234 % | 2.560 % (review), 2.279…2.841 % | **no** | 0.541 % | 0.580 % (review), 0.516…0.644 % | yes |
| every device but loads and CMFB | 1.225 % | 1.236 % (review), 1.100…1.372 % | yes | 1.244 % | 1.248 % (review), 1.111…1.385 % | yes |
| M3 only | 0.953 % | 0.944 % (review), 0.840…1.048 % | yes | 0.956 % | – | – |
| the sense only (feed, MX, sink, hold switch) | 0.765 % | 0.776 % (review), 0.691…0.861 % | yes | 0.737 % | – | – |
| the pair only | 0.0059 % | 0.010 % (review), 0.0089…0.0111 % | **no** | 0.0059 % | – | – |

**The sum lies inside the 160 seeds' 95 % interval on both benches**: 2.548 % in 2.439…3.041 % (held, 0.930 of
the seeds' figure) and 1.356 % in 1.193…1.487 % (shorted, 1.012).

**Why the held sum reads 7 % below its seeds (MA5).** MA5 printed the kit's draw of every parameter at
every seed. In units of match's σ, the 17 920 draws have a standard deviation of 1.0085 and a mean of 0.004.
By parameter the figures are 0.996 (delvto), 1.036 (factuo), 1.000 (W) and 1.002 (L). The kit's σ is the
one match reads; factuo's 1.036 lies 3.4 standard errors high, but factuo carries 0.7 % of the variance.
Gm predicted per seed as Gm₀·(1 + Σ_i t_i x_i), with x_i the seed's draw in σ, follows the seeds' Gm with
a correlation of 0.9999, residual σ 0.032 % (held) and 0.024 % (shorted). The prediction's own σ over the
same 160 draws is 2.735 % held (the seeds: 2.740 %) and 1.338 % shorted (1.340 %). The linear sum thus
explains each seed. The gap between the expected sum (2.548 %) and the seeds (2.740 %) is this sample's
draw: its loads-and-CMFB part reads 2.433 % against the expected 2.234 %.

**Misses** (group figures outside the review's interval):
- *Held, loads and CMFB only*: 2.234 % against 2.560 % (review), 12.7 % low, just below 2.279 %. Cause,
  by MA5: the draw. The same part of MA1's draw reads 2.433 % linear, 8.9 % above its expectation. The
  review's subset run draws anew (the kit's draw changes with the devices in it, §11.4), so its figure is
  another sample of the same σ. It is not re-run here.
- *The pair only*: 0.0059 % against 0.010 %. Part of the pair's effect is second order. XM1's
  threshold moves Gm −1.80e−5 at +1σ and −0.36e−5 at −1σ (MA3): the same sign, a part that (15.2) leaves
  out. Each term's second-order part q = (move(+1σ) + move(−1σ))/2 gives a σ of √2·|q|. Over the pair's
  eight terms that is 0.0027 %, or 0.0065 % with the linear part. This is a reading of MA3's moves, not a
  run. It does not reach 0.010 %, and the cross term of M1's and M2's thresholds (an offset acts through
  their difference) is not run. At 1e−5 of the variance this miss does not move the sum.

### 15.5 Tests (tests/test_match.py) and what is not covered

Tests:
- the kit's formulas: a hand device, W 10 µm by L 1 µm: σ_VT = 1.42302 mV (PMOS);
- failures: a made-up kind nokit, a kit copy without the PMOS factuo draw or without the .param of
  σ_VT, and the process nokit each fail;
- the cell against its netlist: an extra or a missing instance fails;
- the deck's text, held and shorted;
- a stand-in ngspice that answers each alter with a set Gm. Known terms (3 % and 4 %) come back as a 5 %
  sum with shares of 36 % and 64 %, and a quadratic part shows at ±3σ. Each of these fails: a missing,
  garbled or NaN figure, a failed run, an alter that did not take (own op unchanged; Gm unchanged at one
  sign only), a read-back off its value, a restore that moved by 1.1e−6 (0.9e−6 passes), and every term
  zero;
- the sort in both orders and the sum of known terms;
- the comparison just inside and just past each end of the interval;
- the command's `name = value` lines (each led by the condition), its chart and its failures.

Then ngspice on J3's candidate (held):
- the contributions: 112 terms, ML1 and ML2 below 1e−6, sets consistent;
- alter of W and L against the netlist edited (§15.1);
- the deliberate test bug tests/faults/match_drops_length_term.patch against 12 seeds (1…12, held:
  95 % 1.407…3.427 %). The bug doubles σ_VT, because dropping L moves the sum too little to catch: it would
  read 2.492 % held and 1.250 % shorted, −2.2 % and −7.8 %, against the interval's ±11 % at 160 seeds. The
  product's 2.548 % lies inside the interval; the bug's 4.910 % lies outside it.

Twelve seeds keep both decisive with room. Over MA1's seeds 1…n the product's sum lies inside and the
bug's outside at each n tried: 6, 8, 10, 12, 16, 20, 24, 30, 40 and 160. At n = 12 the bug's sum lies 43 % above the
interval's top, and the product's 1.8× above its bottom. The ngspice part costs 18 runs. The file's result
is in §15.6.

Not covered:
- one design (J3's candidate), one corner (tt), one code (17). DR-36 asks for two designs; the second is
  the re-sized one, which does not exist yet;
- the capacitors and resistors stay out of the draw, as on the 160-seed bench;
- second-order and cross terms are left out. Their size shows only through the ±3σ run of the largest term
  and through MA5's residual (0.03 %);
- the sum's own uncertainty is not given, since the terms are not samples;
- the loop's use of the sum (DR-36's build item 2) is in jelly_gm/judge.py (simulate_spread, docs/sizing.md
  §2.14).

### 15.6 Test runs

| run | command | started (UTC, 2026-12-22), commit | result |
|---|---|---|---|
| MA6 | `python3 -m pytest -q -rxX tests/test_match.py tests/test_mcspread.py` | 22:31:20, 64bf487 | 85 passed, 1 xfailed (§11.2's listed miss), 137.9 s |
| MA7 | `python3 -m pytest -q -s --durations=6 tests/test_match.py` | 22:33:57, 64bf487 | 54 passed, 73.7 s: the contributions 36.8 s, the deliberate test bug with its 12 seeds 34.7 s, the rest under 1 s each |
| MA8 | as MA6, after the contributions' failures were all made kit.KitError (one case more) | 22:36:16, 381a6c5 | 86 passed, 1 xfailed, 72.9 s |

MA7 printed the sums (product 2.548 %, bug 4.910 %, 12 seeds' 95 % 1.407…3.427 %) and the alter against the
netlist edit (§15.1).

### 15.7 J3's candidate with the sink on NBIAS (runs MN1–MN3), and the model's groups

The same candidate written by the cell writer with the generator (docs/ota.md §11.4; build/j3n, tt, code 17,
b = 1; 2026-12-22 22:39 UTC, on the tree committed as d9e0b81, the commands of §15.2 with `--outputs held` (MN1),
`--outputs shorted` (MN2), and `python3 -m jelly_gm.mcspread … --outputs shorted --seeds 160 --jobs 4` (MN3);
the held 160 seeds are run NB1 of docs/ota.md §11.4). The generator and the bench reference are out of the
draw; 28 MOS instances of the cell (the generator's are not the cell's).

| group | contributions, held (MN1) | contributions, shorted (MN2) | the loop's model (optimize.spread_terms, tt, code 18) |
|---|---|---|---|
| degen (M3) | 0.957 % | 0.957 % | 0.864 % (m3_vt 0.853, m3_beta 0.138) |
| sink (MK) | 0.629 % | 0.629 % | 0.535 % (mx_bias) |
| shifter (MX) | 0.441 % | 0.441 % | 0.356 % (mx_vt 0.356, mx_beta 0.017) |
| tail | 0.082 % | 0.082 % | 0.272 % (tails) |
| feed | 0.057 % | 0.057 % | – |
| pair | 0.006 % | 0.006 % | – |
| loads, CMFB pairs and tails | 0.000 % | 0.0002 % | – |
| **root sum of squares** | **1.231 %** | **1.231 %** | **1.111 %** |
| 160 seeds (95 % interval) | 1.159 % (1.032…1.287 %), NB1 | 1.159 % (1.032…1.287 %), MN3 | |

With the sink's gate off NCM the two benches read the same to four digits, by contributions and by seeds:
the loads' and CMFB's share (2.234 % held, 0.541 % shorted, §15.4) is gone, and the output's common-mode
loop no longer matters. The sum lies inside the seeds' interval on both benches (1.231 % against
1.032…1.287 %, 1.06 of the seeds' figure).

Groups above a tenth of the variance: degen (60.4 %), sink (26.1 %), shifter (12.8 %); the model carries
each of them (m3, mx_bias, mx). Its terms read 10 %, 15 % and 19 % low and its tails term 3.3× high; the
judge takes σ/mean from the contributions in every judged pass and the reduced model is corrected at the
anchor by their ratio (docs/sizing.md §2.14), so the search holds the right slope in M3's and the sense's
areas. The feed (0.057 %) and the pair (0.006 %) lie below a tenth and are not in the model.

### 15.8 Run R2's design (the re-sized 1 Mb/s candidate, runs MN4, MN5)

Run R2's closest candidate (docs/sizing_1e6.json, `jelly-gm cell --record docs/sizing_1e6.json --candidate`;
docs/sizing.md §9.6), tt, its landed code 18, b = 1; 2026-12-22 23:38 UTC on 454cbbb: `jelly-gm match … --code
18 --outputs held` (MN4) and `--outputs shorted` (MN5); the 160 seeds are R2's own spread check (held) and
its loop figure the judge's contributions in R2.

| group | contributions, held (MN4) | shorted (MN5) | share of the variance |
|---|---|---|---|
| degen (M3) | 1.260 % | 1.260 % | 77.5 % |
| shifter (MX) | 0.541 % | 0.541 % | 14.3 % |
| sink (MK) | 0.394 % | 0.394 % | 7.6 % |
| tail | 0.099 % | 0.099 % | 0.5 % |
| feed | 0.056 % | 0.056 % | 0.2 % |
| pair | 0.012 % | 0.012 % | 0.01 % |
| loads, CMFB | 0.00001 % | – | 0 |
| **root sum of squares** | **1.4315 %** | **1.4315 %** | |
| 160 seeds (95 % interval) | 1.420 % (1.264…1.576 %), R2's spread check; MN6 repeats it to the fourth digit | 1.420 % (1.264…1.576 %), MN7 | |

MN6 and MN7 (2026-12-22 23:45 UTC, on 6c5f914): `python3 -m jelly_gm.mcspread build/r2d/ota.json
build/r2d/ota.spice --code 18 --seeds 160 --jobs 4 --outputs held` and `--outputs shorted` on the cell
written from R2's record (14.8 s each). The sum lies inside the seeds' interval on both benches (1.008 of
the seeds' figure): the second design of DR-36. M3 carries three quarters of
the variance: the search holds M3 small because its composite excess phase binds (docs/sizing.md §9.6).
Chart: docs/sigma_gm_r2_held.png (MN4).
