# The trimmed OTA `ota`

The first cell of `channel_filter`: the fully differential transconductor of the gm-C ladder
and of the replica integrator, whose Gm follows a 5-bit trim code at a fixed linear range
(*jelly-gm: architecture*, §2.3 and §2.5; *Design review of the channel filter plan*,
DR-1, DR-13, DR-14). Sizes: cells/ota.json. Netlist: jelly_gm/netlist.py →
build/netlist/ota.spice. Layout: layout/ota.py → build/gds/ota.gds.

## 1. Ports

| port | what |
|---|---|
| VDD, VSS | 3.0–3.6 V supply (the specification's corners) |
| INP, INN | differential input, common mode at VCM (1.4 V in the benches) |
| OUTP, OUTN | differential output current; output common mode held at VCM by the CMFB |
| VCM | common-mode reference: CMFB target and gate of the degeneration device |
| VBN | gate of the trim DAC's NMOS units (fed by the bench until the bias cell exists) |
| TRIM0…TRIM4 | trim code, 3.3 V logic, high = group on |

## 2. Circuit and equations

```
         VDD ──┬──────────┬───────────┬─────────────┐
              MR(diode)  MT1         MT2          MC1, MC2 (CMFB tails)
               │PREF      │S1 ──M3──  │S2            │
          DAC groups     M1(INP)     M2(INN)       MCA1/MCA2, MCB1/MCB2: OUTP, OUTN against VCM
          k0,1,2,4,8,16   │OUTN       │OUTP          └─ VCM sides → ML3 (diode, NCM)
          on VBN, MS1..5  ML2         ML1   ← gates on NCM
               └──────────┴───────────┴──────────── VSS
```

* M1, M2: PMOS input pair in weak inversion; M3 between their sources, gate on VCM.
* MT1, MT2: one tail a side, I_tail/2 each, mirrors of the diode MR (4 : 2 fingers).
* MR carries the trim DAC's current I_dac = I_u·(k0 + code): k0 = 24 units always on,
  groups of 1, 2, 4, 8, 16 units switched at their sources by MS1…MS5 (TRIM0…TRIM4).
* The CMFB pairs' tails (MC1, MC2, 1 finger each, I_dac/2 each) follow the code too; at
  balance each pair's VCM side carries I_dac/4, so the diode ML3 carries I_dac/2 and the
  loads ML1, ML2 (×4) carry 2·I_dac = I_tail/2 each at every code: the CMFB sits at
  balance and the loads are biased from the same code.

All of the pair and M3 share the NWell (VDD), so in weak inversion each device is a
conductance a = I_s·exp(V_G/(n·U_T)) between x = exp(−V/U_T) of its ends. With I_tail/2
into each source and M3 between them:

    (1)  ρ = (W/L)_M3 / (W/L)_M1
    (2)  i2 − i1 = I_tail · 2ρ·sinh u / (1 + 2ρ·cosh u),   u = v_id / (2·n·U_T)
         Gm = (i_outp − i_outn)/v_id = (I_tail/2)·(gm/I_D) / N,   N = 1 + 1/(2ρ)
    (3)  I_tail = 2·(4/2)·I_u·(k0 + code)
    (4)  I_DD = I_dac·(1 + 2·4/2 + 2·1/2) = 6·I_u·(k0 + code)
    (5)  THD from (2) over one period of v_id = V_pk·sin ωt (jelly_gm/ota.py, thd_db)

(PMOS: a higher INP takes current from M1, which drains into OUTN, so i_outp − i_outn =
i2 − i1 = +Gm·v_id for small v_id.) The third-order term of (2) vanishes near ρ = 1/4 for small u; at the ladder's 115 mV
peak (u ≈ 1.7 at 27 °C, 2.2 at −40 °C) the best ρ lies near 0.19–0.20, where (5) gives
−43 dB at 27 °C and −46 dB at −40 °C (n = 1.38). Gm ∝ I_tail at fixed ρ: the code moves
Gm, not the linearity (DR-1). M3 is one device, so its mismatch moves Gm but gives no
offset; an earlier cut with two series devices and the tail between them referred their
mismatch to the input ×(W/L)_pair/(W/L)_deg = 2.7 and gave σ(v_os) = 2.66 mV (run 5, §8).

## 3. Hand sizes

| quantity | value | source |
|---|---|---|
| U_T at 27 °C | 25.85 mV | kT/q |
| target Gm at code 16 | 6–9 µS | architecture §2.3, first cut 6.9 µS |
| pair M1, M2 | 8 × 15 µm / 1 µm (W/L = 120) | weak inversion: 0.96 µA / 120 = 8 nA/sq |
| degeneration M3 | 2 × 11.25 µm / 1 µm, ρ = 0.1875, N = 3.67 | eq. (1); the same ρ as the series pair of 45 µm chosen by the THD sweep (§8, run 2) |
| gm/I_D of M1 at 0.96 µA, V_SB = 0.9 V | 25.98 V⁻¹ (n_eff = 1.49) | tests/cases/pair_gmid.sp at tt |
| I_u, k0 | 12 nA, 24 | eq. (3): I_tail = 1.92 µA at code 16 |
| Gm at code 16, tt | (0.96 µA · 25.98 V⁻¹)/3.67 = 6.80 µS | eq. (2) |
| I_DD at code 16 | 6 · 12 nA · 40 = 2.88 µA | eq. (4) |
| trim range, ideal | 24/40 − 1 = −40 %, 55/40 − 1 = +37.5 % | eq. (3) |
| mirror units | 2 µm / 10 µm (MR 2, MT1 4, MT2 4, MC1 1, MC2 1) | long for matching: tail mismatch δ gives v_os ≈ δ·N·n·U_T |
| loads | ML1, ML2 4 × 1 µm / 20 µm, ML3 1 × 1 µm / 20 µm | low gm/I_D so their mismatch stays small against Gm |
| DAC unit, switch | 1 µm / 8 µm; 1 µm / 0.45 µm | the DAC's matching is the trim_dac issue's |
| input common mode | 1.4 V | headroom at ss_hot (3.0 V): tails V_SD = 0.74 V, pair 0.86 V, loads V_DS = 1.4 V (op of benches/ota_idd.sp at code 16, schematic) |

k0 = 28 of the plan gave +27 % at code 31 at tt with a 40 µm pair (run 1, §8): the pair
leaves weak inversion (DR-16). k0 = 24 and W/L = 120 give +33.8 %.

## 4. Benches

Each deck is a plain ngspice deck in benches/, run by signoff on the extracted OTA at the
five corners; the bench feeds VBN from a kit NMOS diode of 800 fingers of the DAC unit
(1 µm / 8 µm) carrying 800·I_u, the unit's own current density, from its own supply, so I_DD
is the OTA's alone. Until run R3 the diode had 8 fingers (64 µm²) and its own mismatch moved
every DAC unit together; in the block the reference is common to every OTA, so it must stay
out of the per-OTA spread: at 100× the area (6 400 µm²) its share of σ/mean of Gm falls from
about 1.8 % to 0.18 % (docs/models.md §4.9, DR-24).

| bench | analysis | figures |
|---|---|---|
| 4.1 ota_gm | AC at 1 kHz, codes 16, 0, 31 (alterparam, reset); outputs held at VCM | gm16_us, gm0_us, gm31_us, gm_low_pct, gm_high_pct |
| 4.2 ota_idd | op at codes 16, 0, 31 | idd16_ua, idd0_ua, idd31_ua |
| 4.3 ota_vocm | op, OTA closed as a differential 1/Gm (OUTP→INN, OUTN→INP) | vocm_v, vocm_err_mv |
| 4.4 ota_thd | tran, 115 mV peak differential at 500 kHz, two periods after 4 µs; harmonics by correlation in the control script | id1_ua, hd3_db, thd_db |
| 4.5 ota_phase | AC at 1.1 MHz | gm_1m1_us, gm_phase_deg |
| 4.6 ota_offset | op then AC; v_os = i_diff(0)/Gm | idiff0_na, gm16_us, vos_mv |

## 5. Hand against ngspice

tests/test_ota_hand.py holds Gm at code 16 at tt from eq. (2) (6.80 µS) against
benches/ota_gm.sp on the schematic netlist (6.92 µS in pytest's run): |ratio − 1| ≤ 0.15,
so a factor of two or a swapped sign fails. The deliberate test bug
tests/faults/swap_input_polarity.patch swaps the pair's gates; the test applies it to a
copy and the comparison must fail (ngspice then gives −6.9 µS). I_DD at code 16: eq. (4)
2.88 µA against 2.97 µA (signoff sim, schematic, tt). THD: eq. (5) −42.8 dB against −49.6 dB
(same run): the ideal weak-inversion law over-states the distortion of a pair at
n_eff = 1.49; it is not used as a check.

## 6. The OTA's own rows

Written after the schematic runs of §8 and before the first extracted run (R1), from the plan's budgets; once written they are never
eased. signoff/channel_filter.toml holds them.

| row | figure | limit | derived from |
|---|---|---|---|
| ota_gm_low | ota_gm.gm_low_pct | ≤ −31 % | trim_range_low −30 % with 1 point of margin |
| ota_gm_high | ota_gm.gm_high_pct | ≥ +31 % | trim_range_high +30 % with 1 point of margin |
| ota_gm0 | ota_gm.gm0_us | ≥ 1 µS | DR-3: a working OTA at code 0 |
| ota_idd31 | ota_idd.idd31_ua | ≤ 4.4 µA | (40 µA − 2.2 µA bias and DAC − 2 µA comparator and ladder)/8 OTAs, architecture §7; code 31 is the most a corner's code can draw |
| ota_vocm | ota_vocm.vocm_err_mv, nominal, without mismatch | −2 … +2 mV | the next OTA's degeneration gate tracks its input common mode within ≈ ±2 mV (architecture §2.3) |
| ota_thd | ota_thd.thd_db | ≤ −40 dB | architecture §7: THD ≤ −40 dB at inner swings of 115 mV |
| ota_thd_mismatch | the same, 40 samples, every one; input common mode at VCM | ≤ −40 dB | the same, under mismatch (DR-14) |
| ota_phase | ota_phase.gm_phase_deg | −0.64 … +0.64° | a pole at 90·fc (architecture §2.3) gives atan(1/90) = 0.64° at fc |
| ota_vos | ota_offset.vos_mv, 40 samples, mean ± 3σ | −5.1 … +5.1 mV | σ_OTA ≤ 1.7 mV (architecture §2.3) |
| ota_gm_spread | ota_offset.gm16_us, 40 samples, σ/mean | ≤ 0.0047 | replica-to-filter ≤ 1.5 % at 3σ (architecture §2.6): σ·√(1 + 1/7) ≤ 0.5 % |
| ota_area (stretch) | ota.area_um2 | ≤ 1 500 µm² | architecture §4: OTAs 8 × 1 500 µm² |

The derivation of ota_gm_spread assumed that the seven filter OTAs average, so that the
filter's cutoff moves with the mean of their Gm errors (σ/√7). The ladder model does not
bear this out (DR-18; docs/models.md §3.3): the cutoff moves with each OTA's Gm by its
sensitivity s (0, −1/6, +1/3), so the filter's own OTAs give σ_fc = σ_OTA·√Σs² with
Σs² = 0.5, not 1/7, and the replica of k copies adds σ_OTA²/k. The row stays as written
(≤ 0.0047, never eased) and listed; the budget of σ/mean that the block needs is the
calibration model's (docs/models.md §6.6: σ/mean 0.69 % with k = 2 at the worst landing
already takes 4.3 % of the ±5 %, median of 1 000 sets of 10, before the node-CM and comparator terms).

## 7. Results on the extracted OTA

Run R3: `signoff run signoff/channel_filter.toml` on this change's sources, 2026-12-21,
finished 19:53 UTC, signoff 1.6c, extracted OTA (parasitics "c"), five corners, 40 fixed-seed
mismatch samples at tt. Verdict SIGNOFF OPEN: lock, drc, lvs, pex pass; in spec only
locked rows and the listed ota_gm_spread fail.

docs/ota_results.md, generated by `make docs/ota_results.md` (jelly_gm/results.py) from
build/signoff/channel_filter, held every figure of that run until run R4 (§7.1) replaced it,
and R4's until run R5 (§7.2); the corner figures of R4 and R5 equal R3's to the printed digits
(THD within 0.01 dB). In short (R3):

| figure (R3) | tt | ss_hot | ff_cold | sf | fs | own limit |
|---|---|---|---|---|---|---|
| Gm(0)/Gm(16) − 1 | −37.9 % | −38.1 % | −37.3 % | −37.9 % | −37.9 % | ≤ −31 % |
| Gm(31)/Gm(16) − 1 | +33.8 % | +34.3 % | +32.8 % | +33.8 % | +33.8 % | ≥ +31 % |
| Gm at code 16 | 6.92 µS | 5.68 µS | 8.95 µS | 6.97 µS | 6.87 µS | — |
| I_DD at code 31 | 4.08 µA | 4.03 µA | 4.15 µA | 4.07 µA | 4.08 µA | ≤ 4.4 µA |
| THD at 115 mV pk | −49.5 dB | −49.2 dB | −53.5 dB | −49.6 dB | −49.5 dB | ≤ −40 dB |
| phase of Gm at 1.1 MHz | −0.16° | −0.03° | −0.28° | −0.19° | −0.13° | ±0.64° |

Under mismatch at tt (40 samples): input offset −3.04 … +3.40 mV at mean ∓ 3σ (limit ±5.1);
worst THD −45.2 dB (limit −40); σ/mean of Gm at code 16 0.0284 (limit 0.0047: missed,
§9). Drawn area 6 571 µm² (68.6 × 95.8 µm; stretch limit 1 500 µm²: missed), wiring
496 fF. The mismatch figures of R2 (the same PMOS block, the NMOS rows not yet folded, 8 123 µm²)
were −3.68 … +4.15 mV, −44.8 dB and 0.0245: the kit draws each device instance's
mismatch in turn, and the redrawn layout's extraction lists the devices in another order,
so the same seeds give other samples; over 40 samples a σ is itself uncertain by about
±11 % (1/√(2·39)). Gm at code 0 is 3.5–5.6 µS and the current at code 0 1.77–1.82 µA: the OTA works
at code 0 (DR-3).

Schematic against extracted: the first layout (run R1, same day, finished 19:28 UTC, area 10 766 µm²)
gave a phase *lead* of +0.80 … +1.64° against −1.21 … −1.34° on the schematic. Removing
capacitors from its extracted netlist showed the cause: 18.6 fF between the sources S1 and
S2 and 10–18 fF from each to PREF and VDD degenerate the pair capacitively (a zero). The
layout was redrawn with S1 and S2 on separate, shielded tracks (22.5 and 24.5 fF in all,
1.9 fF between them), which gives the figures above (R2, finished 19:41 UTC, 8 123 µm²);
the NMOS rows were then folded in pairs sharing tracks (R3, 6 571 µm²), which left the
PMOS block, and so every corner figure above, unchanged.

### 7.1 The bench's reference out of the draw (run R4, DR-24)

Run R4: `signoff run signoff/channel_filter.toml` with the benches' VBN diode at 100× its
area and the same current density (§4), the cell, its layout and every other line of the
benches as in R3; 2026-12-21, started 22:25:50 and finished 22:27:54 UTC, signoff 1.6c,
extracted OTA, five corners, 40 fixed-seed mismatch samples at tt. Verdict SIGNOFF OPEN as
R3's: lock, drc, lvs, pex pass; in spec only locked rows and ota_gm_spread fail.
docs/ota_results.md held R4's figures until run R5 (§7.2).

| figure at tt, 40 samples | R3 (8-finger reference, 64 µm²) | R4 (800 fingers, 6 400 µm²) |
|---|---|---|
| σ/mean of Gm at code 16 (ota_gm_spread, ≤ 0.0047) | 0.0284 | 0.0232 |
| input offset, mean ∓ 3σ (ota_vos, ±5.1 mV) | −3.04 … +3.40 mV | −3.04 … +3.39 mV |
| worst THD (ota_thd_mismatch, ≤ −40 dB) | −45.2 dB (sample 29) | −45.1 dB (sample 4) |

The corner figures of R4 equal R3's to the printed digits (THD within 0.01 dB): the larger
diode at the unit's current density sets the same VBN. The spread falls by
√(0.0284² − 0.0232²) = 1.6 % in quadrature, against 1.8 % for the 8-finger diode's own
term in the spread model (docs/models.md §4.9); the two sets of 40 samples are not the same
draws (the bench's devices come first in the kit's draw), and each σ is uncertain by about
±11 %. The per-OTA spread of this cell is then 2.32 %, still 4.9× the row's 0.47 %: the
row stays a listed miss.

### 7.2 The ptap strip for latch-up (run R5)

The kit's rule LU.b (the kit's KLayout DRC rule table, §7.2 Latch-up) allows no part of an
N+Activ in PWell farther than 20 µm from a substrate tie. The kit's deck judges it per Activ
polygon: its latch-up table (the kit's run_drc.py with --table=latchup, run here on the
build of commit dd9b995) passes the layout of §7.1, and the sign-off DRC passed it in CI at
that commit. Measured part by part with the project's
rule layout/rules/latchup.py, the layout of §7.1 had all 11 NMOS rows in one band between
the ptap strip under the NWell (bottom edge at y = −49.00 µm) and the ptap ring's bottom
side (top edge at −91.15 µm; both edges read from the GDS with klayout.db). A part of the seventh row (the DAC instance MD5_0,
x = 16.78 … 43.30 µm, y = −71.15 … −70.55 µm, 15.9 µm², centre (30.04, −70.85) µm) was
20.60 µm from the nearest tie.

