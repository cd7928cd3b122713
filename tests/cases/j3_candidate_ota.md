# J3's candidate OTA (generated; do not edit)

tests/cases/j3_candidate_ota.json (cell parameter file, schema 2) and tests/cases/j3_candidate_ota.spice
(its schematic netlist) are the OTA of the 1 Mb/s judged record's closest candidate, written unchanged by

    python3 -m jelly_gm.cli cell --record docs/sizing_1e6.json --candidate \
        --out tests/cases/j3_candidate_ota.json --netlist tests/cases/j3_candidate_ota.spice

at commit ea7685b (gate sense_held, itail16_tt_a = 1.381892e-06 A as the command printed). They keep the
as-judged circuit: the sense's sink gate on the load diode's node NCM. Later commits change the writer
(the sink onto an NBIAS line); these two files are not rewritten by them. The mismatch contributions
(jelly_gm/match.py) and the 160-seed runs of docs/models.md section "σ(Gm) device by device" read them.
