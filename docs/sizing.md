# Sizing of the channel filter: the optimiser

jelly_gm/optimize.py and `jelly-gm size` size the whole channel filter for the least supply
current against every binding row of the specification at every corner, each corner at the
code its calibration chooses (*jelly-gm: architecture*, §2.3, §2.5, §2.6, §3, §7; *Design
review of the channel filter plan*, DR-10, DR-17…DR-23). It is built on the design models of
docs/models.md. This document gives the method (§2), the record it writes (§3), the 1 Mb/s
result against the first OTA (§4), the other rates (§5), the run's cost (§6), the attempts at
the binding row (§7), what the optimiser leaves out (§8), and the designs judged by ngspice at
0.5, 1 and 2 Mb/s (§9; the judge's method in §2.12, its findings in §2.13, its cost in §6.1).

## 1. Runs

| run | what | when (UTC, 2026-12-22) |
|---|---|---|
| T1 | the gm/ID tables of docs/tables.md (`make tables`) | 2026-12-21 21:10 |
| S1 | `jelly-gm size --rate 1e6 --jobs 8` (8 worker processes on 8 cores) | 02:58:54–03:19:08 |
| S05 | `jelly-gm size --rate 5e5 --k 2 3 --jobs 4` | 03:26:00–03:51:13 |
| S2 | `jelly-gm size --rate 2e6 --k 2 3 --jobs 4` | 03:26:00–03:51:03 |
| P1 | `python3 -m jelly_gm.sizing_plots build/design.json docs/` on S1's record (3 workers) | 03:26:00–03:39:54 |
| D1 | `jelly-gm size --rate 1e6 --k 1 --passes 1 --popsize 3 --maxiter 1 --jobs 2`, twice side by side; `cmp` of the two records | 03:31–03:37 |
| D2 | a scratch script: S1's design variables evaluated by full_figures at k = 2, a reduced search about them (box ±0.4), and the full model at its result | 03:47–03:51 |
| D3 | a scratch script: S1's variables with the drawn DAC (k0 = 30, q = 3) evaluated by full_figures at k = 2, 3 and tail : MR 4 : 1, 1 : 1, tt's code 17 and 18 (4 worker processes; §2.8, §2.10) | 06:00–06:15 |
| D4 | `python3 -m jelly_gm.cli size --rate 1e6 --k 2 3 --passes 1 --popsize 3 --maxiter 1 --jobs 2 --out build/small.json` (the drawn DAC, the tail line, the cross-try; 3 min 03 s, infeasible: a smoke run, not a sizing) | 06:24–06:27 |
| S3 | `python3 -m jelly_gm.cli size --rate 1e6 --jobs 8 --out build/full_size.json` (the written cell of §2.11 before eq. (2) was put back, defaults: k = 1…4, four starts, 16 jobs on 8 workers; 12 min 18 s, infeasible, binding thd@ff_cold at −41.64 dB against the kept −42 dB, closest candidate k = 1 with k = 3's design, gate sense_held, 31.97 µA; 524 239 reduced and 720 full corner evaluations; its record is tests/cases/size_S3.json; model figures, not simulated but for run C6 of docs/models.md §10.3) | 07:12:51–07:25:09 |
| D5 | `python3 -m jelly_gm.cli size --rate 1e6 --k 2 3 --passes 1 --popsize 3 --maxiter 1 --jobs 8 --out build/smoke.json` (the written cell of §2.11, four starts, one a gate option; 63 s on 8 cores, infeasible, binding thd@ff_cold of the held gate's start at 44.0 µA: a smoke run, not a sizing) | 06:43:04–06:44:07 |
| J1 | `jelly-gm size --rate 1e6 --jobs 8` judged by ngspice (§2.12), code of commit c11285c (the judge's phase annotated, the model's phase the wiring estimate): attempt 1 of §9.3; record kept in the run folder, not committed | 15:54:18–16:11:51 |
| PH1 | a scratch script: the full model's phase at the starts "plan's fixes" and "first OTA" (k = 1) with the wiring estimate (c11285c) and with the annotation (715ac1b), against J1's and J2's pass-0 ngspice runs | 16:09–16:35 |
| J2 | the same command on commit 715ac1b (the annotation in the model's phase, even m3_series for a sensed gate): attempt 2; the search and the 160 seeds ran, then writing the record failed (a numpy bool in a late part, mended in 198bda5); its log is what is left | 16:12:30–16:39:15 |
| SM1 | `python3 -m jelly_gm.cli size --rate 1e6 --k 1 2 --starts "first OTA" --passes 1 --popsize 3 --maxiter 1 --mc-seeds 8 --jobs 8` on 198bda5: a smoke run of the polish and the record's write (92 s, infeasible; not a sizing) | 16:45:11–16:46:43 |
| J3 | `python3 -m jelly_gm.cli size --rate 1e6 --jobs 8 --out … --judge-dir …` on 198bda5 (J2's search, then the polish of a chosen cross-try): attempt 3; its record was docs/sizing_1e6.json until run R2, now tests/cases/sizing_1e6_j3.json | 16:46:50–18:35:18 |
| J05 | the same at `--rate 5e5`, beside J3 and J20 on the same 8 cores; its record is docs/sizing_5e5.json | 16:54:31–18:29:14 |
| J20 | the same at `--rate 2e6 --jobs 4` (memory: three sizings of 8 workers would not fit 23 GB), beside J3, J05 and a CI run; its record is docs/sizing_2e6.json | 18:01:32–19:01:38 |
| R1 | `python3 -m jelly_gm.cli size --rate 1e6 --jobs 5 --out build/r1.json --judge-dir build/judge_r1` on 2cbcd06 (the sink on NBIAS, the generator's current; σ the model's in the loop, the FSM's wait 64 periods): attempt 1 of §9.6, beside three other jobs' ngspice runs; record kept in its run folder, not committed | 21:37:56–22:33:15 |
| R2 | `python3 -m jelly_gm.cli size --rate 1e6 --jobs 8 --out build/r2.json --judge-dir build/judge_r2` on 7c9dd0c (σ by contributions in every judged pass, §2.14; the FSM's wait 128 periods): attempt 2 of §9.6; its record is docs/sizing_1e6.json (copied unchanged) | 22:42:33–23:35:03 |
| R3 | `python3 -m jelly_gm.cli size --rate 1e6 --k 2 3 4 --starts "plan's fixes, gate held" "plan's fixes" --passes 8 --jobs 6 --out build/r3.json --judge-dir build/judge_r3` on 454cbbb (R2's loop, 8 passes, two starts, the spread check on both benches): attempt 3 of §9.6; exited 1 in its 160-seed check, no record written | 23:24:16–23:56:45 |

J3, J05 and J20 ran the Makefile rule's command with the record and the run folder elsewhere
(`--out` and `--judge-dir` in a scratch folder); the records hold no path (a search of the three files
for the scratch folder's name finds none), and each was copied to docs/ unchanged. They ran the code of
commit 198bda5; the commits after it change documents and tests only.

Every figure below names its run. S1, S05 and S2 ran on T1's tables with the default settings
(5 trust-region passes, 3 reach passes, differential evolution of a population of 10 × 15
variables for 25 generations, seed 20261222), with one worker process for each (k, start) pair.
S05 and S2 tried k = 2 and 3 only (`--k 2 3 --jobs 4`, the two runs side by side on 8 cores).
All three ran the code of commit bb31b8c. S1's record is committed as docs/sizing_S1.json (a
copy of build/design.json, generated by `jelly-gm size`).

## 2. Method

### 2.1 The design
One OTA cell serves all 8 filter units (Gin counts as two, DR-22) and the replica's k copies.
It keeps the first OTA's topology (docs/ota.md §2): a PMOS weak-inversion pair, the
degeneration M3 between its sources, split tails, the CMFB and NMOS loads. One shared 5-bit
trim DAC (§2.8) feeds a reference diode MR, and MR feeds every OTA's tails by one mirror stage
(tail : MR = 4 : mr_units, a variable; each CMFB tail a quarter of a tail). The loads sit at L = 10 µm, the kit's
longest valid length, at gm/ID = 6 V⁻¹. Variables (VARIABLES in jelly_gm/optimize.py):

| variable | range | what it trades |
|---|---|---|
| C1 (node 1, tt, per side, MOS included; C2 = 2·C1, C3 = C1) | 0.3…6 pF | noise against current |
| ρ (M3's W/L over the pair's) | 0.08…0.6 | THD against current (N = 1 + 1/(2ρ)) and the M3 term |
| the pair's width, length | 20…1000 µm, 0.5…2 µm | pair term, input and S1/S2 capacitance |
| M3's units in series m (W₃ = ρ·m·W_pair at m·L_pair) | 1…8 | M3 term against its lead (DR-23) |
| the tails' L, gm/ID | 1…10 µm, 4…16 V⁻¹ | tail term, headroom |
| the CMFB pair's gate area (W = L) | 4…400 µm² | output CM σ against node capacitance |
| C_ac | 0.5…20 pF | the divider C_ac/(C_ac + 2·C_gg) |
| a capacitor between S1 and S2, C_12 | 0…200 fF | the phase at fc (a lead against the junctions' lag) |
| the gate of M3: VCM, or the OTA's own input CM through a sense (§2.6) | 0, 1 | the node-CM term (DR-19) |
| the sense's level shifter MX (W = L) | 10…2000 µm² | its own error |
| the sense's bias sink: units of 10 µm in series | 1…8 | its current's error (area ∝ units²) |
| the DAC: k0 always-on units (dac_k0), its coarse step q in units (dac_coarse; §2.8) | 8…120, 1…8 | trim rows, rounding at tt (DR-20), the DAC's DNL (DR-33) |
| MR in quarter tails (mr_units): tail : MR = 4 : mr_units | 1…8 | the tail line's settling (DR-31) against MR's current |

k, the replica's copies, is a run of its own (k = 1…4).

### 2.2 The full model (full_figures)
At tt the tail current that gives Gm = ω_c·C1 at code 18 (TT_CODE, §2.8) sets the cell. It
starts from ota.tail_for_gm_a (ideal tails) and is then scaled by Gm(18) with the mirror's own
tails (ota.gm_model_s). cell_params takes the widths from the variables and the tails' width from
their gm/ID at L, in fingers of at most 10 µm. M3's composite, m units of W₃ at L_pair, is read
in the tables as its equivalent device W₃/m at L_pair: the units keep their own threshold. Its
true gate area m·W₃·L_pair enters the spread. Its units' extra capacitance at the sources enters
the phase (ota.composite_source_c_f, docs/models.md §10.2; runs S1…D4 used an m² rule,
composite_extra_c_f, since removed). The bias is constant-gm (§2.5), so at a corner I_u is I_u,tt·b with

    b = (n·U_T)_corner / (n·U_T)_tt · R_tt / R_corner,                       (1)

R from the kit's cornerRES.lib (rsh_rppd of the corner's section) and the r3_cmc model's tc1,
tc2 (rppd_factor). R·C is then ×1.224 at ss_hot and ×0.802 at ff_cold, the plan's §1 values
(tests/test_optimize.py). At each corner:
1. Gm at codes 0, 16 and 31 (ota.gm_model_s), with ln Gm quadratic in ln(units) between them
   for the other codes.
2. The Gm the loop aims at, ω_c·C1 at the corner: the replica copies node 1 (§2.6), its MIM
   at the corner's MIM factor plus its OTAs' capacitance. The code comes from calibration.land
   with the comparator's one fixed threshold, half a step high at tt's code 18,
   h = √(units(19)/units(18)). The filter's cutoff error at that code, cutoff_error_pct, is
   Gm(code)/Gm_tt·Π(C_n/C_n,tt)^s_n − 1 with the ladder's sensitivities s_n = −1/6, −2/3, −1/6
   to C1, C2, C3. Nodes whose MOS share differs from node 1's move the cutoff where the replica
   can't see it (DR-7).
3. At that code:
   - current: (8 + k) OTA units of tails and CMFB tails, the shared MR (I_tail,each·mr_units/4,
     which is the DAC's current), and the allocations of
     cells not yet built: bias generator 1 µA, comparator 2 µA, reference ladder and VCM
     source 3 µA (§7, DR-21, DR-22);
   - THD at the largest node swing of a 500 kHz, 100 mV-peak input (node_swings);
   - noise: ξ and the flicker corner from ota.noise, the ladder's integral over
     1 kHz–20 MHz at the corner's temperature and capacitances, divided by g_ac·|H(200 kHz)|;
   - offset: 3·σ_OTA·√F/(g_ac·|H(200 kHz)|), with F = 2.00 from the ladder's DC solve
     (offset_factor, checked by a second calculation);
   - the phase of Gm at fc, at codes 0, the landed code and 31 (ota.excess_phase with the
     junctions, an S1/S2 wiring estimate of 0.1 fF/µm over half the pair's and M3's widths
     plus 2 fF, and C_12), plus the composite's extra lead (§2.5);
   - headroom: V_DD − V_S at code 31 less the tail's 2/(gm/ID).
4. At tt: the per-OTA spread with a shared DAC and reference (ota.gm_spread,
   shared_reference) and the sense's term, the CMFB's output-CM σ (ota.cmfb_cm_sigma_v), and
   the slope (ota.cm_slope_per_v). The spread's terms (spread_terms) are ota.gm_spread's
   with M3's true area. cutoff_error_mismatch comes from calibration.row_figure at tt's worst
   landing: tt's target on the rounding edge below tt's code and on the one above, with the
   fixed threshold, and the larger of the two is kept. The draw holds the DAC's element
   mismatch (§2.8). The figure is |mean| + 3σ of 10 000
   draws plus the systematic share 0.9 % (§2.6), with the comparator's σ of 0.2 % (DR-21). The
   90th percentile of sets of 10 is reported beside it.

### 2.3 The reduced model (reduced_raw, reduced_figures)
The search needs thousands of evaluations. A full one takes 25–40 s; a reduced one takes
about 10 ms. The reduced model applies each figure's hand scaling law about an *anchor*, a
design the full model has evaluated:

| figure | law |
|---|---|
| node C | pair C_gg ∝ W·L, pair C_gd ∝ W, load C_gd ∝ I_tail, CMFB gate ∝ its area |
| Gm(units) | η(I/(W/L))·I_tail/(2·N·n·U_T), η the anchor's compression against the pair's density |
| code | calibration.land on that Gm(units) |
| current | (8 + k)(1 + 1/4 + 1/16·sense)·I_tail + I_tail·mr_units/8 + allocations |
| tail line τ | the anchor's C_line with the tails' area, MR's gate with mr_units, the DAC's drains with its units; gm_MR with MR's current at code 0 and the tails' gm/ID (§2.9) |
| DAC DNL | exact (§2.8) at the anchor's unit σ |
| THD | the tanh-family hand THD (ota.thd_db) at the node swing |
| noise | √(T/C)/g_ac (ξ held) |
| offset | the pair's share of σ² over its area, /g_ac |
| phase | the anchor's phase × C_S/C_S,a × I_a/I, C_12's derivative at the anchor, plus the composite's lead |
| spread | spread_terms(): the M3, pair (or MX and its sink), β and tail terms at their areas and gm/ID |
| output-CM σ | cm_sigma_hand(): ota.cmfb_cm_sigma_v's equation at the variables' sizes |

Each figure is then scaled, by ratio (current, noise, offset, spread, CM σ) or by difference
(trim, THD, headroom, the mismatch row), so that the reduced model equals the full model at
the anchor (tests/test_optimize.py: to 10⁻⁹). Off the anchor, at C1 ×1.3 with the pair
×1.5, current and noise stay within 15 % of the full model and the codes within one
(the same test).

### 2.4 Search (optimise_k, cross_try)
For each k and each of two starts, the first OTA (cells/ota.json) and the first OTA with the
plan's fixes (the sense, pair and M3 ×2 at m = 4, the DAC's fine steps half its coarse ones,
MR as large as a tail; plan_start), the search runs trust-region passes:
1. scipy's differential_evolution (fixed seed, one worker) minimises the reduced model's
   worst-corner current subject to every constraint, inside a box about the anchor (±0.15 in
   log10 to start);
2. the full model evaluates the result;
3. if it is better (feasible before infeasible, then less current, or less violation) it
   becomes the anchor and the box grows ×1.5; otherwise the box halves.

At most 5 passes, or until the box falls below ±0.02. When no pass meets every constraint,
3 more passes minimise the binding row's excess subject to every other constraint. That
gives the row's *best value reached* (the reach). A reach that meets every constraint, or is
better by the same order, replaces the best. Of the two starts, the better best is kept for
each k. Then every k's best design is evaluated by the full model at every other k (cross_try,
DR-27: run S1 chose k = 3 at 33.89 µA where its own design at k = 2 met every constraint at
31.37 µA). Of all the (k, design) pairs, the searched ones and the cross-tries, the feasible one
of least worst-corner current is chosen, else the one of least violation (choose).

### 2.5 Excess phase of a composite M3 (DR-23)
Since §2.11 eq. (2) is part of ota.excess_phase for the written cell (composite_lead_deg), beside the
units' extra source capacitance (composite_source_c_f); with both the phase held ngspice's within
0.1° at m = 2 (run S1's design) and m = 4 (run S3's), without eq. (2) 0.42° too lagging at m = 4
(docs/models.md §10.2).
The nodal model holds M3 lumped, which holds one unit at L_pair. m units in series add the
diffusion lead of their longer channel,

    Δφ = (N − 1)/N · ω·((m·L)² − L²)/(12·µ·U_T),                              (2)

with µ from the tables: I_spec = 2·n·µ·C_ox·U_T²·W/L, and C_ox from C_gg per area at the
grid's top V_GS (composite_lead_deg, since removed).

### 2.6 The gate on the input common mode (DR-19), a hand model (runs S1…D4; since §2.11 in the tables' model)
With M3's gate on the global VCM, Gm moves 18.9 %/V with its input node's common-mode error
(docs/models.md §4.9). The common-mode error is its drivers' CMFB offsets, 2.7–3.5 mV σ an
OTA, and for the first OTA that term alone gives 2.5 % σ of the cutoff. The option modelled
here takes M3's gate from the middle node X of its composite, which sits at the sources'
common mode, through a PMOS level shifter MX at a pair device's current density (I_tail/16).
The gate then follows the OTA's own input CM:

    V_G3 = V_S − V_SG(MX),   so   ρ ∝ exp((V_T,MX − V_T,M3)/(n·U_T))·I_X/I_S,MX.            (3)

The pair's threshold and β drop out of ρ, and MX's enter in their place. MX's bias current
error (an NMOS sink at the loads' density) enters too: (N − 1)/N times each, in
spread_terms. The node-CM term leaves the draw. A sense needs an even m ≥ 2, because X is
the composite's middle node (a constraint). This circuit is **not** in the tables' OTA model: its
current, its area (×4 its gate area) and eq. (3) are hand terms, and X's own capacitance and
MX's noise are left out. The re-sized OTA must build it and show it on the extracted cell.

### 2.7 Constraints and margins
Every binding row is read with tomllib from signoff/channel_filter.limits.toml (read_spec),
and the OTA's phase row from signoff/channel_filter.toml. None is retyped. Each constraint
keeps a stated margin (MARGINS):

| constraint | at | kept limit |
|---|---|---|
| cutoff_error: residual + (phase shift − tt's) ± (0.9 + 0.5) % | every corner | ±4.5 % |
| cutoff_error_mismatch at tt's worst landing | tt | ≤ 4.75 % |
| trim_range_low / trim_range_high | every corner | ≤ −32 % / ≥ +32 % |
| supply_current | every corner | ≤ 38 µA |
| input_noise | every corner | ≤ 285 µVrms |
| thd | every corner | ≤ −42 dB |
| input_offset (3σ) | every corner | ≤ 9 mV |
| ota_phase at codes 0, the landed code, 31 | every corner | ±0.54° |
| headroom of the tails at code 31 | every corner | ≥ 0.1 V |
| MIM left on every node | tt | ≥ 10 % of the node |
| the code | every corner | 1…30 and inside the DAC's range |
| the DAC's DNL at 3σ, every step (§2.8) | tt's unit σ | ≤ 0.45 of that step (§2.5: < ½) |
| the FSM's wait after a code change, FSM_SETTLE_PERIODS·T_ref (§2.9) | the slowest corner, code 0 | ≥ 6τ of the tail line (DR-31) |

calibration_converges is a co-simulation's flag and no model predicts it (NOT_MODELLED). The
area row (stretch) is predicted and reported: MIM at 1.5 fF/µm², OTA units at 4× their gate
area, the DAC's units and switches at 4× their gate area (§2.8), and 4 000 µm² for bias and
comparator (the plan's §4 allocation for bias, DAC and comparator, kept whole: an upper estimate).

### 2.8 The trim DAC (architecture §2.5; DR-20, DR-28, DR-32, DR-33)
The DAC the optimiser models is the structure that is drawn: k0 always-on NMOS units and five
groups switched directly by TRIM0…TRIM4, no decoder. With the coarse step q (dac_weights),

    w = (1, 2, q + 3, 2q + 6, 4q + 12),    I(c) = k0 + Σᵢ bitᵢ(c)·wᵢ    (units of I_u).     (4)

A step c → c+1 switches on the group of its carry j (the lowest zero bit of c) and off the groups
below it, so it is w_j − Σ_{i<j} w_i: one unit for j = 0, 1 and q units for j = 2, 3, 4. Every
step is positive (monotonic by construction). TRIM4 alone switches the MSB group, 4q + 12 units,
a group of its own. q = 1 is the binary DAC 1, 2, 4, 8, 16, and q = 2 makes the fine steps half
the coarse ones. The fine steps are single lower elements: 16 → 17 (TRIM0), 17 → 18 (TRIM1 on,
TRIM0 off), 18 → 19 (TRIM0). The cell is sized for tt's target on code 18's Gm (TT_CODE), and the
comparator's fixed threshold is half the step 18 → 19, so both of tt's rounding edges are fine
steps two codes above the MSB carry 15 → 16. At S1's sizes with k0 = 30, q = 3 and k = 3 (a
scratch call of full_figures, not a test), the row is 4.17 % with tt at code 18 and 5.10 % with
tt at code 17, whose lower edge neighbours the MSB carry.

The unit device is the first OTA's DAC unit, an NMOS of W = 1 µm, L = 8 µm, with a switch of
1 µm/0.45 µm a group (cells/ota.json). Its mismatch is

    σ_u = σ(I)/I = √((gm/ID·A_VT)² + A_β²)/√(W·L),                                    (5)

with gm/ID from the tables at the unit's current at tt and A_VT, A_β the kit's (ota.AVT_V_M,
ota.ABETA_M). A group of w units has σ/I = σ_u/√w. A step's σ is σ_u·√(w_j + Σ_{i<j} w_i) units,
the largest at the MSB carry (every group, Σw = 24 + 7q units against a step of q). The DNL at
3σ, 3σ(step)/step, must stay below ½ at every step (kept ≤ 0.45, dac_dnl). The DAC's current
is MR's and is in the supply current. Its area is its k0 + Σw units and five switches at 4× their
gate area.

The calibration draw holds the DAC's element mismatch (calibration.mismatch_draw with
dac_k0_units, dac_weights_units, dac_sigma_unit_rel). Each sample draws the k0 group's and each
group's current from a random stream of its own. These currents are common to the replica and
the filter, so they move only the codes' Gm table, Gm_s(c) = Gm(c)·(I_s(c)/I(c))^a(c) with
a = d ln Gm/d ln I, and with it the landing and the rounding. The SAR runs bit by bit on each
sample's table. With σ_u = 0 the draw equals the draw without the DAC
(tests/test_calibration.py).

short_msb_trim (architecture §1, DR-32) is a model figure in the record, with no patch yet.
With the MSB at 2·w4, the jump 15 → 16 is w4 + q units against q, and trim_range_high at each
corner comes from the corner's Gm(units) fit, extrapolated past code 31's units.

### 2.9 The shared tail line (DR-31)
MR's gate line feeds every tail. Its time constant at each corner at code 0 is τ = C_line/gm_MR
(tail_line). C_line is the sum of the (8 + k) OTA units' tail gates MT1, MT2, MC1 and MC2 (plus
the sense's feed, an MT1 of ⅛ the width, where the gate is the sense), MR's own gate and the
DAC units' C_gd, each from the operating point's C_gg. gm_MR is the operating point's
(gm/ID)_MR·I_ref, with MR at the tails' L and density. tail : MR = 4 : mr_units is a variable:
MR carries I_tail,each·mr_units/4. The record gives each corner's τ, the slowest, the largest
relative current jump of the SAR between successive trial codes (from code 16 on), the finest
relative step, and the time to a tenth of that step, ln(10·jump/step)·τ. The constraint is
FSM_SETTLE_PERIODS·T_ref ≥ 6τ, with FSM_SETTLE_PERIODS = 64 and T_ref = 15 µs/64 = 0.234 µs
(a trial of ≤ 64 periods, architecture §2.6, lasting at most 15 µs, DR-31). That is a wait of
15 µs, so τ ≤ 2.5 µs. Figures at S1's sizes are in §2.10.

### 2.10 The DAC and the tail line at S1's sizes
S1's variables (§4.2) with the new DAC (k0 = 30, q = 3: weights 1, 2, 6, 12, 24, units 30…75),
evaluated by full_figures at tt's code 18 (scratch calls on 4 worker processes, 2026-12-22, not a
test and not a search; the figures name that script's output):

| figure (full model) | tail : MR 4 : 1, k = 3 | 1 : 1, k = 3 | 1 : 1, k = 2 | 4 : 1, k = 2 |
|---|---|---|---|---|
| I_DD, worst corner (ss_hot) | 33.17 µA | 33.86 µA | 31.41 µA | 30.72 µA |
| DAC unit at tt: I_u, gm/ID, σ_u (eq. 5) | 3.28 nA, 25.7 V⁻¹, 6.37 % | 13.10 nA, 20.9 V⁻¹, 5.17 % | as 1 : 1 | as 4 : 1 |
| DNL at 3σ, worst step (the MSB carry) | 0.427 | 0.347 | 0.347 | 0.427 |
| τ at code 0, tt / ss_hot / ff_cold | 7.21 / 7.65 / 6.83 µs | 1.85 / 1.96 / 1.75 µs | 1.68 / 1.79 / 1.60 µs | 6.56 / 6.97 / 6.22 µs |
| C_line and gm_MR at ss_hot, code 0 | 8.26 pF, 1.08 µS | 8.45 pF, 4.31 µS | 7.71 pF, 4.31 µS | 7.51 pF, 1.08 µS |
| to a tenth of a step (jump 28.6 %, finest step 1.33 %) | 41.1 µs | 10.5 µs | 9.6 µs | 37.4 µs |
| 6τ against the wait of 15 µs | 45.9 µs: missed | 11.8 µs: met | 10.7 µs: met | 41.8 µs: missed |
| cutoff_error_mismatch (with the DAC's mismatch) | 4.16 % | 4.17 % | 4.41 % | 4.41 % |
| short_msb_trim: jump 15 → 16 (nominal step); trim_range_high (nominal) | +50.7 % (5.7 %); +25.6 % (+37.3 %) at tt, +25.4 % at ff_cold | same | same | same |
| other constraints missed | cutoff_error at ss_hot (low) and ff_cold (high) | cutoff_error at ss_hot (low, 2.5 points) | as k = 3 | as 4 : 1, k = 3 |

The 4 : 1 mirror of S1 misses the wait by 3×. 1 : 1 meets it for +0.69 µA (DR-31: about
+0.75 µA). S1's other variables were sized for the old DAC: at ss_hot's code 23 the step is a
coarse one (4.1 %), and the comparator's one threshold, half a fine step high, puts its residual
low. A new search is needed (§8). Under short_msb_trim, trim_range_high falls to +25.4…+25.7 %,
below the specification's +30 %, and the jump 15 → 16 is 27 units against a step of 3.

### 2.11 The written cell in the optimiser (DR-25, DR-26, DR-30)
cell_params() now returns the cell `jelly-gm cell` writes (jelly_gm.cell.cell_v2, schema 2): no DAC,
the tails on PBIAS from the shared reference, M3's gate by the variable gate, an index of GATES
(vcm, sense, kj, sense_held), and the sense's feed, shifter (at the pair's density) and sink drawn
as devices; the tables' model evaluates it (docs/models.md §10), so:

- the OTA's current is its operating point's tails, CMFB tails and feed (no I_tail/16 hand term);
- ρ follows M3's solved gate: for the sense V_X − V_SG,MX at the sink's current (eq. 10.1 of
  docs/models.md), so a shifter off the pair's density shows in Gm, THD and the trim range;
- THD at the node swing is PairModel's with the sense following the period's mean lift (the filter's
  OTAs track in every sensed option; the held gate is the replica's only);
- the replica's Gm at its steady v_ref (V_REF_V = 50 mV, inside the plan's ≤ 100 mV) against the
  small-signal Gm, e at each corner at code 16, moves the landing: the loop lands on
  Gm_ss = target·(1 + e_tt)/(1 + e) (replica_factor; the target pre-distorted at tt), and the
  reduced model holds the anchor's e;
- the phase holds M3's units (composite_source_c_f) and eq. (2)'s lead, both in ota.excess_phase, and
  the S1–S2 capacitor as drawn (c12_drawn_f: the kit's least cap_cmim, 2.15 fF, where c12_f lies below
  it);
- the area counts each drawn device (cell_gate_area_m2), the S1–S2 and hold capacitors.

The gate option is held within a pass (a trust region does not flip it: the reduced model's
corrections are the anchor's); STARTS has one start per option: the first OTA (vcm), the plan's fixes
with the sense, the same with the gate held, and with the Krummenacher–Joehl connection. The record's
design.ota is the written cell with its DAC table and each corner's bias factor on its bench.
At the plan's fixes (k = 2, tests/test_optimize.py's fixture) the full model gives, at v_ref 50 mV,
e = −5.5 % at tt and −9.2 % at ff_cold with the sense, +0.8 % and +1.1 % with the gate held; the
sense's THD at ff_cold −37.1 dB. One default sizing has run on this model (S3, infeasible by 0.36 dB
of THD at ff_cold, model figures), and the smoke run D5; since §2.12 every candidate is judged by ngspice. The model's THD of the sensed options is not to be trusted for a design's feasibility: at S3's
design it reads up to 8 dB better than ngspice (docs/models.md §10.4). The model's THD of the held gate reads about 7 dB
worse than ngspice's at run S1's sizes (docs/models.md §10.4): the searches judge that option
pessimistically.

### 2.12 The ngspice judge (DR-25, DR-26, DR-29, DR-30, DR-31, DR-34)
Every candidate a pass evaluates is written (jelly_gm.cell, the writer of docs/ota.md §11) and
simulated by ngspice on its schematic netlist (jelly_gm/judge.py; *jelly-gm: architecture*, §3
"Simulation in the loop", step 3b of §8). Feasibility is by the simulated figures:

1. **The netlist.** The cell's netlist with the S1/S2 wiring annotated from the first OTA's
   extracted cell (jelly_gm/wiring.py, cells/ota_s_wiring.json; docs/models.md §12): each
   extracted capacitor at S1 or S2 (to the inputs, the outputs, the other source, the rails,
   PBIAS and VCM) scaled by (W_pair + W_M3)/142.5 µm, the first OTA's sum, and added as a C line.
   The S1–S2 cap_cmim is the drawn one. The same annotation is in the full model's phase
   (full_figures: wiring.model_caps_f of the same scaled table), and the reduced model scales the
   anchor's ground part by (W_pair + W_M3).
2. **Stage 1, each corner.** Gm at 1 kHz and the phase of Gm at fc at codes 0, 16 and 31 (one AC
   run a code, benches/schematic/ota_ac2.sp); the replica's Gm at v_ref = 50 mV at code 16 against
   the small-signal Gm (DR-30; for the held gate the bench tracks at v_id = 0, holds, then steps
   v_id, so the hold switch's pedestal is in the figure).
3. **The landing (DR-29).** ln Gm(code) through the simulated codes (a quadratic in ln units
   through 0, 16, 31, corrected piecewise at each further simulated code); the target
   ω_c·C_1(corner)·(1 + e_tt)/(1 + e) with the replica's simulated e; calibration.land with the
   comparator's fixed threshold. A landed code not yet simulated is simulated and the landing
   redone, at most twice.
4. **Stage 2, at the landed code.** The operating point (every device's region, the cell's supply
   current), the node-CM slope (two AC runs at ±2 mV of input CM), THD at the ladder's node swing
   (a 500 kHz transient, harmonics 2…5 by the control script).
5. **Merge.** The simulated figures replace the model's: code, residual, Gm at every code, trim
   range, current (8 + k)·I_cell + I_ref + the allocations, THD, phase at codes 0, landed and 31,
   replica error, node-CM slope, and the mismatch row at tt's simulated landing with the simulated
   slope. Noise, offset, headroom, σ/mean of Gm and the DAC's DNL stay the model's. Each corner adds
   the constraint op_saturated (every judged device in saturation).
6. **Correction at the anchor.** A judged result that becomes the anchor carries its merged figures,
   so the reduced model about it equals the simulated figures there (reduced_figures: Gm at every
   code and current by the ratio, THD and the trim range by the difference, the phase by its scaling
   law from the anchor's simulated phase, the mismatch row by the difference).
7. **A failure is never a pass.** A failed run, a missing or garbled printed figure, an unsettled
   THD transient or a landing outside 0…31 fails the candidate (constraint ngspice_judge at
   g = 100): it is refused and the record says why.
8. **The tail line (DR-31)** takes 45–70 s a run with 8 + k OTAs on the line (docs/models.md §13):
   the passes keep the model's line, and the chosen design runs the line bench once (final_line).
9. **σ/mean of Gm (DR-34)** is the model's in every pass; at the chosen design 160 fixed seeds at tt
   at tt's simulated code, the bench reference out of the draw (jelly_gm/mcspread.py), give the
   simulated figure, the mismatch row with it, and whether the row's margin covers one standard
   error of the estimate (spread_check).

Every ngspice run has one thread (the kit's .spiceinit beside the deck) and its own folder under
the judge's folder (build/judge_RATE/TAG/pass/corner/bench); seeds are fixed, limits are counts.
tests/test_judge.py tests the measurements with a fake ngspice (tests/cases/judge_fake.py): each
tolerance just inside and just past, the worst corner in both orders, a failed run and a missing or
garbled figure failing the candidate, and the deliberate test bug judge_ignores_phase.patch with
which a small fixed sizing accepts a design the unpatched judge refuses.

### 2.13 What the judge found in the model, and what was mended
Each figure the judge measures is set beside the model's with modelcheck's tolerances (Gm and current
|model/sim − 1| ≤ 5 %, phase ±0.3°, THD ±3 dB, node-CM slope ±1 V⁻¹, replica error ±max(0.5 point, 20 %)).
Where a figure fell outside, its cause:

| figure | where | model | ngspice | cause | mended |
|---|---|---|---|---|---|
| phase of Gm at fc | the plan's fixes (sense, m = 4), k = 1, pass 0 of run J1 | +0.70° (tt, code 0), +0.98° (ss_hot, code 0) | +2.85°, +3.25° | the full model held a wiring estimate (0.1 fF/µm to ground, 2 fF), not the judge's annotated wiring: the S-to-own-input coupling (25 fF a side at this pair) and the S1–S2 wiring lead | yes: full_figures takes the same scaled annotation (§2.12, step 1); run PH1: +2.81°, +3.19° against the same ngspice figures; at the first OTA's start −1.52° against J2's pass 0 (−1.35…−0.74° over corners and codes) |
| the search at sensed gates | every sensed start of run J1 | — | — | the reduced model proposed odd m3_series, which a sensed gate can't draw; the full model refused each: 39 of J1's 112 passes after pass 0 (all in the 12 sensed jobs), after which the trust box shrank and the sensed jobs went to their reach passes | yes: from_vector gives a sensed gate an even count, the trust box steps it by 2 (run J2 on) |
| the cell's current | J1's chosen design, ff_cold | 2.009 µA at code 12 | 1.901 µA at code 11 | the two landed one code apart (below); at code 11 the model reads 1.900 µA (×35/37 units) | in the comparison: the model's current is moved to the simulated code by the DAC's units (compare) |
| landed code | J1's chosen design, every corner | one code higher | — | the simulated Gm is 0.9–1.8 % above the model's (inside the 5 % tolerance), against steps of 1.9–5.7 % at the landed codes | not a model error: the judge lands on the simulated Gm (DR-29) |
| tail line τ | the chosen designs, ss_hot, 16 → 8: J1; J3; J05; J20 | 1.63; 2.09; 0.78; 1.86 µs | 2.39; 4.61; 2.09; 2.74 µs (×1.47; ×2.21; ×2.69; ×1.47) | the bench's VBN is one DAC unit's diode, whose own settling the model leaves out (docs/models.md §13: ×0.95–0.97 with a stiff VBN) | no: the chosen design's line is judged by its bench (final_line); a listed miss |
| σ/mean of Gm | the first written cell (run MC1, docs/models.md §11); the chosen designs of J3, J05, J20 (160 seeds each, tt) | 1.84 %; 1.111, 0.764, 1.124 % | 2.73 %; 2.740, 2.018, 2.137 % | at the sensed cells: V_NCM through the CMFB and loads, the shifter and sink terms, the pair's cancellation, M3's area as drawn (docs/models.md §11) | no: a listed miss (×0.38–0.53 at the sensed designs); at J1's chosen design (gate on VCM) 0.905 % against 0.825 % (×1.10, inside 25 %) |
| THD at the node swing | the chosen designs (held gate) of J3, J05, J20 | J3 ff_cold −34.87 dB; J05 ff_cold −35.25 dB; J20 tt −49.69 dB | −39.42; −45.51; −46.46 dB | the sensed pair's large-signal model with the sense following the period's mean lift (docs/models.md §10.4); not found further | no: a listed miss, 4.6–13.5 dB pessimistic at 1 and 0.5 Mb/s, 3.0–5.0 dB optimistic at 2 Mb/s (tt, ss_hot, sf) |
| the held gate's replica error | the chosen designs of J3, J05, J20 (and run S3's closest candidate) | +0.46…+0.79 %; +0.21…+0.27 %; −0.03…+0.13 % | +2.19…+6.06 %; +1.52…+3.48 %; +1.75…+4.32 % | the hold switch's pedestal on G3H (≈ −1 mV at S3's candidate), not in the model | no: a listed miss |
| node-CM slope | the chosen designs of J3, J05, J20 | +18.6…+19.5 V⁻¹ | −0.02…−0.05 V⁻¹ | the comparison sets the VCM gate's hand slope (the model's spread figure) beside a sensed cell; the model's own sensed slope (PairModel, as modelcheck computes it) is not taken | no: a listed miss of the comparison; the mismatch row takes the simulated slope |

### 2.14 The sink on NBIAS, σ by contributions in the loop, and the FSM's wait (DR-35…DR-40)
Since the issue "The OTA's Gm spread explained device by device" the loop differs from §2.12 in four places:

1. **The circuit.** The written cell's sink takes its gate from the shared NBIAS line, and the generator
   `nbias_gen` is in the judged netlist (docs/ota.md §11.4). The block's current counts it once:
   I_DD = (8 + k)·I_cell + I_ref + I_gen + the allocations, I_gen = NBIAS_OVER_SINK·I_tail/16 = 10·I_tail/16
   (the full model from the feed's own current, the reduced model from I_tail, the judge from the
   generator's own supply VDDG in the op bench). The tail line's capacitance holds the generator's feeds.
   The model's sink current comes from V(NBIAS) (ota.nbias_v).
2. **V_in,CM − V_G3** (DR-39) is a judged figure at every corner at codes 0, landed and 31 (the op bench at
   each code; the record's corners carry `vcm_minus_vg3_v`). No row holds it: THD, which it sets, is judged.
3. **σ/mean of Gm** (DR-36) at tt at the landed code is the root sum of squares of the device-by-device
   contributions (jelly_gm.match: every MOS instance's one-sigma threshold, mobility, W and L shift, ±1σ, one
   ngspice process, outputs held at VCM; 224 AC runs at a cell of 28 MOS), in the model's place in the
   spread and in the mismatch row; the model's figure is kept beside it (`spread.model_per_ota`) and the
   reduced model's σ is corrected at the anchor by the ratio of the two (reduced_raw). A failed or garbled
   contribution run fails the candidate. At the chosen design the 160 fixed seeds (spread_check) still give
   the row's figure and its uncertainty.
4. **The FSM's wait** is 128 reference periods (30 µs; FSM_SETTLE_PERIODS): the line bench with PBIAS,
   NBIAS and the hold read 6τ of the slower line 28.97 µs at J3's candidate, ss_hot (docs/models.md §14,
   runs LN1–LN4). The chosen design's line is judged by that bench (final_line, linesim.covers).

## 3. The record (build/design.json)
`jelly-gm size --rate R` prints its progress and its counts of model evaluations, and writes
sorted JSON (the same inputs give the same bytes; no time is written). The record holds:
- the cutoff and its eye;
- the status, `feasible` or `infeasible`, and the binding constraint;
- `design` (feasible) or `closest_candidate` (infeasible, never a design), each with every
  variable, the OTA in cells/ota.json's schema, the DAC's units at every code, k, and the
  node, MOS, MIM, C_ac and replica capacitances;
- `predicted`: current (worst corner and ss_hot), σ/mean of one OTA's Gm with its terms, the
  output-CM σ and the slope, cutoff_error_mismatch (population and sets of 10), the excess
  phase's range, the codes, the area;
- `rows`: every constraint at every corner with its figure, kept limit and margin;
- `design.dac` (or the candidate's): the structure, k0, q, the weights, the units and steps at
  every code, the unit device and switch with their source, the unit's current, gm/ID and σ at
  tt, the DNL at 3σ of every step, the area, tail : MR, tt's code; no decoder (0 A, 0 µm²);
- `predicted.tail_line`: τ at each corner at code 0 with C_line and gm_MR, the slowest corner,
  the SAR's largest jump, the finest step, the time to a tenth of a step, the FSM's settle count
  and T_ref, the wait and 6τ; `predicted.short_msb_trim`: the fault's jump 15 → 16 and
  trim_range_high at each corner (§2.8); `predicted.dac_dnl_3sigma_worst`;
- `per_k`: each k's own best (current, feasible, binding, passes, start), its `cross_tries`
  (every other k's best design evaluated at this k, or the full model's error) and `best_at_k`
  with `from_k`, the k whose search found it; `chosen_from_k`;
- `best_reached` (the chosen k's own reach), `would_take` (infeasible), the evaluations, and the
  failed runs.

A judged sizing (§2.12) adds:
- in `rows`, beside each figure (the simulated one where the judge measures it), `model_figure` and
  `model_g`: the model's own figure and constraint at the same design (none for the judge's own
  op_saturated);
- `judge`: `simulated` (each corner's simulated code, Gm at the simulated codes, current of the cell
  and of the block, phase at fc by code, THD, replica error at v_ref, node-CM slopes, saturation and
  its run count), `model_vs_sim` (each corner: Gm at codes 0, 16, 31, the cell's current at the
  simulated code, phase at codes 0 and 31, THD, replica error, node-CM slope and the code, each with
  model, ngspice, measure and whether it is inside its tolerance), `model` (the model's figures the
  judge replaced), the netlist's sha256, `line_final` (the tail line's bench on the chosen design:
  τ, t_settle, the model's τ, their ratio, 6τ against the FSM's wait) and the counts (candidates
  judged, failed, ngspice runs);
- `spread_check`: σ/mean of one OTA's Gm by 160 seeds at tt at tt's simulated code against the
  model's, its 95 % interval and relative standard error, the mismatch row with the simulated σ, and
  whether the row's margin covers one standard error;
- `gate_choice`: every (k, start)'s best by its judged figures, grouped by gate option, the chosen
  option and why;
- `polish` (where the choice was a cross-try): the passes run from that design at its own k and
  whether their best was chosen.

The records committed from judged runs are docs/sizing_1e6.json, docs/sizing_5e5.json and
docs/sizing_2e6.json, each made by `make -B docs/sizing_RATE.json` (the Makefile's rule:
`python3 -m jelly_gm.cli size --rate RATE --jobs 8 --out docs/sizing_RATE.json --judge-dir
build/judge_RATE`); the runs that made them are named in §1.

D1 ran the same small sizing twice side by side, and `cmp` found the two records identical to
the byte. tests/test_optimize.py writes one record twice and compares the bytes.

## 4. The 1 Mb/s design (run S1) against the first OTA

### 4.1 Result
S1 found a design that meets every constraint: **feasible, k = 3**. The worst-corner current is
**33.89 µA at ss_hot** (code 22). σ/mean of one OTA's Gm is **1.02 %** and
cutoff_error_mismatch is **4.28 %** (90th percentile of sets of 10: 5.40 %; the fixed set of
seed 1: 4.38 %). The least margins are cutoff_error at ss_hot (−4.49 % against the kept
−4.5 %), the OTA's phase at ff_cold, code 0 (−0.47° against −0.54°) and input_offset at fs
(8.84 mV against 9 mV). The design rests on the input CM sense of §2.6, a hand model. The
"binding" entry of the record is the sense's even-m constraint, met at m = 2 exactly.

The first OTA was evaluated by the same full model at k = 2 with a binary DAC of k0 = 24 and
its gate on VCM (a scratch call of full_figures, 2026-12-22 at about 03:22 UTC, not a test):

| figure (full model) | first OTA, k = 2 | S1 design, k = 3 | kept limit |
|---|---|---|---|
| I_DD, ss_hot / tt / ff_cold | 37.93 / 30.64 / 23.42 µA | 33.89 / 27.93 / 21.89 µA | ≤ 38 µA |
| σ/mean of one OTA's Gm (terms) | 1.91 % (M3 1.79, pair 0.55, β 0.27, tails 0.21) | 1.02 % (M3 0.85, MX 0.33, sink 0.34, β 0.16, tails 0.29) | — |
| output-CM σ of one OTA; in the draw | 3.46 mV; yes (slope 18.9 V⁻¹) | 3.47 mV; no (the sense) | — |
| cutoff_error_mismatch (tt's worst edge) | 12.33 % | 4.28 % | ≤ 4.75 % |
| cutoff_error, worst corner | −3.59 % (ss_hot) | −4.49 % (ss_hot) | ±4.5 % |
| input_noise, ss_hot | 289.4 µVrms | 262.8 µVrms | ≤ 285 µVrms |
| THD, ff_cold / tt | −50.1 / −49.7 dB | −44.7 / −57.2 dB | ≤ −42 dB |
| input_offset (3σ), worst | 10.34 mV (fs) | 8.84 mV (fs) | ≤ 9 mV |
| trim, worst (low / high) | −37.6 / +33.2 % | −49.0 / +44.2 % | ≤ −32 / ≥ +32 % |
| phase of Gm at fc, range over corners and codes | −1.72 … −1.03° | −0.47 … −0.03° | ±0.54° |
| headroom of the tails, ss_hot | 0.28 V | 0.48 V | ≥ 0.1 V |
| codes tt / ss_hot / ff_cold | 16 / 23 / 9 | 16 / 22 / 10 | 1…30 |
| area (stretch) | 33 200 µm² | 85 900 µm² | ≤ 50 000 µm² |

### 4.2 The design

| part | first OTA (cells/ota.json) | S1 |
|---|---|---|
| pair | 8 × 15 µm / 1 µm (120 µm²) | 20 × 9.73 µm / 0.67 µm (130 µm²) |
| M3 | 2 × 11.25 µm / 1 µm (22.5 µm²), ρ = 0.1875, gate on VCM | 2 units in series of 81.0 µm / 0.67 µm (109 µm²), ρ = 0.208, gate on the input CM sense |
| the sense | — | MX 26.6 × 26.6 µm (705 µm²) at I_tail/16; sink 7 units of 10 µm in series |
| S1–S2 capacitor | — | 9.1 fF |
| tails | 4 × 2 µm / 10 µm, gm/ID 6.2 V⁻¹ | 4 × 3.27 µm / 8.0 µm, gm/ID 9.5 V⁻¹ |
| CMFB pair | 2 × 2 µm | 2.24 × 2.24 µm |
| loads | 4 × 1 µm / 20 µm (outside the kit's range) | 4 × 0.49 µm / 10 µm, gm/ID 6 V⁻¹ |
| DAC | its own, 24 + binary 1…16 units on VBN | shared, one for the block: 14.5 units + a thermometer of 1-unit steps, with ½-unit steps over the 6 codes about mid-scale (step 1.72 % at code 16); I_u/2 = 3.16 nA at tt |
| C1, C2, C3 (total, tt, per side) | 1.11, 2.22, 1.11 pF | 0.987, 1.975, 0.987 pF, of which MOS 0.64, 0.55, 0.55 pF |
| C_ac | — | 11.4 pF (g_ac 0.85 at tt) |
| k | — | 3 |

### 4.3 What changes and why
- **M3 and its gate.** The first OTA's spread is M3's threshold against the pair's (1.79 %),
  and its node-CM term alone makes the row unreachable (A1, §7). With the gate on the sense,
  the pair's threshold leaves ρ, and M3's area grows ×4.8 as 2 units of 81 µm. Its extra
  gate and diffusion capacitance at S1/S2 costs phase, and the 9.1 fF S1–S2 capacitor buys
  it back (−0.47° worst against −1.72° for the first OTA in the same model). The sense costs
  I_tail/16 an OTA unit (about 1.3 µA for the block at ss_hot). It also costs about 3 200 µm²
  an OTA unit at 4× its gate area (MX 705 µm², sink 96 µm²).
- **The DAC moved out.** One shared DAC and reference take the DAC's and the reference's
  terms out of the per-OTA spread (§2.5) and the reference branch out of every OTA. The
  half-size steps about mid-scale cut the rounding at tt's worst edge; the ends keep both trim
  rows with 12–17 points to spare.
- **The tails** run at gm/ID 9.5 V⁻¹ and L = 8 µm: their term stays 0.29 %, and the headroom
  at ss_hot is 0.48 V.
- **k = 3.** One more replica copy than the plan's k = 2 costs one unit of current, about
  2.5 µA at ss_hot. The least current S1 found at k = 2 is 37.64 µA (σ/mean 1.13 %,
  feasible), more than at k = 3. Why the k = 2 search ended higher was not studied: the two
  searches end in different designs (§8). k = 1 misses the row (4.85 %) and k = 4 misses
  input_offset (run S1, per_k of the record).
- **C_ac = 11.4 pF.** The optimiser buys the divider back (g_ac 0.85) to keep noise and offset
  with a small C1. It costs 15 200 µm² of MIM on the two sides; the area row is stretch.

### 4.4 The plan's first-cut numbers (architecture §7)

| §7 | first cut | S1 | why |
|---|---|---|---|
| current an OTA unit, ss_hot | 3.26 µA (2.4 µA × 1.36) | about 2.51 µA (tails, CMFB and sense; 1.98 µA at tt) | smaller C1 (0.99 pF, 65 % of it MOS), N ≈ 3.4 (geometric ρ) |
| block current, ss_hot | ≈ 40 µA, no margin, k = 2; k = 4 does not fit | 33.89 µA at k = 3 | the unit current above; allocations 6 µA kept |
| σ/mean of one OTA's Gm | ≤ 0.69 % at k = 2 | 1.02 % at k = 3 | finer mid-scale steps (σ of rounding 0.86 % instead of 1.25 %) and no node-CM term |
| node CM share | ≤ 0.3 % | 0 (the sense) | DR-19 |
| input noise, ss_hot | ≈ 250 µV with ξ ≈ 2, C1 ≈ 1.3 pF | 262.8 µV with C1 = 0.99 pF, C_ac = 11.4 pF | ξ of the first OTA's kind is 4.3–4.9, not 2 (docs/models.md §4.4), while the ladder's mean square is half the plan's rule; noise was not broken down for S1 |
| THD, tt / ff_cold / ss_hot | −47.8 / −44.6 / −46.7 dB | −57.2 / −44.7 / −54.6 dB | ρ = 0.208; ff_cold is the worst corner, as the plan says |

### 4.5 Trade-off plots (run P1)

Each point is the reduced model's least worst-corner current about S1's design (its full-model
anchor at each k), searched inside a box of ±0.4 in log10 (sizing_plots). These figures were
not re-checked by the full model. Left: every row but cutoff_error_mismatch, for each k, with
the cutoff_error_mismatch that design gives. Right: cutoff_error_mismatch replaced by a cap on
σ/mean of one OTA's Gm, at k = 3.

| k | least I_DD | cutoff_error_mismatch of that design |
|---|---|---|
| 1 | 28.60 µA | 4.94 % |
| 2 | 29.31 µA | 4.04 % |
| 3 | 32.60 µA | 4.29 % |
| 4 | 35.13 µA | 4.61 % |

| σ/mean allowed (k = 3) | least I_DD |
|---|---|
| 0.4 % | none found (binding: the cap) |
| 0.7 % | none found (binding: cutoff_error at ss_hot) |
| 1.0 % | 35.28 µA |
| 1.5 % | 33.89 µA |
| 2.0 % | 32.86 µA |

The k = 2 point, 29.31 µA with the row at 4.04 %, lies below S1's k = 2 result (37.64 µA)
and below S1's chosen k = 3 design (33.89 µA). D2 checked this with the full model. **S1's
design with k = 2 replica copies meets every constraint with 31.37 µA** at the worst corner,
with cutoff_error_mismatch 4.42 %. The reduced search about it found nothing better inside
its box. So S1's choice of k = 3 is not the least current it could have found: each k was
searched on its own, and no k's design was tried at another k. `jelly-gm size` now does this
cross-try (§2.4); build/design.json remains S1's k = 3 record (the code of commit bb31b8c).

![least current against k](sizing_current_vs_k.png)
![least current against the σ/mean allowed](sizing_current_vs_sigma.png)

## 5. Other rates (runs S05, S2)

| run | cutoff | status | k | worst-corner I_DD | binding | cutoff_error_mismatch |
|---|---|---|---|---|---|---|
| S1 (1 Mb/s) | 988.8 kHz | feasible | 3 | 33.89 µA | — | 4.28 % |
| S2 (2 Mb/s) | 1.978 MHz | infeasible | 2 | 44.96 µA (ss_hot) | supply_current (kept ≤ 38 µA) | 5.66 % |
| S05 (0.5 Mb/s) | 494.4 kHz | infeasible | 2 | 36.94 µA (ss_hot) | input_offset at fs: 10.29 mV (kept ≤ 9 mV), every other constraint met | 4.50 % |

At 2 Mb/s, Gm doubles for the same capacitance, and the current with it. The best k = 3
result draws 37.62 µA but misses THD at ff_cold (g = +1.48, about 4.4 dB past the kept
−42 dB). The k = 2 result misses the current by 7 µA. The reach of supply_current did not get
it below the kept limit with every other row met. At 0.5 Mb/s
the best result misses only input_offset, by 1.3 mV against the kept 9 mV (0.3 mV past the
specification's 10 mV). The same command ran at each rate with no change to the code; the k
list was narrowed to 2 and 3 for time (§1).

## 6. Cost of a run (a benchmark, not a timed test)

| run | wall time | cores | reduced-model evaluations | full-model corner evaluations |
|---|---|---|---|---|
| S1 | 20 min 13 s (02:58:54–03:19:08 UTC) | 8 workers on 8 cores | 249 634 | 360 (1 080 Gm calls of the large-signal pair) |
| S2 | 25 min 04 s (03:26:00–03:51:03 UTC) | 4 workers, beside S05 and P1 | 124 815 | 180 |
| S05 | 25 min 13 s (03:26:00–03:51:13 UTC) | 4 workers, beside S2 and P1 | 124 813 | 180 |
| D1 | about 3 min each, two side by side | 2 workers each | 724 | 50 |
| S3 | 12 min 18 s (07:12:51–07:25:09 UTC), the written cell, 4 starts a k | 8 workers on 8 cores | 524 239 | 720 |

Before the speed change (c096c03, the runs above) a full-model corner evaluation took about
3–8 s on one core (run V1: 16 s for five corners) and a reduced one 10–23 ms (run V1); since
it, about 0.6 s and 3 ms (run V1).
S1's peak memory was 0.96 GB.

**Run V1, 2026-12-22 06:09–06:13 UTC, 8 cores** (load average 2.3–3.7 from other work on the
machine): c096c03 against the speed change (the look-up's cubic as Lagrange weights with caches,
`_Dev.at` on its four VGS columns, one parse of the specification, the optimiser's repeated
look-ups and the mismatch draw's normals cached), each one process after the other on the same
machine, one core each (wall times; the full and reduced rows by tests/cases/speed_timing.py
run in each tree, the commands timed with `date`):

| what | c096c03 | speed change | factor |
|---|---|---|---|
| `optimize.full_figures` of S1's design (k = 3, fc 988.8 kHz), fresh process, two runs | 15.8 s, 16.0 s | 3.5 s, 2.8 s | 4.6–5.7 |
| of it: sizing at tt (cell_params, 3 passes) | 7.0 s, 6.7 s | 0.50 s, 0.51 s | 13 |
| of it: per corner tt, ss_hot, ff_cold, sf, fs | 0.74, 1.70, 1.93, 1.56, 1.46 s; 0.74, 1.50, 1.69, 1.42, 2.45 s | 0.18, 0.61, 0.69, 0.87, 0.63 s; 0.18, 0.51, 0.56, 0.57, 0.44 s | 2.5–4 |
| of it: tt's spread | 1.40 s, 1.50 s | 0.02 s | 70 |
| reduced model (`reduced_figures`) about S1's design, mean of 200 designs within ±5 % of each variable's range | 10.2 ms | 2.75 ms | 3.7 |
| the same with `constraints`, three passes | 13.5, 13.3, 10.0 ms | 3.4, 3.2, 2.9 ms | 3.4–4.0 |
| `python3 -m jelly_gm.cli size --rate 1e6 --k 1 --passes 1 --popsize 3 --maxiter 1 --jobs 1` (724 reduced, 50 full corner evaluations; both infeasible, binding ota_phase@ss_hot:code0:high, 36.92 µA) | 132.9 s | 19.6 s | 6.8 |
| `python3 -m jelly_gm.cli lookup sg13_hv_nmos tt gm_id_per_v --l 1e-6 --vds 1.0 --ic 0.1`, three runs | 4.6, 3.1, 3.4 s | 0.89, 1.05, 1.14 s | 3–4 |

Peak memory of that size command: 0.89 GB before, 0.92 GB after (the ten tables in float64, 75 MB
each, are most of it; a fresh process reads them in about 1 s of the full evaluation's time).
The same full evaluation under cProfile took 29.5 s before, of which 18.1 s in the look-up's 29
curve calls (0.62 s each, scipy's iterative spline solve) and 6.6 s in 14 211 `_Dev.at` calls;
5.9 s after. Another pass of the reduced model's timing on that day (60 designs, without
`constraints`) read 20–23 ms before and 3.3–3.5 ms after. The look-up answers differ from
c096c03's by at most about 1e-3 (the iterative solve's error): 26.84858 V⁻¹ before, 26.84869 V⁻¹
after for the command above; tests/test_speed.py bounds every figure of a small sizing record to
1e-3 of the c096c03 reading.

**Run V2, 2026-12-22 06:52 UTC, 8 cores (load average 1.1–1.8), one process:** `optimize.full_figures`
of each start at k = 2 on the written cell of §2.11, one after the other (the later ones reuse the
look-up's caches): first OTA (vcm) 5.4 s with the tables' loading, plan's fixes (sense) 8.9 s, the
same with the gate held 9.1 s, with the Krummenacher–Joehl connection 1.6 s. The sense's fixed point
on V_G3 and the replica's Gm at v_ref (a static large-signal solve at each corner) are the new cost;
a full evaluation still takes seconds. The smoke run D5 (§1) took 63 s on 8 cores for 2 k × 4 starts.

### 6.1 The judged sizing (runs J1, J2, J3, J05, J20)

| run | rate | wall time | cores | candidates judged | ngspice runs | reduced / full corner evaluations |
|---|---|---|---|---|---|---|
| J1 | 1 Mb/s | 17 min 32 s (15:54:18–16:11:51 UTC) | 8 workers on 8 cores; tests and scratch scripts beside it for about 5 min | 101 (2 failed) | 4 071 (160 of them the spread check) | 466 003 / 505 |
| J2 | 1 Mb/s | 26 min 45 s (16:12:30–16:39:15 UTC), record not written | 8 workers on 8 cores, alone but for PH1 | 148 | 6 280 | 499 286 / 740 |
| J3 | 1 Mb/s | 1 h 48 min 28 s (16:46:50–18:35:18 UTC) | 8 workers, beside J05 (8) and from 18:01 J20 (4) on 8 cores | 155 | 6 550 | 524 250 / 775 |
| J05 | 0.5 Mb/s | 1 h 34 min 42 s (16:54:31–18:29:14 UTC) | 8 workers beside J3 and J20 | 156 (20 failed) | 5 743 | 532 547 / 780 |
| J20 | 2 Mb/s | 1 h 00 min 05 s (18:01:32–19:01:38 UTC) | 4 workers beside J3 and J05, then the CI of 35d3a36 | 159 | 6 728 | 540 899 / 795 |

The target of ≤ 10 minutes on 8 cores for `jelly-gm size --rate 1e6` is **missed**: the run alone on
8 cores takes 27 minutes (J2; J3 adds the polish's 6 judged passes). The line bench and the 160 seeds are
a few minutes of it; the rest is the passes. Where the time goes (J2's run folders, each run's deck to
output times, summed over runs, 8 runs in parallel): THD transients 2 050 s (680 runs, 3.0 s each),
AC runs for Gm and phase 1 139 s (2 720 runs, 0.42 s), node-CM 554 s (1 360), replica 434 s (680),
operating points 278 s (680): about 4 500 s of ngspice against 10 892 s of user CPU, the rest the
models and the searches (the full model's corners and the differential evolution of the reduced model).

How the cost grows: a judged candidate is about 9 ngspice runs a corner (3 AC codes, the replica, up to
two landing codes, op, two node-CM runs, THD), so 45 runs at five corners; a (k, start) job judges
1 + PASSES + REACH_PASSES ≤ 9 candidates; the sizing runs |k| × |starts| = 16 jobs, the cross-tries reuse
the candidates' runs (0 new runs) and the polish adds up to 6 candidates. The runs therefore grow
linearly with the corners, with the passes and with the number of (k, start) pairs: 16 × 9 × 45 ≈
6 500 at most, as J2 and J3 show. A user who re-sizes at every rate pays about half an hour each on 8
cores; fewer starts (one gate option known to win) or fewer passes cut it in proportion.

## 7. Attempts at cutoff_error_mismatch

The row is out of reach of every design the optimiser found. Three recorded attempts, each a
whole `jelly-gm size --rate 1e6` run:

| attempt | the optimiser | result |
|---|---|---|
| A1 | the gate on VCM only; one global differential evolution about the first OTA a pass, 3 passes | infeasible: from the first OTA's 12.3 % the row moved to no better than 10.7 % (k = 2), with the phase at ff_cold binding. The reduced model, searched over the whole range, sent passes to designs the full model judged far worse (I_DD 36 → 110 → 37 µA); times not kept |
| A2 | trust regions, two starts, the input CM sense of §2.6 with its bias sink at one 10 µm unit; after a reading of the code found its faults (§8) | infeasible: best reached 7.39 % with every other constraint met (k = 2, start "plan's fixes", I_DD 36.8 µA worst corner); the spread 2.24 % was the sink's current error (2.05 %), a term the optimiser could not size; 51 min on 8 cores, 269 389 reduced and 410 full corner evaluations |
| A3 = S1 | the sink as 1…8 series units (its area a variable) | feasible at k = 3: 4.28 % (§4) |

A3 meets the row with 0.47 points to spare on the population figure. One set of 10 samples
reads above 5 % in 10 % of the seeds (the 90th percentile of sets is 5.40 %), so the
specification's fixed-seed set could miss on the extracted block. The design holds the row
only with a circuit not yet drawn (§2.6).

## 9. The judged designs (runs J1, J2, J3, J05, J20)

Every figure of this section is from the run named; "ngspice" is the judge's schematic run of the
chosen design's written cell with the annotated S1/S2 wiring (§2.12), "model" the full model at the
same design. No design below is feasible by its simulated figures; each record names its binding row,
its best figure and its closest candidate (never a design). The chosen designs' rows and figures are
in the records (docs/sizing_1e6.json, docs/sizing_5e5.json, docs/sizing_2e6.json).

### 9.1 1 Mb/s (run J3, tests/cases/sizing_1e6_j3.json; docs/sizing_1e6.json until run R2)
fc 988.8 kHz. Chosen: k = 2, the design of k = 4's search (a cross-try), the gate held (sense_held),
M3 as 2 units, W_pair 166.9 µm, L_pair 0.789 µm, ρ 0.201, C1 0.906 pF, C12 12.2 fF, k0 34 units,
q = 2. Infeasible: **thd@ff_cold −39.42 dB** by ngspice against the kept −42 dB (the specification's
−40 dB less the 2 dB margin), g +0.858; its worst-corner current 30.93 µA (ss_hot, ngspice). The polish
(§2.4: 3 passes and 3 reach passes from it at k = 2, each judged) found nothing better: the reach of thd stopped at the
same −39.42 dB.

| figure (chosen design, J3) | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| code, ngspice (model) | 17 (18) | 25 (25) | 11 (11) | 17 (18) | 17 (18) |
| Gm at code 16, ngspice / model | 5.488 / 5.434 µS | 4.954 / 4.910 µS | 6.114 / 6.059 µS | 5.488 / 5.444 µS | 5.487 / 5.426 µS |
| Gm at code 0 / 31, ngspice | 3.490 / 7.245 µS | 3.150 / 6.542 µS | 3.888 / 8.068 µS | 3.490 / 7.247 µS | 3.490 / 7.242 µS |
| cell current at the landed code, ngspice / model | 1.848 / 1.847 µA | 2.423 / 2.422 µA | 1.337 / 1.336 µA | 1.837 / 1.837 µA | 1.859 / 1.858 µA |
| block current (8 + k cells, reference, allocations), ngspice | 25.01 µA | 30.93 µA | 19.75 µA | 24.90 µA | 25.12 µA |
| phase of Gm at fc, code 0, ngspice / model | −0.129 / −0.026° | +0.156 / +0.148° | −0.382 / −0.210° | −0.226 / −0.129° | −0.034 / +0.059° |
| phase at code 31, ngspice / model | −0.129 / −0.100° | +0.016 / −0.018° | −0.265 / −0.191° | −0.177 / −0.146° | −0.083 / −0.058° |
| THD at the node swing, ngspice / model | −45.42 / −40.31 dB | −49.22 / −44.52 dB | **−39.42** / −34.87 dB | −45.28 / −40.12 dB | −45.58 / −40.40 dB |
| replica Gm error at v_ref 50 mV, ngspice / model | +3.59 / +0.63 % | +2.19 / +0.46 % | +6.06 / +0.79 % | +3.51 / +0.64 % | +3.67 / +0.63 % |
| node-CM slope, ngspice | −0.032 V⁻¹ | −0.047 V⁻¹ | −0.020 V⁻¹ | −0.032 V⁻¹ | −0.033 V⁻¹ |
| every device saturated (ngspice op) | yes | yes | yes | yes | yes |

Inside the tolerances of §2.13: Gm at every code (−1.5…−0.2 %), the cell's current (0.05 %), the phase
(within 0.18°). Outside: **THD** (the model 4.6–5.2 dB worse than ngspice), **the held replica's error**
(ngspice 1.7–5.3 points above the model: the hold's pedestal and more at ff_cold), and **the node-CM
slope**'s comparison (the record sets the VCM gate's hand slope, +19.5 V⁻¹, beside the sensed cell's
measured −0.03 V⁻¹: the comparison, not the cell, is wrong; the mismatch row takes the simulated slope).

The chosen design's own checks (J3): **σ/mean of one OTA's Gm** by 160 seeds at tt, code 17: 2.740 %
(95 % interval 2.44–3.04 %) against the model's 1.111 % (model/ngspice 0.41); with it the mismatch row
reads 10.44 % against the kept 4.75 % (5.37 % with the model's σ), and one standard error moves the row
by 0.43 points, more than the 0.25-point margin. **The tail line** (ss_hot, code 16 → 8, 8 + k = 10 OTAs on
the line, one-unit VBN diode): t_settle 23.5 µs, τ 4.61 µs against the model's 2.09 µs
(×2.21), 6τ = 27.7 µs against the FSM's 15 µs wait: missed. The record's tail_line_settle row (12.53 µs,
met) is the model's; the line's bench overrules it.

The other rows missed at the chosen design (figure by ngspice where judged): cutoff_error_mismatch
5.37 % (kept 4.75 %), input_offset 9.45–9.79 mV (model; kept 9 mV, the specification's 10 mV),
trim_range_high +31.96 % at ff_cold and +32.00 % at fs (kept +32 %), dac_dnl 0.51 step (kept 0.45).

**Gate option (J3's gate_choice).** Each option's best by its judged figures, least violation:

| option | best k | worst-corner current | binding | g |
|---|---|---|---|---|
| sense_held | 4 | 35.77 µA | thd@ff_cold | +0.858 |
| sense | 4 | 34.70 µA | cutoff_error@ff_cold | +3.670 |
| vcm | 4 | 37.62 µA | cutoff_error_mismatch@tt (12.2 %) | +7.48 |
| kj | 3 | 44.21 µA | thd@ff_cold | +7.82 |

The held gate is chosen as the least violation by the simulated figures. M3's gate on VCM misses the
mismatch row by 7 points through the node-CM term (J1: slope 13.7–18.6 V⁻¹ by ngspice); the
Krummenacher–Joehl connection distorts (THD about −18 dB at ff_cold at its start, model and ngspice alike).

### 9.2 Three attempts at the binding row (1 Mb/s)

| attempt | run | what changed | result (ngspice figures) |
|---|---|---|---|
| 1 | J1 | the judge in every pass; the model's phase with the wiring estimate | infeasible: cutoff_error_mismatch 9.95 % (kept 4.75 %), k = 4 with k = 1's design, gate vcm, 51.7 µA; every sensed start stuck on the phase (+2.9…+3.3° by ngspice where the model said +0.7…+1.0°) and on odd m3_series |
| 2 | J2 | the annotated wiring in the model's phase, even m3_series for sensed gates | infeasible: thd@ff_cold −39.42 dB, k = 2 with k = 4's design, sense_held, 30.93 µA (the record was lost in writing; its log is the figure) |
| 3 | J3 | J2's search (the same, to the line) and the polish of a chosen cross-try | infeasible: the same −39.42 dB; the polish's 6 judged passes reached no better |

The best simulated figure of the binding row is −39.42 dB at ff_cold, 0.58 dB short of the
specification's −40 dB and 2.58 dB short of the kept limit. The searches were steered by a model that
reads the held gate's THD 4.6–5.2 dB worse than ngspice and its σ/mean 2.5× better; a design feasible
by both is not shown.

### 9.3 0.5 Mb/s (run J05, docs/sizing_5e5.json)
fc 494.4 kHz. Chosen: k = 1, its own search, sense_held (M3 2 units, W_pair 222.4 µm, L_pair 1.06 µm,
ρ 0.216, C1 2.53 pF). Infeasible: **input_offset@fs 9.94 mV** (the model's; kept 9 mV, the
specification's 10 mV), g +0.469; worst-corner current 37.69 µA. 20 of the 156 judged candidates were
refused by a THD transient that had not settled (the fundamental moved 1.03–2.14 % between the two
windows). Beside the model: Gm and current inside; THD 8.9–13.5 dB better by ngspice (−54.5 dB at tt,
−45.5 dB at ff_cold); the held replica +1.5…+3.5 % against +0.2…+0.3 %; σ/mean 2.018 % (160 seeds; 95 %
1.80–2.24 %) against 0.764 %, the mismatch row 9.85 % with it; the line τ 2.09 µs against 0.78 µs
(×2.69), 6τ = 12.6 µs within the 15 µs wait.

### 9.4 2 Mb/s (run J20, docs/sizing_2e6.json)
fc 1.978 MHz. Chosen: k = 2, the design of k = 4's search (a cross-try), sense_held (M3 2 units,
W_pair 122.9 µm, L_pair 0.637 µm, ρ 0.221, C1 0.705 pF, k0 21 units, q = 3). Infeasible:
**cutoff_error_mismatch@tt 5.89 %** at tt's simulated landing (kept 4.75 %; the specification's 5 %),
g +1.139; worst-corner current 42.56 µA at ss_hot by ngspice (kept 38 µA: missed too), input_noise
294.8–318.0 µVrms (model; kept 285), ota_phase +0.73° by ngspice at ss_hot, code 0 (kept ±0.54°). The
polish (3 passes and 3 reach passes from it) found nothing better. Beside the model: Gm within 1.6 %,
the cell's current within 0.05 %, the phase within 0.1°; THD here reads 3.0–5.0 dB *better* in the
model than by ngspice at tt, ss_hot and sf (−46.46 dB at tt by ngspice, −49.69 dB model), the opposite
sense to 1 and 0.5 Mb/s, inside at ff_cold (−43.68 / −43.05 dB); the held replica +1.75…+4.32 %
against −0.03…+0.13 %. σ/mean 2.137 % (160 seeds, 95 % 1.90–2.37 %) against 1.124 %: the mismatch row
10.47 % with it. The line τ 2.74 µs against 1.86 µs (×1.47), 6τ = 16.4 µs against the 15 µs wait:
missed. No candidate failed in the judge.

### 9.5 The sizing at three rates
| run | rate | fc | chosen k, gate | binding (ngspice where judged) | worst-corner current | σ/mean model / 160 seeds |
|---|---|---|---|---|---|---|
| J05 | 0.5 Mb/s | 494.4 kHz | 1, sense_held | input_offset@fs 9.94 mV (kept 9) | 37.69 µA | 0.764 / 2.018 % |
| J3 | 1 Mb/s | 988.8 kHz | 2 (k = 4's design), sense_held | thd@ff_cold −39.42 dB (kept −42) | 30.93 µA | 1.111 / 2.740 % |
| J20 | 2 Mb/s | 1.978 MHz | 2 (k = 4's design), sense_held | cutoff_error_mismatch@tt 5.89 % (kept 4.75) | 42.56 µA | 1.124 / 2.137 % |

### 9.6 1 Mb/s on the NBIAS circuit with σ by contributions (runs R1, R2; docs/sizing_1e6.json is R2's)

The issue "The OTA's Gm spread explained device by device" changed the circuit (the sink on NBIAS,
docs/ota.md §11.4) and the loop (§2.14), and re-sized 1 Mb/s. Figures by ngspice on the schematic unless
named the model's.

| attempt | what changed | result | binding (kept limit) | worst-corner I_DD | σ/mean of Gm, tt: loop / 160 seeds held (95 %) | mismatch row with the seeds' σ | line (6τ against the wait) |
|---|---|---|---|---|---|---|---|
| R1 | the NBIAS circuit; σ the model's in the loop; wait 64 periods | feasible by the loop's figures, k = 2 (k = 4's design) | (sense_needs_even_m, g 0) | 36.29 µA (ss_hot) | 1.133 % (model) / 1.378 % (1.226…1.529 %) | 5.34 % against 5 %: missed | 15.37 µs against 15 µs: missed (τ 2.56 µs, ×3.26 the model's) |
| R2 | σ by the contributions in every judged pass; wait 128 periods (30 µs) | infeasible, k = 3 (k = 4's design), every other constraint met (g ≤ 0) | cutoff_error_mismatch@tt 5.172 % (4.75 %) | 37.61 µA (ss_hot) | 1.432 % (contributions) / 1.420 % (1.264…1.576 %) | 5.14 % against 5 %: missed | 17.22 µs against 30 µs: met (τ 2.56 µs) |

R1 shows why σ had to leave the model: its search met the row at 4.69 % with the model's 1.133 %, which
the 160 seeds then read as 1.378 % (model ×0.82). R2's loop σ and its 160 seeds agree within 0.8 %
(ratio 1.008, the loop's figure inside the seeds' 95 % interval), so its row is what the design does.

**R2's closest candidate** (k = 3, gate sense_held, docs/sizing_1e6.json `closest_candidate`): W_pair
203.3 µm, L_pair 0.575 µm, ρ 0.2188, M3 as 2 units of 88.9 µm; MX 8 units of 203 µm (a_sense 946 µm²),
sink 6 units; tails gm/ID 7.43 V⁻¹ at L 7.69 µm; k0 = 31, q = 2; landed codes tt 18, ss_hot 25, ff_cold 11,
sf 18, fs 18. At the five corners (R2's judge):

| corner (code) | THD, dB | I_DD of the block, µA | phase of Gm at fc, codes 0 / landed / 31 | replica error at 50 mV |
|---|---|---|---|---|
| tt (18) | −53.06 | 30.38 | −0.245 / −0.164 / −0.139° | +3.16 % |
| ss_hot (25) | −55.54 | 37.61 | +0.029 / −0.006 / −0.010° | +1.93 % |
| ff_cold (11) | −45.33 | 23.15 | −0.475 / −0.316 / −0.253° | +5.08 % |
| sf (18) | −52.63 | 30.24 | −0.353 / −0.228 / −0.189° | +3.09 % |
| fs (18) | −53.51 | 30.51 | −0.140 / −0.102 / −0.091° | +3.23 % |

THD at ff_cold, J3's binding row (−39.42 dB), now reads −45.33 dB (the model −37.21 dB: still 8 dB
pessimistic, a listed miss of §2.13). The binding row is cutoff_error_mismatch: 5.172 % with the loop's σ
and 5.144 % with the 160 seeds', against the specification's 5 % and the kept 4.75 %; one standard error of
the seeds' σ moves it 0.209 points, which the 0.25-point margin covers. The search did not find a design
that takes σ lower without another row failing: the reach passes of R2's polish towards the row were each
refused on the phase at ss_hot, code 0 (g +22), the composite M3's excess phase that a larger M3 costs
(DR-23). Each group's share of σ at this design (contributions, both benches) is in docs/models.md §15.8.

R2's cost: 52 min 29 s wall on 8 cores (3 147 s in the command's own count), 155 candidates judged by
7 304 ngspice runs (3 failed candidates, refused), 524 233 reduced-model and 775 full-model corner
evaluations; the contributions add one ngspice process of 224 AC runs (a cell of 28 MOS) to each judged
candidate, about 40 s of one core.

**R3** (attempt 3: k = 2…4, the starts "plan's fixes, gate held" and "plan's fixes", 8 trust-region passes,
6 workers; 32 min 29 s) found, by the judged figures, a design that meets every constraint: k = 3, gate
held, its reach towards THD ending at g −1.540 with every other constraint at g ≤ 0 (the log; k = 4's held
start reached cutoff_error_mismatch g +0.023). The cross-tries did not better it. Its 160-seed check (held
bench) then stopped at seed 91: ngspice found that seed's operating point only by its transient op after
gmin and source stepping failed, with Gm 0.121 µS against 6.69 µS for the other seeds, a second state of
the cell under mismatch (DR-37). The check's rule makes such a seed a failure, never a sample; the command
exited with it and wrote no record, so R3's design is not committed and its variables are not kept (its
candidates' netlists are in its run folder). Read over the other 159 seeds (not a check) σ/mean is
1.285 %. Since then a failed seed is recorded as a failed check (optimize.spread_check_recorded) and the
record is written.

So at 1 Mb/s on the NBIAS circuit: R1 met the rows by the model's σ and missed by the seeds'; R2, judged
by the contributions' σ, misses cutoff_error_mismatch at 5.17 % (5.14 % by 160 seeds) and is the committed
record; R3 found a design meeting every row by the judged figures whose mismatch check met a second
operating point at one seed in 160. The earlier three attempts (J1, J2, J3, §9.2) were on the circuit with
the sink on NCM. Not run: R3 again with the record kept, the power-up bench and a start-up path at R3's
design, and the 0.5 and 2 Mb/s sizings (the issue asks for them once 1 Mb/s is feasible).

## 8. What the optimiser leaves out, and its weaknesses

- **The input CM sense is a hand model** (§2.6): MX, its sink and M3's middle node are not in
  the tables' OTA model. X's capacitance, MX's noise and offset, and the sink's headroom are
  left out. The S1 design holds cutoff_error_mismatch only with it.
- **ota_gm_spread** (the project's cell row, σ/mean ≤ 0.0047, signoff/channel_filter.toml) is
  not a constraint here. S1 predicts 1.02 %, so the re-sized OTA will still miss that row as
  written. The row stays on signoff/pending.
- **The mismatch row's statistic** is the population |mean| + 3σ with a 0.25-point margin. A
  fixed-seed set of 10 reads above 5 % in 10 % of the seeds for S1's design.
- **calibration_converges** has no model (a co-simulation's flag).
- **The allocations** of cells not built are budget figures, not designs: bias 1 µA,
  comparator 2 µA with σ_c/v_th 0.2 %, reference ladder and VCM source 3 µA, 4 000 µm².
- **The phase** is the schematic-like nodal model with the junctions, the composite's extra
  capacitance and lead (§2.5) and, since §2.12, the S1/S2 wiring annotated from the first OTA's
  extracted cell, scaled by (W_pair + W_M3); the judge simulates the same annotation. The scaling is
  one extracted cell's: the re-sized OTA's own extraction (the next issue) may differ.
- **The judge's findings not mended** (§2.13, §9): σ/mean of Gm at sensed designs is 2.5–2.6× the
  model's by 160 seeds (J3, J05), so the loop's mismatch row is optimistic and the margin does not
  cover it; the held gate's THD model is 4.6–13.5 dB worse than ngspice and its replica error
  1.3–5.3 points better; the line's τ is 1.5–2.7× the model's with the one-unit VBN diode; the
  node-CM slope's comparison sets the VCM gate's hand slope beside a sensed cell.
- **The THD bench refuses unsettled transients**: 20 of J05's 156 candidates failed on it (the
  fundamental moving more than 1 % between the two windows); such a candidate is refused, never passed,
  but the search loses it.
- **The rounding** uses one fixed threshold half a step high at tt's code 18, a fine step.
  Where a corner lands on a coarse step (q units), its residual runs from −(coarse − ½ fine) to
  +½ fine, mostly low (§2.10). The cutoff_error at a corner is the model's landing there (no
  spread of R or C inside a corner).
- **The reduced model** holds ξ, the flicker corner and the tails' slope at the anchor's value.
  Off the anchor it is checked at one point only (C1 ×1.3, pair ×1.5: within 15 %). The
  trust regions keep the search near the anchor, so **the search is local**: the two starts
  end in different designs at each k, and nothing shows that S1's design is the least current
  over the whole range.
- **THD** is the worst OTA's at the largest node swing, not the filter's transient.
- **The DAC** (§2.8) is now the drawn structure, but S1 and the other runs of this document
  used the thermometer DAC with half-size elements of commit bb31b8c; no full run has been made
  with the new DAC, the tail line constraint or the cross-try. The DAC's unit is fixed at the
  first OTA's 1 µm × 8 µm (its σ is set by its current, not sized); the groups' layout
  gradients, the switches' own mismatch and charge injection and the drains' junctions on the
  line are left out; the MSB fault's trim_range_high extrapolates the Gm fit past code 31.
- **The tail line** (§2.9) is a single-pole model at the operating point: MR's slewing on a large
  down-step, the DAC's drain junctions and the wiring are left out; T_ref (0.234 µs) and the
  settle count (64) are this document's choice within the plan's figures, not the FSM's.
- **Loads** are held at L = 10 µm and gm/ID 6 V⁻¹, and the CMFB's own loop is not modelled
  beyond its output-CM σ. The high-pass's pseudo-resistor noise and capacitance are not in
  the noise or the divider.
- **The runs at 0.5 and 2 Mb/s** of §5 (S05, S2) tried k = 2 and 3 only; the judged runs of §9 (J05,
  J20) tried k = 1…4 with the cross-tries.