The generator now cuts the rows into bands with a ptap strip between them (layout/ota.py,
nmos_bands). The rows keep the order and the flips of §7.1. Of all cuts, it takes the one of
the least height that keeps every part of every NMOS Activ within 19.5 µm, in y, of a tie
edge. For this cell that is one strip, 1 µm wide, after the ninth row, 0.6 µm from the
ThickGateOx and track extents of the rows on each side:

| figure | §7.1 layout | with the strip | source |
|---|---|---|---|
| farthest part of N+Activ from a tie (LU.b ≤ 20 µm) | 20.60 µm | 14.00 µm | layout/rules/latchup.py: build/rules/ota.latchup.txt; the §7.1 layout as drawn by the generator with tests/faults/latchup_band_unchecked.patch (tests/test_latchup.py) |
| drawn size | 68.58 × 95.81 µm = 6 571 µm² | 68.58 × 98.31 µm = 6 742 µm² | run R5 (figure ota.area_um2) |
| wiring capacitance (ota.wiring_fF) | 495.5 fF | 496.4 fF | R4, R5 |
| NMOS part: strip top under the NWell to the ring's bottom edge | 44.15 µm (−48.00 … −92.15 µm) | 46.65 µm (−48.00 … −94.65 µm) | the ptap shapes of build/gds/ota.gds at dd9b995 and now, read with klayout.db (2026-12-24) |

