# gm/ID tables of sg13_hv_nmos and sg13_hv_pmos

The tool's foundation (*jelly-gm: architecture*, §3, stages `tables` and `lookup`): tables of
the kit's 3.3 V devices, swept in batch ngspice at the specification's five corners, and a
look-up that interpolates them. Code: jelly_gm/kit.py, jelly_gm/tables.py, jelly_gm/lookup.py,
jelly_gm/charts.py, jelly_gm/cli.py. Built by `make tables` into build/tables/ (never
committed); charts by `make charts` into docs/charts/ (committed).

Runs named here:
- **T1**: `make tables` in the working tree on 2026-12-21, 21:10–21:11 UTC, 8 cores
  (tables built 21:11:00–21:11:24 UTC; ngspice-45, kit models sha256 563c2f682e9d…).
- **P1**: `python3 -m pytest -q -s tests` on T1's tables, 2026-12-21 21:13–21:15 UTC; every
  figure of §5 and §8 is a line it printed (four tests that read `make`'s netlist and layout
  failed in it, those not being built yet; the `make test` after it passed all 143).
- **P2**: `python3 -m pytest -q -s tests/test_tables.py -k ispec` on T1's tables, 21:16 UTC: the
  hand check of I_spec in §3.
- **P3**: `python3 -m pytest -q -s tests/test_tables_vs_ngspice.py -k "every_other or operating"`
  on T1's tables, 21:40 UTC: the rows of gds, gmb, C_gg, C_gs, C_gd and vth in §5.
- **C1**: `make charts` on T1's tables (docs/charts/README.md names it in each caption).

## 1. What a table is

One file per device and corner, build/tables/{device}\_{corner}.npz: ten tables (2 devices × 5
corners). Each holds, on the grid of §2, PSP's operating-point outputs and the quantities
derived from them (§3), as float32 arrays of shape (L, VDS, VSB, VGS), and its metadata as JSON:
device, corner, process, temperature, grid, the flicker exponent EF, the ngspice version
(`ngspice -v`), the kit (its CHANGELOG's first dated heading and a sha256 over
cornerMOShv.lib, sg13g2_moshv_mod.lib and sg13g2_moshv_parm.lib; the kit carries no version
file), the run's folder, its wall time and build time. A table is 36 MB; the ten 368 MB.

## 2. The sweep

The corners are read from signoff/channel_filter.limits.toml with tomllib (kit.corners()), so
the tables and the sign-off use the same five; each table loads `.lib cornerMOShv.lib
mos_<process>` once and runs at its corner's temperature (`.temp`): tt, sf, fs 27 °C, ss_hot
85 °C, ff_cold −40 °C. The supply of a corner does not enter a device table.

| axis | values | note |
|---|---|---|
| L | NMOS 0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.3, 1.6, 2.0, 2.5, 3.2, 4.0, 5.0, 6.3, 8.0, 10 µm; PMOS 0.40, 0.45, then as NMOS | the model's valid range (cornerMOShv.lib header) |
| W | 10 µm, one finger | the model's widest finger; see §5.4 for narrower ones |
| VDS | 0.05, 0.1, 0.2, 0.3, 0.45, 0.7, 1.0, 1.65, 2.4, 3.3 V | magnitudes (PMOS: VSD) |
| VSB | 0 … 2.0 V in 0.2 V | magnitudes (PMOS: VBS); the PMOS current falls about 27× per 0.3 V of VBS in weak inversion, an earlier 0.3 V step (a scratch build) missed a direct operating point by 1.8 % between its lines |
| VGS | 0 … 3.3 V in 10 mV | magnitudes (PMOS: VSG) |

