# jelly-gm

A gm/ID sizing tool for the baseband channel filter of a duty-cycled OOK wake-up receiver,
proven on one block in IHP SG13G2 with its 3.3 V devices: `channel_filter`, an AC-coupling
high-pass, a third-order Butterworth gm-C low-pass and an on-chip loop that trims its
cutoff. Built so far: the gm/ID tables of the kit's 3.3 V devices at the specification's five
corners with their look-up, `jelly-gm lookup`, and design charts (docs/tables.md); the design
models (docs/models.md): the cutoff from the data rate (`jelly-gm cutoff`), the ladder, the
OTA's equations with its Gm spread under mismatch (`jelly-gm spread`), the high-pass and the
calibration budget; the optimiser (`jelly-gm size`, docs/sizing.md), which sizes the
whole filter for the least supply current against every row at every corner and writes
build/design.json; the trimmed
OTA (`ota`), its netlist and KLayout layout from one parameter file, its benches and its own
rows (docs/ota.md); and the review table (docs/review.md). What is not built or not met is
listed in signoff/pending.

## Two commands

On a fresh machine, from a clone:

    make            # builds the gm/ID tables, the optimiser's build/design.json at 1 Mb/s,
                    # every netlist and layout from source into build/
    make test       # the tests (pytest), then signoff run signoff/channel_filter.toml

`make` needs Python 3.11 with numpy, scipy, spicelib and matplotlib
(`python3 -m pip install ".[test]"` installs them, the command `jelly-gm`, and pytest for
`make test`), KLayout 0.30 with the kit's PCells, ngspice 45 and the kit ihp-sg13g2 under
`PDK_ROOT` (default /opt/pdk). `make tables` alone builds the ten tables (one ngspice run a
device and corner, in parallel; about 45 s on 8 cores); `make charts` redraws docs/charts/.

    jelly-gm lookup sg13_hv_nmos tt gm_id_per_v --l 1e-6 --vds 1.0 --ic 0.1
    jelly-gm cutoff --rate 1e6          # the cutoff rule, its eye and build/eye_1e+06bps.png
    jelly-gm spread --bench-reference   # sigma/mean of the OTA's Gm, term by term
    jelly-gm size --rate 1e6 --jobs 8   # the optimiser, every candidate judged by ngspice: build/design.json
    make -B docs/sizing_1e6.json        # the committed judged records (also 5e5, 2e6; docs/sizing.md §1, §9)
    jelly-gm cell --record docs/sizing_S1.json --out build/cell/ota.json --netlist build/cell/ota.spice
                                        # the record's OTA, schema v2 and netlist (docs/ota.md §11)
    jelly-gm match build/cell/ota.json build/cell/ota.spice --code 16 --outputs held
                                        # sigma/mean of its Gm device by device (docs/models.md §15)
    jelly-gm cell --record docs/sizing_1e6.json --candidate --out build/held/ota.json --netlist build/held/ota.spice
    python3 -m jelly_gm.powerup build/held/ota.json build/held/ota.spice --corner tt --code 18 --bias-factor 1 --workdir build/pu
                                        # the held OTA's power-up from 0 V supply (docs/ota.md §12)

`make` runs `jelly-gm size` at RATE (default 1e6 b/s) with JOBS worker processes (default 8,
one a (k, start) pair, four starts a k, one for each gate option of M3), every candidate written and
judged by ngspice at the five corners, σ/mean of Gm by its device-by-device contributions
(docs/sizing.md §2.12, §2.14): about 53 minutes on 8 cores and some
7 300 ngspice runs (run R2 of docs/sizing.md §1, §9.6); `jelly-gm size --model-only` is the model alone
(a study, never a design). `make test` does not need its record.

`.ci/run` installs what it uses (pip and
apt), runs `make test`, and prints its wall time, its count of ngspice runs and
signoff/pending.

## signoff

The project needs `signoff`, the machine's sign-off command: DRC in the kit's KLayout
deck, LVS with Magic and netgen, extraction, and every bench on the extracted netlist at
the specification's five corners and under mismatch. Only a last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending; the
project is not signed off while that list holds a row.

The specification is signoff/channel_filter.limits.toml, a locked copy; `make lock`
copies the lock again (`rsync -rl --exclude pending ../shared/lock/ .`).

## Layout of the repository

| path | what |
|---|---|
| cells/ota.json | the OTA's sizes (SI units), read by the netlist writer and the layout generator |
| jelly_gm/ | the tool: kit and ngspice runs, gm/ID tables (tables.py), look-up (lookup.py), charts, the command `jelly-gm` (cli.py), netlist writer, the OTA's equations (ota.py), the cutoff rule (filters.py), the ladder (ladder.py), the high-pass (highpass.py), the calibration model (calibration.py), the optimiser (optimize.py) and its trade-off plots (sizing_plots.py), the cell writer of a sizing record (cell.py), its schematic measurements (otasim.py, benches/schematic/) and the model held against them (modelcheck.py, docs/models.md §10) |
| layout/ota.py | the OTA's KLayout generator (SG13_dev PCells) |
| layout/rules/ | the project's own layout rules (guard ring; latch-up LU.b, part by part) |
| benches/ | the signoff bench decks |
| signoff/ | the configuration, the locked limits, the pending list |
| tests/ | pytest; tests/cases/ own inputs, tests/faults/ deliberate test bugs |
| docs/ | tables.md (the gm/ID tables), charts/ (their design charts), models.md (the design models), ota.md (the OTA), ota_results.md (its signoff figures), sizing.md (the optimiser and the 1 Mb/s sizing), review.md (findings DR-1…DR-34), second_review.md (the second review's cases) |