`make test` makes build/rules/ota.latchup.txt and fails when a part is beyond 20 µm.
tests/test_latchup.py holds the rule on drawn cases of tests/cases/latchup_cases.py: a
device's far edge 19.95 µm from a tie passes and 20.05 µm fails; one polygon from 5 to 25 µm
fails (the kit's per-polygon deck passes it); the worst of two devices and the nearer of two
ties in both orders; Activ in an NWell counts as neither device nor tie; no tie fails; a
missing, cut or garbled file, a missing layer, two top cells or no device are errors. The
deliberate test bug tests/faults/latchup_band_unchecked.patch takes the distance out of
nmos_bands; the copy's generator then draws the §7.1 layout, and the rule fails on it at
20.60 µm, centre (30.04, −70.85) µm. A cell file that still sets nmos_rows_per_tap is refused
by the generator (the same test file). The rule grows the ties by a 256-sided polygon inside
the 20 µm circle, so it may fail a part up to 1.5 nm inside the limit, never pass one outside.

Run R5: `signoff run signoff/channel_filter.toml` on this layout, with the cell and the
benches as in R4. It ran 2026-12-24, started 04:19:42 and finished 04:20:41 UTC, signoff
1.6c, extracted OTA, five corners, 40 fixed-seed mismatch samples at tt. Verdict SIGNOFF
OPEN as R4's: lock, drc, lvs, pex pass; in spec only locked rows and ota_gm_spread fail.
docs/ota_results.md holds R5's figures. Its corner figures equal R4's to every printed digit
of docs/ota_results.md. Its mismatch figures do not:

| figure at tt, 40 samples | R4 (§7.1 layout) | R5 (with the strip) |
|---|---|---|
| σ/mean of Gm at code 16 (ota_gm_spread, ≤ 0.0047) | 0.0232 | 0.0188 |
| input offset, mean ∓ 3σ (ota_vos, ±5.1 mV) | −3.04 … +3.39 mV | −3.69 … +3.75 mV |
| worst THD (ota_thd_mismatch, ≤ −40 dB) | −45.1 dB (sample 4) | −44.4 dB (sample 29) |

The strip moves two rows of the unchanged cell, and the extraction lists the devices in
another order. The kit draws each device instance's mismatch in turn (§7), so the same seeds
fall on other devices. The two sets are draws of one cell: σ/mean of Gm differs by 19 %,
where a σ from 40 samples is itself uncertain by about ±11 % (1/√(2·39)). Every row met in
R4 is met in R5; ota_gm_spread still misses, 4.0× the row's 0.47 %.

## 8. Design runs and attempts

Runs made while sizing, on the schematic netlist at the named corners (ngspice 45, kit
ihp-sg13g2 0.3.0, scratch decks of the session, not committed):

1. k0 = 28, pair 80 µm / 2 µm, two series degeneration devices: Gm16 = 6.2 µS, trim
   −31.9 / +27.1 % at tt (DR-16's compression); op: tail 2.37 V at ss_hot (3.0 V).
2. THD at 115 mV peak against the degeneration width (then two series devices of 36, 40,
   45, 50 µm at 1 µm against a 120 µm pair): 1.29, 0.89, 0.43, 0.12 % at tt; 45 µm chosen
   for the best worst case over tt, ss_hot and ff_cold (0.43, 0.40, 0.33 %).
3. Degeneration at L = 2 µm against a pair at 1 µm: σ(v_os) fell to 1.17 mV but THD at
   ff_cold rose to −33.2 dB: ρ then moves with temperature, so pair and M3 keep one L.
4. Loads at L = 40 µm: σ(v_os) 2.48 mV against 2.66 mV (20 samples): the loads were not
   the offset's main term.
5. The series pair M3/M4 with one tail (the first topology): σ(v_os) = 2.66 mV over 20
   samples at tt, σ(Gm)/Gm = 2.1 %. Replaced by one M3 between two tails (this cell):
   σ(v_os) = 1.08 mV, σ(Gm)/Gm = 3.5 % (20 samples, mirror L = 10 µm).
6. Excess phase at 1.1 MHz against the pair's size (three attempts for ota_phase):
   pair 80 µm / 1 µm: −0.99° (tt), −1.01° (ss_hot); 120 µm / 0.7 µm: −1.05°, −1.09°;
   80 µm / 0.7 µm: −0.75°, −0.77°; 60 µm / 0.5 µm: −0.49°, −0.50°, but THD at ff_cold
   −39.2 dB. On the schematic the phase follows the pair's gate area; none of these
   was taken, as the offset and Gm-spread rows need the area. On the extracted OTA the
   wiring at the sources dominates instead (§7): the redrawn layout meets the row.

## 9. Misses

| row | figure (run of §7) | reason | next |
|---|---|---|---|
| ota_gm_spread | σ/mean of Gm at code 16 = 0.0188 (run R5; 0.0232 in R4, the same cell and seeds with the devices extracted in another order, §7.2; 0.0284 in R3 with the bench's reference in the draw) against ≤ 0.0047 | Gm moves ≈ 1.9 %/mV with the threshold difference of M3 and the pair ((N − 1)/N·(gm/ID)_M3 = 18.9 V⁻¹); M3 is 22.5 µm², the pair 120 µm² a device. The spread model (docs/models.md §4.9) gives 2.10 % for this cell with R4's bench: M3's threshold 1.79 %, the DAC units 0.77 %, the pair 0.55 %, the tails' reference 0.42 %, β of M3 and the pair 0.28 %, the tails 0.21 %, the bench's diode 0.18 % | the re-sized OTA (architecture §8, step 4a): M3 and the pair widened together, the shared DAC, from the optimiser; listed in signoff/pending |
| — (the kit's model range) | pair fingers 15 µm and M3 fingers 11.25 µm wide, loads 20 µm long | the kit's hv MOS models are stated valid for W 0.30–10 µm and L 0.40/0.45–10 µm (the header of its corner library); found when the design models were written (docs/models.md §9, a listed miss) | the re-sized OTA keeps every device inside |
| — (the specification's THD row inside the ladder) | no figure of the project's runs: ota_thd and ota_thd_mismatch hold the input common mode at VCM (§6) | The degeneration gate is on VCM, so THD follows the input common mode. At ff_cold, an input common mode a few mV below VCM takes the OTA's THD above −40 dB, and a node driven by two of these OTAs sits that far off under their CMFBs' mismatch. This cell does not hold the THD row inside the ladder under mismatch | the sized OTA's input-CM sense (§11; architecture §2.3); the filter's THD row stays listed in signoff/pending |
| ota_area (stretch) | 6 742 µm² (run R5) against 1 500 µm² | the gate area alone is ≈ 1 150 µm² (the trim DAC's 59 units of 8 µm², the 10 µm mirrors, the 20 µm loads); the rest is routing of 1 µm-wide rows (the NMOS part, 11 rows in two bands with the ptap strip for LU.b between them, is ≈ 47 µm of the 98 µm height, §7.2) | share the DAC's reference among OTAs, narrow the PMOS trunk gap (≈ 380 µm²); the block's area row (50 000 µm², stretch) is not measured yet |

## 10. Not run here

* No noise bench of the OTA (the issue asks for none; the ladder's noise row needs the filter).
* THD, phase and offset at codes 0 and 31: only at code 16. The corners' own codes come with
  the loop (DR-11).
* The THD row under mismatch (40 samples) and the offset rows run at tt only, as signoff
  runs samples at the typical corner.
* The trim DAC's differential non-linearity: its units are weak-inversion 1 µm / 8 µm
  devices, sized for this cell's Gm only; the DAC cell's issue holds its monotonicity.

## 11. The written OTA (parameter file schema v2) and its schematic benches

`jelly-gm cell --record docs/sizing_S1.json --out build/cell/ota.json --netlist build/cell/ota.spice
[--gate sense|vcm|kj|sense_held] [--candidate]` (jelly_gm/cell.py, jelly_gm/netlist.py; `make
build/cell/ota.json`) writes the OTA of a sizing record: this section's topology without its DAC (the
tails' gate line PBIAS is a port fed from the shared reference, architecture §2.5), kit devices only.
The first OTA's file (cells/ota.json, schema 1) and its netlist stay as they are.

### 11.1 Sizes

The pair, M3, tails, CMFB pair and loads by the optimiser's rules (optimize.cell_params: M3 as m series
units of W3 = ρ·m·W_pair at L_pair, tails from their gm/ID at L in the tables, CMFB pair W = L, loads at
gm/ID 6 V⁻¹ and L = 10 µm, fingers ≤ 10 µm). The input-CM sense (design review DR-25): feed MF, a tail
÷ 8 (I_tail/16) as s series units of f of the tails' own fingers, f/s = tail_fingers_each/8; shifter MX
at the pair's current density, (W/L)_eq = (W/L)_pair/8, as n series units at L_pair of total gate area
a_sense; sink MK, q series units (sink_units made even) of q·ref_fingers/2 of ML3's own fingers, so
(W/L)_eq = (W/L)_ML3/2. Feed and sink are drawn of their mirror's finger because the tables hold one
10 µm finger: a 0.49 µm NMOS finger carries 0.82 of its current density and a 1.72 µm one 0.91, which
put a first sink of 1.72 µm units 14 % above its ratio to ML3 (docs/models.md §10.2). c12 is a square cap_cmim of C = 1.5 fF/µm²·A + 40 aF/µm·P (the kit's model), at least
1.145 µm a side (MIM.a 1.14 µm, MIM.f 1.30 µm²). sense_held adds a switch (1 µm / 0.45 µm) and a
1 pF cap_cmim on G3H, both placeholders. The S1 cell (gate sense), as the command above writes it:

| device | drawn | equation |
|---|---|---|
| M1, M2 | 194.61 µm / 0.669 µm, 20 fingers | the record's w_pair, l_pair |
| M3_1, M3_2 (S1 → X → S2) | 81.05 µm / 0.669 µm each, 9 fingers | W3 = ρ·m·W_pair, m = 2, ρ = 0.2082 |
| MT1, MT2 | 13.08 µm / 8.02 µm, 4 fingers | gm/ID 9.47 V⁻¹ at I_tail/2 = 734 nA (tables, tt) |
| MC1, MC2 | 3.27 µm / 8.02 µm, 1 finger | a tail ÷ 4 |
| MCA1/2, MCB1/2 | 2.24 µm / 2.24 µm | W = L = √a_cmfb |
| ML1, ML2; ML3 | 1.97 µm / 10 µm, 4 fingers; 0.49 µm / 10 µm | gm/ID 6 V⁻¹ |
| MF1, MF2 (VDD → X, gates on PBIAS) | 3.27 µm / 8.02 µm each, 1 finger | a tail ÷ 8: 1 finger, 2 in series |
| MX1…MX7 (X → G3, gates on G3) | 170.28 µm / 0.669 µm each, 18 fingers | n = round(a_sense/(W_unit·L)) = 7 |
| MK1…MK8 (G3 → VSS, gates on NCM) | 4 × 0.49 µm / 10 µm each | q = 8 (sink_units 7 made even), 4 of ML3's fingers |
| C12 (S1–S2) | 2.41 µm × 2.41 µm, 9.10 fF | c12_f = 9.11 fF |

I_tail at tt code 16 = 2·4·3.165 nA·58 = 1.468 µA (the record's DAC table). ngspice gives C12 as
9.098 fF and the least cap_cmim (1.145 µm) as 2.150 fF, both as the equation (scratch AC deck).

### 11.2 Benches

benches/schematic/ota_op.sp, ota_ac.sp, ota_thd.sp, ota_dc.sp are the tool's schematic benches (not
signoff's), one analysis each, filled and run by jelly_gm/otasim.py with the corner's vdd, temperature
and model sections (as bench.standalone_deck). PBIAS comes from a kit PMOS diode of ref_fingers × 100
fingers at 100·I_ref from its own supply, so I_DD is the cell's alone; I_ref = b·iu_tt·units(code), b
the constant-gm bias factor; outputs held at VCM by 0 V sources.

| figure | analysis | rule |
|---|---|---|
| op | op | every device saturated: \|V_DS\| > \|V_dsat\| (PSP's vdss) or, with V_GS − V_TH < 0, \|V_DS\| > 4 U_T; M3's units, the hold switch and the inner units of a series stack are not judged (a stack saturates at its drain-end unit; the inner units sit at a fraction of U_T by design) |
| Gm(code), phase at fc | AC, ±0.5 V inputs | real(i_outp − i_outn) at 1 kHz; phase at fc |
| node-CM slope | AC at VCM, ±2 mV | (Gm(±2 mV)/Gm − 1)/(±2 mV), as tests/cases/ota_node_cm.sp; the op, AC and DC benches set reltol 10⁻⁶ (with ngspice's 10⁻³ W2 read +0.105 / −0.089 V⁻¹ at ff_cold, a slope of op tolerance) |
| THD | tran, 2 ns fixed step | harmonics 2…5 of i_outp − i_outn over 8…12 µs; the fundamental over 4…8 µs must agree within 1 % (settled) |
| replica Gm | op at v_id = v_ref | (i_outp − i_outn)/v_ref against the small-signal Gm (DR-30) |

### 11.3 Figures of the S1 cell

Run W1 (2026-12-22 06:53 UTC): `python3 -m jelly_gm.otasim build/cell/ota.json build/cell/ota.spice
--record docs/sizing_S1.json --corner tt --workdir build/otasim/tt` (11 ngspice runs); W2 the same at
ff_cold; W3 at ff_cold with --code 10 (the record's landed code there); W4 at tt on the cells of --gate
vcm, kj, sense_held (`jelly-gm cell ... --gate G`). b and the node swing are the model's
(otasim.model_inputs): b = 1 at tt, 0.8464 at ff_cold; v_pk = 107.1 mV (optimize.node_swings, g_ac
0.962); fc = 988.8 kHz. ngspice 45, kit ihp-sg13g2.

| figure | W1 tt, code 16 | W2 ff_cold, code 16 | W3 ff_cold, code 10 |
|---|---|---|---|
| I_DD of the cell | 1.929 µA | 1.633 µA | 1.380 µA |
| every judged device saturated | yes | yes | yes |
| V_S1, V_X, V_G3 | 2.3037, 2.3036, 1.3971 V | 2.3854, 2.3853, 1.3965 V | 2.3819, 2.3818, 1.3967 V |
| Gm at codes 0 / 16 / 31 | 3.041 / 6.034 / 8.756 µS | 3.384 / 6.723 / 9.755 µS | (Gm(10) 5.696 µS) |
| trim range about code 16 | −49.6 / +45.1 % | −49.7 / +45.1 % | |
| phase of Gm at fc | −1.010° | −1.107° | −1.286° |
| node-CM slope up / down | −0.033 / −0.033 V⁻¹ | −0.020 / −0.020 V⁻¹ | −0.020 / −0.020 V⁻¹ |
| THD at 107.1 mV peak, 500 kHz | −40.8 dB | −35.4 dB | −37.0 dB |
| replica Gm error at 20 / 50 / 100 mV | −0.93 / −5.67 / −20.4 % | −1.59 / −9.52 / −31.3 % | −1.62 / −9.67 / −31.6 % |

W4 (tt, code 16): gate vcm: Gm 5.713 µS, node-CM slope 19.6 V⁻¹, THD −48.6 dB, phase −0.978°,
replica +0.16 / +0.84 / +1.9 %; kj: Gm 5.713 µS, THD −18.1 dB, phase −1.855°, replica −2.4 / −13.4 /
−36.9 %; sense_held with TRACK held high (tracking): as sense but THD −47.0 dB (the switch and 1 pF
filter V_G3H's 2f part).

With the sense the node-CM slope falls from 19.6 V⁻¹ (vcm) to 0.03 V⁻¹, as DR-25 says, and V_G3 sits
2.9 mV below VCM. Gm at code 16 is 1.6 % below the 6.13 µS the record needs at tt (DR-26 found it
3–7 % below on its own netlist). A first draw of this cell, with the sink of 1.72 µm units and the
feed of one 1.63 µm finger, gave Gm 6.8 % above it (V_G3 7.6 mV below VCM: the narrow-finger density
of §11.1); Gm moves about 1.6 % per mV of V_G3, so the sink's current ratio to the feed sets Gm as much
as the DAC does. docs/models.md §10 holds the tables' model against these figures.

### 11.4 The sinks' NBIAS line and its generator (design review DR-35, DR-38, DR-39)

The sink MK took its gate from NCM, the loads' own diode. The loads' and the CMFB's mismatch then moved
the sink's current, MX's V_SG and M3's gate, by an amount that depends on the output's common-mode loop
(DR-35). The sink's gate is now a port NBIAS of the cell, made once for the block by `nbias_gen`, which
jelly_gm/netlist.py writes beside the OTA from the cell's `nbias_gen` entry (jelly_gm/cell.py,
nbias_generator). It is built from the cell's own fingers, r = NBIAS_OVER_SINK = 10:

| device | drawn | role |
|---|---|---|
| MGF1…MGFs (VDD → NGS, gates on PBIAS) | r copies of the feed in parallel, s in series (the tails' finger and L) | r·I_tail/16 from the tail line, as the feed |
| MGP (NGS → NBIAS, gate on VCM) | the pair's finger and L, round(r/8 · the pair's fingers) fingers | a copy of a pair device at its current density: NGS sits at V_S = VCM + V_SG,pair, the tails' (and the feed's) drain potential (DR-39) |
| MGK1…MGKq (NBIAS → VSS, gates on NBIAS) | r copies of the sink in parallel, q in series (ML3's finger, 10 µm) | the diode: each OTA's sink carries the generator's current / r |

So I_MK = I_MF = I_tail/16 at every code and corner, the generator's own mismatch is common to every OTA
(it moves ρ in all of them together, which calibration restores in Gm and THD then shows: DR-39), and it
runs at 10 sinks' current so that NBIAS settles after a code step (DR-38: τ ≈ 0.75 µs planned). Its
current, 10·I_tail/16 once for the block (0.46–1.29 µA at J3's candidate, table below), is in the
optimiser's current (optimize.full_figures and the reduced model) and in the judge's, simulated on its
own supply VDDG.

The benches drive NBIAS from the cell's generator on PBIAS and VCM, on its own supply VDDG (so I_DD is the
cell's alone), with `mm_ok=0` on its devices: out of the mismatch draw, as the bench reference (DR-24).
The op bench prints its current `idd_gen_a` and `v_nbias_v`. A cell with the gate vcm or kj has no sink,
no port and no generator.

Runs on J3's candidate (the 1 Mb/s judged record's OTA, `jelly-gm cell --record docs/sizing_1e6.json
--candidate` (run J3's record; since run R2 took docs/sizing_1e6.json it is tests/cases/sizing_1e6_j3.json); each corner at its bias factor and at the record's landed code):
NB0 on the circuit before this change (commit ea7685b, sink on NCM) and NB2 on this one (2026-12-22
21:45 UTC, one op run a corner and code, scratch script over otasim.op):

| corner | V_in,CM − V_G3 at codes 0 / landed / 31, sink on NCM (NB0) | the same, sink on NBIAS (NB2) | I_MK/I_MF (NB0 → NB2) at the landed code | generator's current (NB2) at 0 / landed / 31 |
|---|---|---|---|---|
| tt (17) | 1.86 / 2.06 / 2.16 mV | 1.75 / 1.73 / 1.72 mV | 1.0106 → 1.0030 | 548 / 887 / 1161 nA |
| ss_hot (25) | 1.42 / 1.64 / 1.67 mV | 1.37 / 1.39 / 1.39 mV | 1.0069 → 1.0022 | 609 / 1164 / 1289 nA |
| ff_cold (11) | 2.24 / 2.41 / 2.64 mV | 2.06 / 2.05 / 2.04 mV | 1.0152 → 1.0043 | 464 / 641 / 982 nA |
| sf (17) | 1.80 / 2.00 / 2.10 mV | 1.70 / 1.69 / 1.68 mV | 1.0100 → 1.0028 | 545 / 882 / 1154 nA |
| fs (17) | 1.93 / 2.13 / 2.23 mV | 1.79 / 1.78 / 1.77 mV | 1.0112 → 1.0033 | 552 / 892 / 1168 nA |

With the generator V_G3 no longer moves with the code (≤ 0.02 mV from code 0 to 31, where the sink on NCM
moved it 0.2–0.4 mV) and the sink's current holds the feed's within 0.5 %. Gm moves about 1.6 %/mV of
V_G3 (§11.3), so the NCM sink's code-dependent 0.4 mV at ff_cold was a 0.6 % Gm error that calibration
would have taken but THD would have kept.

Run NB1 (2026-12-22 21:18 UTC): `python3 -m jelly_gm.mcspread build/j3n/ota.json build/j3n/ota.spice
--code 17 --seeds 160 --jobs 6` on the same candidate with the sink on NBIAS (tt, b = 1, outputs held at
VCM, the bench reference and the generator out of the draw): σ/mean of Gm = 1.159 % (95 % interval
1.032…1.287 %), mean Gm 5.560 µS, 7.5 s. The same cell with the sink on NCM read 2.740 % (the J3
record's 160 seeds), and the review's probe with the sink's gate on an ideal source at V(NCM) read
1.154 % (DR-35). The device-by-device split on both benches is in docs/models.md ("σ(Gm) device by
device").

Run NB3 (2026-12-22 23:45 UTC, on 454cbbb; the same scratch script) on run R2's design (docs/sizing_1e6.json
`--candidate`, R2's landed codes and bias factors): V_in,CM − V_G3 at codes 0 / landed / 31 is 3.53 / 3.55 /
3.55 mV (tt, 18), 2.70 / 2.81 / 2.82 mV (ss_hot, 25), 4.24 / 4.25 / 4.26 mV (ff_cold, 11), 3.44 / 3.46 / 3.47 mV
(sf, 18), 3.60 / 3.62 / 3.63 mV (fs, 18): within 0.12 mV over the codes at every corner; I_MK/I_MF 1.0014…1.0032;
the generator's current 481…1 401 nA. (R2's record was made before the judge's record held these figures.)

The model (jelly_gm/ota.py, nbias_v) takes V(NBIAS) as the sink unit's V_GS = V_DS at one feed's current
with the feed at the tails' drain potential. On run S3's second design (tests/test_modelcheck.py) ngspice's
THD at ff_cold moved from −43.54 dB (sink on NCM) to −45.15 dB with the generator, while the model reads
−41.89 dB: 3.26 dB pessimistic against the 3 dB tolerance, a listed miss (strict xfail) beside the two
known THD misses of docs/models.md §10.4.

## 12. Power-up and the held gate's first hold

Does the written OTA with the held gate (sense_held) come up at its designed operating point from zero
supply, with the hold capacitor at 0 V, and how long must TRACK stay high before the first hold
(*Design review of the channel filter plan*, DR-37 and DR-40; *jelly-gm: architecture*, §2.3, last
paragraph, and §2.7)? The cell is the 1 Mb/s judged record's candidate (run J3 of *Sizing of the channel
filter: the optimiser*), written by `python3 -m jelly_gm.cli cell --record docs/sizing_1e6.json
--candidate --out build/j3n/ota.json --netlist build/j3n/ota.spice` (run J3's record; since run R2 took docs/sizing_1e6.json it is tests/cases/sizing_1e6_j3.json) (gate sense_held, NBIAS from its
generator nbias_gen). Code: jelly_gm/powerup.py; decks: benches/schematic/ota_powerup.sp and
ota_powerup_op.sp; tests: tests/test_powerup.py.

### 12.1 Method

Two decks of the same elements in the same order, filled by otasim.deck() and bench_values():

* **Power-up** (one transient, `uic`): every node starts at 0 V, G3H included (no operating point is
  solved; every source is 0 V at t = 0). VDD, the reference's VDDB and the generator's VDDG ramp from 0 V
  to the corner's vdd over t_ramp (10 µs unless named); VCM, and the inputs tied to it, ramp to 1.4 V
  alongside; TRACK follows the supply, so the gate tracks throughout. The reference current is an ideal
  element of the bench, not of the cell: I_B = 100·I_ref·V(REFR)·tanh(V(PBIAS)/0.1 V), V(REFR) a bench
  control rising 0 → 1 V with the supply (or after a delay, §12.5); the tanh is a mirror output's
  compliance (the current goes to zero as PBIAS reaches 0 V) and equals 1 at every end point
  (V(PBIAS) ≥ 1.99 V). I_ref = otasim.i_ref_a(cell, code, b). The nodes are read 60 µs after the later of
  the supply's and the reference's end.
* **DC op**: every source at its end value.
* Outputs **held** at VCM by 0 V sources (CMFB loop open, as the op bench) or **free**: shorted by a 0 V
  source, their common mode left to the CMFB. The reference diode and the generator carry mm_ok=0 (out of
  the mismatch draw: one serves every OTA).

Figures, each node n of G3, G3H, X, NCM, NBIAS:

    e_n = V_n(t_end) − V_n(DC op),   landed ⇔ |e_n| ≤ 1 mV for every n (DR-37)              (12.1)
    t_track = (last time |V_G3H(t) − V_G3H(t_end)| crosses V_tol) − t_bias                     (12.2)
    V_tol = 0.2 % / s,   s = (1 − 1/N)·(g_m/I_D)_M3                                            (12.3)

t_bias is the supply's (or the delayed reference's) end; s is the slope of ln Gm per volt of M3's gate
(*jelly-gm: architecture*, §2.3; *Design models of the channel filter*, §4.9), N and M3's g_m/I_D from the
tables' operating point at the corner and code, so V_tol = 77.4–126.4 µV (table in §12.4); t_track_1mv is
(12.2) with 1 mV. A run fails (never lands) where a figure is missing or garbled, where a node moved more
than V_tol/10 over its last 10 µs (not settled), where the two decks drew different devices (the
threshold shifts of MT1, the feed's and the sink's drain-end units are printed by both and must agree),
or where ngspice's log shows the DC op found only by its transient op after gmin and source stepping
failed (mcspread.op_trusted). The probe of a second state (`--probe`) solves the DC op once more from a
`.nodeset` at the state DR-37 names: X 30 mV below the supply, G3 = G3H 0.5 V below it, NBIAS at 0 V; a
node more than 1 mV from the plain op would be a second state. Also printed: the largest V(X) − V(S1) of
the run and the least V(VDD) − V(X) once the supply is up. Options: reltol 10⁻⁶, abstol 10⁻¹⁴ A
(10⁻¹⁶, the op bench's, stalls the transient while the reference is off and every current is a leakage),
vntol 10⁻¹⁰ V, 12 printed digits, one ngspice thread (`set num_threads=1`).

Codes and bias factors: the record's simulated landed codes (its judge) and its candidate's bench
factors: tt 17 / 1.0, ss_hot 25 / 1.11037, ff_cold 11 / 0.846052, sf 17 / 0.994102, fs 17 / 1.00595.
The DC op at tt (V_G3 1.398268 V, V_X 2.31899 V, V(NBIAS) 0.891503 V, I_DD 1.848103 µA) is the one the
op bench (ota_op.sp, otasim.op) gives to every printed digit (a scratch run of otasim.op, not named).

### 12.2 Runs

All on commit f10ae42, 2026-12-22 (UTC), ngspice-45, kit ihp-sg13g2, each ngspice run one thread, the seed
runs on 4 workers; the command is `python3 -m jelly_gm.powerup build/j3n/ota.json build/j3n/ota.spice`
followed by the arguments below and `--workdir build/pu/PUn --json build/pu/PUn.json`.

| run | start | wall | arguments |
|---|---|---|---|
| PU1…PU5 | 22:38:31…22:38:49 | 3–4 s each | `--corner C --code N --bias-factor B --probe --wave` at tt 17 1.0, ss_hot 25 1.11037, ff_cold 11 0.846052, sf 17 0.994102, fs 17 1.00595 |
| PU6 | 22:38:55 | 113 s | tt 17 1.0 `--probe --seeds 160 --jobs 4` |
| PU7…PU11 | 22:38:31…22:38:51 | 3–5 s each | as PU1…PU5 with `--outputs free`, without `--wave` |
| PU12 | 22:40:49 | 127 s | tt 17 1.0 `--probe --outputs free --seeds 160 --jobs 4` |
| PU13, PU14, PU15 | 22:38:31…22:38:39 | 3–4 s each | tt 17 1.0 `--ramp 1e-6`, `1e-4`, `1e-3` |
| PU16, PU17, PU18 | 22:38:31…22:38:39 | 3–4 s each | ff_cold 11 0.846052 `--ramp 1e-6` (with `--wave`), `1e-4`, `1e-3` |
| PU19, PU20 | 22:38:43, 22:38:44 | 5, 4 s | tt, ff_cold `--ref-delay 2e-5 --wave` (the reference rises 10 µs after the supply's end) |
| PU21 | 22:42:56 | 117 s | ff_cold 11 0.846052 `--seeds 160 --jobs 4` |

Every run landed and exited 0.

### 12.3 Landing at the five corners

e_n of (12.1) in nV (the DC op's own values in V beside them); "probe": the DC op from the nodeset of §12.1.

| run: corner, code, b | DC op V_G3 / V_X / V_NCM / V(NBIAS), V | G3 | G3H | X | NCM | NBIAS | landed | probe |
|---|---|---|---|---|---|---|---|---|
| PU1 tt, 17, 1.0 | 1.39827 / 2.31899 / 0.89269 / 0.89150 | +1.63 | +1.61 | +0.48 | −0.08 | −0.01 | yes | the same point |
| PU7 tt, outputs free | 1.39827 / 2.31899 / 0.89187 / 0.89150 | +0.87 | +0.88 | +0.19 | −0.68 | −0.01 | yes | the same point |
| PU2 ss_hot, 25, 1.11037 | 1.39861 / 2.23113 / 0.96339 / 0.96244 | +2.43 | +2.46 | +0.32 | −0.05 | −0.02 | yes | the same point |
| PU8 ss_hot, outputs free | 1.39861 / 2.23113 / 0.96284 / 0.96244 | +1.50 | +1.57 | +0.18 | −0.11 | −0.02 | yes | the same point |
| PU3 ff_cold, 11, 0.846052 | 1.39795 / 2.39853 / 0.83318 / 0.83187 | +2.23 | +2.25 | +0.60 | −0.08 | −0.02 | yes | the same point |
| PU9 ff_cold, outputs free | 1.39795 / 2.39853 / 0.83217 / 0.83187 | +2.25 | +2.24 | +0.31 | −1.95 | −0.01 | yes | the same point |
| PU4 sf, 17, 0.994102 | 1.39831 / 2.29477 / 0.91733 / 0.91618 | +1.41 | +1.40 | +0.38 | −0.06 | −0.01 | yes | the same point |
| PU10 sf, outputs free | 1.39831 / 2.29477 / 0.91660 / 0.91618 | +2.47 | +2.45 | +0.60 | +0.98 | −0.00 | yes | the same point |
| PU5 fs, 17, 1.00595 | 1.39822 / 2.34288 / 0.86677 / 0.86553 | +2.06 | +2.03 | +0.52 | −0.05 | −0.01 | yes | the same point |
| PU11 fs, outputs free | 1.39822 / 2.34288 / 0.86584 / 0.86553 | +1.11 | +1.09 | +0.32 | +0.11 | −0.01 | yes | the same point |

The largest |e_n| is 2.47 nV against 1 mV: the transient ends on the DC op's solution to the solver's
tolerance. The probe's DC op lies within 1.3 nV of the plain one at every corner. Over 160 seeds (the kit's
mismatch section, seeds 1…160), e_n in nV, worst (its seed), mean ± σ:

| run | G3 | G3H | X | NCM | NBIAS | landed | DC op from ngspice's own op | probe |
|---|---|---|---|---|---|---|---|---|
| PU6 tt, held | +2.89 (145), +1.38 ± 0.74 | +2.87 (145), +1.37 ± 0.74 | +0.70 (41), +0.36 ± 0.14 | −0.08 (30), −0.05 ± 0.01 | −0.03 (50), −0.00 ± 0.01 | 160 of 160 | 160 of 160 | no second state in 160 |
| PU12 tt, free | +2.86 (18), +1.47 ± 0.75 | +2.82 (18), +1.47 ± 0.75 | +0.70 (18), +0.37 ± 0.13 | +1.60 (59), +0.18 ± 0.67 | −0.03 (93), −0.01 ± 0.01 | 160 of 160 | 160 of 160 (and its probe's) | no second state in 160 |
| PU21 ff_cold, held | +3.15 (137), +1.41 ± 0.79 | +3.15 (137), +1.41 ± 0.79 | +0.82 (137), +0.37 ± 0.16 | −0.10 (26), −0.08 ± 0.01 | −0.03 (35), −0.01 ± 0.00 | 160 of 160 | 160 of 160 | not run |

Every mismatch run's operating point came from ngspice's DC op: no log of the 480 op runs of PU6, PU12
and PU21 (and the 320 probes of PU6 and PU12) shows gmin or source stepping failed; each found its point
by dynamic gmin stepping (op_trusted_all = 1, and a search of the logs).

### 12.4 How long TRACK must stay high

![V(G3H) during the power-up at the five corners (runs PU1…PU5)](powerup_g3h.png)

*V(G3H) against the time after the supply's end (top) and its distance from its end value with each
corner's V_tol (bottom, dashed); runs PU1…PU5, drawn by `python3 -m jelly_gm.powerup plot
docs/powerup_g3h.png build/pu/PU1.json … build/pu/PU5.json`.*

G3H does not rise from 0 V after the supply is up, as DR-40 reckoned (≈ 1 µs of slew and τ ≈ 1.1 µs from
0 V: ≥ 7.4 µs). It rises with the supply and overshoots: while NBIAS is still low the sink draws little,
and MX pulls G3 up behind X; at the supply's end G3H stands above its point and comes down at a constant
slope, the sink's current less what MX passes, into the hold cap (1 pF) and MX's gates (at ff_cold 30
mV/µs over 10…20 µs in PU3's waveform). With X above S1 (M3 then passes the feed's current from X to the
sources), the time is the overshoot over the sink's current plus a few time constants:

| run | DC op V_G3H, V | V_G3H at the supply's end, V | overshoot, mV | I_sink (DC op), nA | largest V_X − V_S1, mV | V_tol, µV | t_track (0.2 % of Gm), µs | t_track (1 mV), µs |
|---|---|---|---|---|---|---|---|---|
| PU1 tt | 1.3983 | 1.6090 | 211 | 89.0 | 114 | 102.4 | 11.33 | 9.03 |
| PU2 ss_hot | 1.3986 | 1.4181 | 20 | 116.6 | 25 | 126.4 | 5.33 | 3.23 |
| PU3 ff_cold | 1.3979 | 1.8837 | 486 | 64.4 | 325 | 77.4 | **21.96** | 19.42 |
| PU4 sf | 1.3983 | 1.6086 | 210 | 88.4 | 114 | 101.6 | 11.36 | 9.05 |
| PU5 fs | 1.3982 | 1.6095 | 211 | 89.5 | 113 | 103.1 | 11.30 | 9.01 |

With the outputs free the times are the same to 0.06 µs (PU7…PU11). The ramp's time and a late reference
(t_track from the later end; the least V(VDD) − V(X) once the supply is up):

| run | corner | t_ramp, µs | reference delay, µs | V_G3H at the end, V | largest V_X − V_S1, mV | least V_DD − V_X, mV | t_track, µs | t_track (1 mV), µs |
|---|---|---|---|---|---|---|---|---|
| PU13 | tt | 1 | 0 | 1.7522 | 216 | 763 | 15.72 | 13.42 |
| PU1 | tt | 10 | 0 | 1.6090 | 114 | 875 | 11.33 | 9.03 |
| PU14 | tt | 100 | 0 | 1.4005 | 35 | 981 | 3.13 | 0.83 |
| PU15 | tt | 1000 | 0 | 1.3985 | 22 | 981 | 0.75 | 0 |
| PU19 | tt | 10 | 20 | 1.6050 | 273 | 802 | 11.22 | 8.92 |
| PU16 | ff_cold | 1 | 0 | 1.9899 | 402 | 798 | **26.43** | 23.89 |
| PU3 | ff_cold | 10 | 0 | 1.8837 | 325 | 875 | 21.96 | 19.42 |
| PU17 | ff_cold | 100 | 0 | 1.4023 | 69 | 1201 | 4.04 | 1.50 |
| PU18 | ff_cold | 1000 | 0 | 1.3983 | 55 | 1201 | 1.63 | 0 |
| PU20 | ff_cold | 10 | 20 | 1.8828 | 455 | 818 | 21.93 | 19.39 |

Under mismatch (10 µs ramp) t_track spans 10.99…11.61 µs at tt (median 11.34 µs, σ 0.128 µs; PU6) and
21.18…22.58 µs at ff_cold (median 21.98 µs, σ 0.280 µs; PU21): the seeds add up to 0.62 µs to the
nominal 21.96 µs.

**TRACK must stay high for at least 27 µs after the supply (and the reference) reach their end values**:
26.43 µs at ff_cold with a 1 µs ramp (PU16) plus the seeds' 0.62 µs (PU21, at a 10 µs ramp). DR-40's
settle count of ≥ 8 µs (*jelly-gm: architecture*, §2.7) covers ss_hot only; at tt it is 11.3 µs. This is a
listed miss (§12.6). The figure scales with the overshoot times the G3 node's capacitance over the sink's
current: the hold cap (1 pF) is still a placeholder, and the sink runs at I_tail/16.

The design's wait before the first hold is the FSM's settle count, FSM_SETTLE_PERIODS·T_ref = 128 × 15/64 µs
= 30 µs (jelly_gm/optimize.py; raised from 64 periods for the tail line, docs/models.md §14): TRACK stays
high through reset and for that count, which covers the 26.43 µs + 0.62 µs above by 2.9 µs.
tests/test_powerup.py holds it at ff_cold, code 11, after a 1 µs and a 10 µs ramp (two ngspice runs each);
the strict xfail against DR-40's 8 µs stays as the listed figure of that estimate.

### 12.5 The second state (DR-37, DR-40)

No run landed elsewhere; no probe found another DC op (5 + 5 corners, 2 × 160 seeds). Once the supply is
up, X stays at least 763 mV below it in every run (PU13, the 1 µs ramp at tt), also while the reference is
still off and NBIAS near zero (PU19, PU20: 802 and 818 mV; in PU20's waveform NBIAS is 0.21…0.22 V and G3H
1.99 V over those 10 µs, the sink off). Why the state of DR-37 (M3 off, X near the supply) does not hold
here: once the sink draws a current from G3 it comes through MX from X, so G3 = X − V_SG(MX) and M3, whose
gate is G3 (tracking) and whose source is X wherever X stands above S1 and S2, has V_SG ≈ V_SG(MX) and
conducts: X is pulled back to the sources. On S1's cell the sink's gate was NCM, which the loads' mismatch
could pull low and the sink with it; NBIAS now comes from the generator on PBIAS, so the sink runs whenever
the tails do. No start-up path was added: jelly_gm/cell.py and jelly_gm/netlist.py are unchanged. The
probe is a `.nodeset`: it shows that ngspice's DC op returns to the designed point from that neighbourhood,
not that no other solution exists.

### 12.6 Misses, weaknesses and what was not run

* **Listed miss**: TRACK time 21.96 µs at ff_cold (PU3), 26.43 µs with a 1 µs ramp (PU16), against
  DR-40's settle count of 8 µs: tests/test_powerup.py::test_track_time_within_dr40_settle_count_at_ff_cold,
  a strict xfail. The design's count before the first hold is FSM_TRACK_PERIODS = 256 periods (60 µs,
  §12.7), which covers this design and run R2's (47.4 µs); the FSM's RTL that holds it is not written yet.
* The reference is an ideal current of the bench rising with the supply (or 10 µs late); the block's
  constant-gm bias and its own start-up are not in the bench, and VCM is an ideal ramp.
* Schematic netlist only; the extracted cell was not run. Seeds at tt (held and free) and ff_cold
  (held) only; the other corners nominal only.
* The hold itself (TRACK falling) and the calibration bench from reset (DR-40's second test) were not run;
  there is no RTL yet.
* I_DD at the run's end differs from the DC op's by up to 2.3·10⁻⁴ (PU16, a 1 µs ramp; ≤ 6·10⁻⁵ in the
  other runs) while every judged node is settled: some unjudged node is still moving; currents are reported
  (error_rel_*), not judged.
* These runs were made when the other benches' ngspice runs (otasim, mcspread, linesim) ran two threads
  each (ngspice-45 is built with OpenMP and OMP_NUM_THREADS=1 does not take); since 03971cc every run's
  .spiceinit ends with `set num_threads=1` (jelly_gm/kit.py prepare_run_dir).

### 12.7 Run R2's design (runs PU22–PU24)

The same bench on run R2's closest candidate (docs/sizing_1e6.json `--candidate`, docs/sizing.md §9.6), each
corner at R2's landed code and bias factor, 2026-12-22 23:40–23:43 UTC on 454cbbb (/tmp scripts calling
`python3 -m jelly_gm.powerup` as in §12.2): PU22 the five corners (10 µs ramp, outputs held), PU23 ff_cold with
a 1 µs ramp, PU24 160 seeds at tt (jobs 6, 116 s).

| corner (code) | worst node error | TRACK time (0.2 % of Gm) | TRACK time (1 mV) |
|---|---|---|---|
| tt (18) | 2.4 nV | 24.73 µs | 22.19 µs |
| ss_hot (25) | 3.8 nV | 14.83 µs | 12.51 µs |
| ff_cold (11) | 1.4 nV | 42.75 µs (47.38 µs after a 1 µs ramp, PU23) | 39.84 µs (44.47 µs) |
| sf (18) | 2.0 nV | 24.81 µs | 22.25 µs |
| fs (18) | 0.6 nV | 24.65 µs | 22.12 µs |

PU24: 160 of 160 seeds land (worst node error 3.10 nV, seed 25), every DC op ngspice's own; TRACK time
24.27…25.27 µs (median 24.73 µs, σ 0.18 µs). No second state at this design either.

The TRACK time at ff_cold exceeds the FSM's 30 µs settle count: MX here is 8 units of 203 µm against J3's
6 of 125 µm, so G3's node holds more charge for the sink to remove. The first hold after reset therefore has
a count of its own, FSM_TRACK_PERIODS = 256 periods (60 µs; jelly_gm/optimize.py), which covers 47.38 µs
plus the seeds' spread at tt (1.0 µs) with 11.6 µs to spare; tests/test_powerup.py holds both designs at
ff_cold after a 1 µs and a 10 µs ramp against it. The loop does not run the power-up: a later design is
held to it only by this test and the record's cell.