One ngspice batch run per device and corner (jelly_gm/tables.py, `deck_text`): one device per L
on the same four nodes (source at 0 V), the control section altering the drain and bulk
sources for each (VDS, VSB) and sweeping VGS with `dc`, writing one raw file a sweep; spicelib's
NGspiceSimulator runs it in its own folder build/tables/runs/{device}\_{corner}/ with the kit's
.spiceinit beside the deck, PDK=ihp-sg13g2, one thread (`set num_threads=1`,
OMP_NUM_THREADS=1), and spicelib's RawRead reads the raw files. The ten runs go in parallel over
the cores, one worker a run. A run that exits non-zero, prints an error, leaves a sweep or the
flicker exponent unwritten, or gives a non-finite value where the current is positive raises
TableError: no table is written.

## 3. Stored and derived quantities

PSP's cgg, cgs and cgd are intrinsic. The tables add the overlaps:

    (1)  C_gg = cgg + cgsol + cgdol,   C_gs = cgs + cgsol,   C_gd = cgd + cgdol

With the intrinsic cgg alone fT came out 1.67× the AC run's unity-current-gain frequency at the
NMOS point of §5 (weak inversion, where the overlaps are about 40 % of C_gg); PSP's own `fug`
equals (2) with (1). Derived per point, T the corner's temperature:

    (2)  fT = gm / (2π·C_gg)
    (3)  γ = sid / (4kT·gm)                         (sid: white drain-current noise, A²/Hz)
    (4)  f_k = (sfl / sid)^(1/EF)                   (sfl: flicker density at 1 Hz; S_fl(f) = sfl/f^EF)
    (5)  IC = ID / I_spec,  I_spec = 2n·µCox·U_T²·W/L

EF is the model's EFO, read from the run (`@…[efo]`): 1.0 for the NMOS, 1.152 for the PMOS.
n and I_spec are fitted per L and VSB on the VDS = 1.65 V curve (jelly_gm/tables.py,
`fit_n_ispec`): n = 1/(U_T·max gm/ID), the weak-inversion slope; then with g = gm·n·U_T/ID the
EKV interpolation g = (√(1 + 4 IC) − 1)/(2 IC) inverts to IC = (1 − g)/g², and I_spec is the
median of ID·g²/(1 − g) over the points with 0.3 ≤ g ≤ 0.8. The same I_spec serves every VDS of
that L and VSB, so at low VDS IC is a normalised current, not the inversion level. Points whose
current is below ID_FLOOR_A = 10 pA (at W = 10 µm) are left out of the fit and the look-up's
inversions: the PMOS tables hold gm ≤ 0 at up to 0.52 pA (sf, VDS = 3.3 V, VGS = 0), a
current that falls as the gate opens, not channel current.

Figures at L = 1 µm, VDS = 1.0 V, VSB = 0 (the look-up of §4 on T1's tables, from a scratch
script of 2026-12-21 21:20 UTC, not a test):

| device, corner | n | I_spec/W | gm/ID at 10 nA/µm | VGS at 10 nA/µm | fT at IC = 1 | γ at IC = 0.1 | f_k at IC = 0.1 | gm/gds at IC = 0.1 |
|---|---|---|---|---|---|---|---|---|
| NMOS tt | 1.338 | 280 nA/µm | 28.30 V⁻¹ | 0.512 V | 277 MHz | 0.694 | 26.0 kHz | 161 |
| NMOS ss_hot | 1.381 | 344 nA/µm | 23.15 V⁻¹ | 0.482 V | 284 MHz | 0.715 | 28.0 kHz | 161 |
| NMOS ff_cold | 1.300 | 191 nA/µm | 36.98 V⁻¹ | 0.538 V | 242 MHz | 0.672 | 21.4 kHz | 162 |
| NMOS sf | 1.342 | 274 nA/µm | 28.21 V⁻¹ | 0.535 V | 274 MHz | 0.696 | 26.3 kHz | 161 |
| NMOS fs | 1.335 | 287 nA/µm | 28.38 V⁻¹ | 0.489 V | 280 MHz | 0.692 | 25.6 kHz | 161 |
| PMOS tt | 1.538 | 117 nA/µm | 23.64 V⁻¹ | 0.562 V | 104 MHz | 0.808 | 2.88 kHz | 1161 |
| PMOS ss_hot | 1.596 | 141 nA/µm | 19.41 V⁻¹ | 0.520 V | 104 MHz | 0.833 | 3.00 kHz | 1083 |
| PMOS ff_cold | 1.484 | 86 nA/µm | 30.66 V⁻¹ | 0.602 V | 100 MHz | 0.784 | 2.66 kHz | 1256 |
| PMOS sf | 1.531 | 118 nA/µm | 23.78 V⁻¹ | 0.536 V | 105 MHz | 0.804 | 2.84 kHz | 1163 |
| PMOS fs | 1.545 | 115 nA/µm | 23.51 V⁻¹ | 0.588 V | 104 MHz | 0.812 | 2.92 kHz | 1159 |

