# J3's candidate OTA (generated; do not edit)

tests/cases/j3_candidate_ota.json (cell parameter file, schema 2) and tests/cases/j3_candidate_ota.spice
(its schematic netlist) are the OTA of the 1 Mb/s judged record's closest candidate, written unchanged by

    python3 -m jelly_gm.cli cell --record docs/sizing_1e6.json --candidate \
        --out tests/cases/j3_candidate_ota.json --netlist tests/cases/j3_candidate_ota.spice

at commit ea7685b (gate sense_held, itail16_tt_a = 1.381892e-06 A as the command printed). They keep the
as-judged circuit: the sense's sink gate on the load diode's node NCM. Later commits change the writer
(the sink onto an NBIAS line); these two files are not rewritten by them. The mismatch contributions
(jelly_gm/match.py) and the 160-seed runs of docs/models.md section "σ(Gm) device by device" read them.

tests/cases/sizing_1e6_j3.json is the record itself, run J3 of docs/sizing.md (`jelly-gm size --rate 1e6`
on commit 198bda5), copied unchanged from docs/sizing_1e6.json at ea7685b when that path took the re-sized
record (run R2, docs/sizing.md §9.6). The NBIAS, power-up and line runs at J3's candidate (docs/ota.md §11.4,
§12; docs/models.md §14, §15.7) and tests/test_powerup.py write its candidate with the current writer:
`python3 -m jelly_gm.cli cell --record tests/cases/sizing_1e6_j3.json --candidate --out … --netlist …`.