Hand check of I_spec (P2, tests/test_tables.py): with the NMOS card's uo = 0.046687 m²/Vs,
toxo = 7.4256 nm and PSP's L_eff = 0.904 µm at L = 1 µm, (5) gives 430 nA/µm at n = 1.338; the
fitted 280 nA/µm is 0.652 of it, the effective mobility in the fit's window lying below µ0.

## 4. The look-up

`lookup.lookup(device, corner, quantity, l_m, vds_v, vsb_v=0, vgs_v= | ic= | gm_id= | id_w=)`
and the command

    jelly-gm lookup sg13_hv_pmos tt gm_id_per_v --l 1e-6 --vds 1.0 --vsb 0.9 --id-w 8e-9

which prints `gm_id_per_v = 2.594703e+01` (T1): the OTA's input device at its code-16 current
density (0.96 µA in 120 µm); the hand sizing of the OTA (docs/ota.md §3) read 25.98 V⁻¹ from a
direct run of that device (8 fingers of 15 µm). Output in SI units ( the quantity's name carries its unit;
quantities that scale with W are per µm of width: `id_a_per_um`, `gm_s_per_um`,
`cgg_f_per_um`, `sid_a2_hz_per_um`, …; also `vgs_v`, `n`, `ispec_a_per_um`). Interpolation:
across log L, VDS and VSB the cubic through the 4 × 4 × 4 grid points around the query (the
product of each axis's four-point Lagrange weights), for every VGS at once, on the logarithm
where the quantity is positive on all 64 points and on the value elsewhere (cgd changes sign).
That cubic is the spline scipy's cubic RegularGridInterpolator solves for on the same block;
up to c096c03 the look-up called it, and its iterative solve, 0.6 s a curve, came within about
1e-3 of the exact spline (tests/test_speed.py keeps that reading as its reference; docs/sizing.md
§6, run V1). The weights, curves and splines of a table are cached while its file is unchanged;
value() also takes arrays of points. Along VGS a cubic spline (scipy's CubicSpline); IC, ID/W and
gm/ID are inverted to VGS on that spline (gm/ID on its falling part above the weak-inversion
maximum). A request outside the grid raises QueryError naming the axis and the bound, e.g.
`vsb = 2.5 V is above the table's upper bound 2 V (sg13_hv_pmos at tt)`; IC, ID/W and gm/ID are
bounded by what the curve reaches at that L, VDS and VSB, and a VGS whose current lies below the
floor of §3 fails as well. Installed with `pip install .`, the command reads the specification
and build/tables/ of the folder it runs in; from the source tree, those of the tree.

## 5. Second simulations

Each against the look-up at points between grid lines in all four axes (tests/
test_tables_vs_ngspice.py, decks tests/cases/table_op.sp, table_ac_ft.sp, table_noise.sp).
The limits of 2 % (gm/ID, ID/W) and 15 % (fT, noise) are the issue's; 5 % for the other
stored quantities is this project's.
Points: NMOS tt, L = 1.13 µm, VDS = 0.93 V, VSB = 0.42 V, VGS = 0.637 V (IC = 0.053); PMOS
ss_hot, L = 1.13 µm, VDS = 0.93 V, VSB = 0.87 V, VGS = 0.9625 V (IC = 0.23). Run P1.

| figure | point | table | second simulation | ratio − 1 | limit |
|---|---|---|---|---|---|
| gm/ID | NMOS tt | 29.246 V⁻¹ | 29.238 V⁻¹ (op, 2 × 10 µm) | +0.03 % | ±2 % |
| ID/W | NMOS tt | 11.523 nA/µm | 11.529 nA/µm | −0.05 % | ±2 % |
| gm/ID | PMOS ss_hot | 19.387 V⁻¹ | 19.463 V⁻¹ | −0.39 % | ±2 % |
| ID/W | PMOS ss_hot | 20.898 nA/µm | 20.951 nA/µm | −0.25 % | ±2 % |
| gds, gmb, C_gg, C_gs, C_gd, vth (P3) | NMOS tt | 1.876 nS/µm, 87.43 nS/µm, 1.956, 0.687, 0.378 fF/µm, 0.7172 V | 1.878, 87.45, 1.954, 0.684, 0.379, 0.7171 (op, 1 × 10 µm) | −0.1 … +0.5 % | ±5 % |
| the same | PMOS ss_hot | 0.4631 nS/µm, 158.0 nS/µm, 2.220, 0.895, 0.1625 fF/µm, 1.0244 V | 0.4671, 159.0, 2.216, 0.909, 0.1626, 1.0244 | −1.5 … +0.2 % | ±5 % |
| fT | NMOS tt | 27.42 MHz | 27.85 MHz (AC, |i_d/i_g| = 1) | −1.5 % | ±15 % |
| fT | PMOS ss_hot | 29.04 MHz | 29.83 MHz | −2.6 % | ±15 % |
| S_id at 1 kHz (flicker 92 %) | NMOS tt | 4.458e-25 A²/Hz | 4.468e-25 A²/Hz (.noise) | −0.2 % | ±15 % |
| S_id at 1 MHz (white 99 %) | NMOS tt | 3.729e-26 A²/Hz | 3.733e-26 A²/Hz | −0.1 % | ±15 % |
| S_id at 1 kHz (flicker 84 %) | PMOS ss_hot | 3.844e-25 A²/Hz | 3.883e-25 A²/Hz | −1.0 % | ±15 % |
| S_id at 1 MHz | PMOS ss_hot | 6.150e-26 A²/Hz | 6.188e-26 A²/Hz | −0.6 % | ±15 % |

5.1 The deliberate test bug tests/faults/ft_from_intrinsic_cgg.patch (fT from the intrinsic cgg,
the error (1) corrects) rebuilds the NMOS tt table on a copy: its fT, 45.9 MHz, fails the AC
comparison (27.85 MHz). The ±15 % limits catch a factor of 1.67, so of 2 and 2π; a swapped sign
fails `ota.agrees`, which takes no value of the other sign.

5.2 γ by hand: in weak inversion S_id = 2qID and gm = ID/(n·U_T), so γ = n/2 at any
temperature. At IC = 0.01, L = 4 µm (P1): NMOS tt 0.708 against 0.684, ss_hot 0.730 against
0.707; PMOS tt 0.797 against 0.770, ss_hot 0.827 against 0.800 (each within 4 %; the test allows
10 %). A wrong temperature in (3) moves ss_hot by 358/300.

5.3 The noise runs test the two densities separately: at 1 kHz the flicker term is 84–92 % of the
total, at 1 MHz the white term 99–100 %.

5.4 Width. The tables are per µm of a 10 µm finger. At the NMOS point a direct operating point
gave ID/W 2.9 % above the table with one 5 µm finger and 7.7 % above with 3 µm (gm/ID within
0.2 %); at the PMOS point 1.1 % and 2.1 % below it (gm/ID within 1 %) (a scratch run of
2026-12-21, not a test). The tables do not model the narrow-width effect; a design with fingers
under 5 µm must count it. The finger count matters too: the NMOS card's overlaps cgsol and cgdol
do not scale with it (at the NMOS point, two fingers of 10 µm give 0.85× the overlap of two
devices of one finger, so C_gg per µm is 6.3 % lower; ID/W and gm/ID move under 0.1 %); the PMOS
card's do (within 0.2 % at the PMOS point). That is why the capacitance rows of the table above
use one finger, and a node capacitance of a many-finger NMOS must count it.

## 6. Charts

`make charts` (run C1) writes ten PNGs into docs/charts/: for each device gm/ID against IC, fT
and gm/gds against gm/ID, γ and the flicker corner against IC, for L = shortest, 1 µm and 4 µm
at VDS = 1.65 V, VSB = 0, tt solid with the four other corners overlaid. docs/charts/README.md
lists them, each with the run that made it, and is written by the same command.

![NMOS gm/ID against IC](charts/sg13_hv_nmos_gmid_ic.png)
![PMOS fT against gm/ID](charts/sg13_hv_pmos_ft_gmid.png)

## 7. Tests

| test | what it holds |
|---|---|
| tests/test_tables.py | the deck loads one model section and sweeps the grid; the fit recovers n and I_spec of an EKV curve and refuses n off by 2× either way, a curve without moderate inversion or below the floor, and ignores a high gm/ID under the floor; (1)–(5) against hand values; a swapped sign; a bad model section (ngspice fails, no table); a limits file of the made-up kit `nokit`; a missing, truncated, short, wrong-kit table or one with garbled metadata; the ten built tables carry their corner's temperature and process; gm/ID at 10 nA/µm lower at ss_hot and higher at ff_cold than tt; γ = n/2 in weak inversion; I_spec against µ0 |
| tests/test_lookup.py | on a synthetic table known in closed form (tests/cases/synthetic_table.py): values between grid lines, IC/gm/ID/ID/W inverted back to VGS, every axis at its bound (passes) and just past it (fails naming the axis and the bound), IC and gm/ID past the curve's range, a point below the current floor, the four nearest grid points picked on both sides of a line and near both ends, the order of values on both sides of a grid line, unknown names, a missing, truncated, wrong-kit or wrong-corner table, an axis that does not rise, gm/ID inverted on the falling side of a peak inside the sweep, the command's output and its failure |
| tests/test_tables_vs_ngspice.py | §5 |
| tests/test_charts.py | charts: a missing table, a grid without VDS = 1.65 V, a curve below the floor fail; points with gm ≤ 0 left out and listed; the ten PNGs and their README written; the same bytes twice |

## 8. What the corners do

gm/ID at 10 nA/µm, L = 1 µm, VDS = 1 V (P1): NMOS 28.30 V⁻¹ at tt, 23.15 at ss_hot, 36.98 at
ff_cold; PMOS 23.64, 19.41, 30.66. Weak inversion gives gm/ID = 1/(n·U_T), so the corners'
temperatures (358 K, 233 K against 300 K) dominate; n moves the other way by a few per cent (§3
table). The test requires ss_hot below 0.9× tt and ff_cold above 1.1× tt for both devices. This
is the data DR-9 (noise at each corner's temperature) and DR-11 (THD from the large-signal
characteristic at ff_cold) need: every table is at its corner's temperature, and ID against VGS
is kept over 0–3.3 V in 10 mV steps at every L, VDS and VSB.

## 9. Cost (a benchmark, not a timed test)

Run T1: 10 ngspice runs (one model load each), 44.0 s wall on 8 cores with 8 workers; each table
18.8–24.2 s (ngspice 16–20 s, reading and writing the rest). In .ci/run on clean clones with an
empty environment: 48.5 s on 8 cores (commit d28b98d) and 124.5 s under `taskset -c 0,1`
(commit 13c938e, then still 8 workers on the 2 cores; the pool now takes as many workers as the
process may use cores). The whole .ci/run took 301 s and 695 s (DR-12 of docs/review.md).

## 10. Not done

- No narrow-width tables (§5.4); no table of W or finger count.
- The fit of n and I_spec uses one VDS (1.65 V); at low VDS, IC is a normalised current.
- No mismatch data (A_VT) in the tables: the kit's mismatch models are the design models' (the
  next issue).
- VSB stops at 2.0 V and VGS at 3.3 V: a request beyond fails.
