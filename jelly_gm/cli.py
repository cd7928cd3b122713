"""The command `jelly-gm` (architecture plan section 3; docs/tables.md section 4).

    jelly-gm lookup DEVICE CORNER QUANTITY --l L --vds V [--vsb V]
                    (--vgs V | --ic X | --gm-id Y | --id-w A_PER_UM)
    jelly-gm tables [OUT_DIR]
    jelly-gm cutoff --rate R_BPS [--eye-min 0.9] [--out-dir build]
    jelly-gm spread [--cell cells/ota.json] [--corner tt] [--code 16] [--bench-reference]
                    [--shared-reference]
    jelly-gm size --rate R_BPS [--out build/design.json] [--k 1 2 3 4] [--jobs 1]
                  [--passes 3] [--popsize 10] [--maxiter 60] [--limits FILE] [--tables DIR]
    jelly-gm cell --record RECORD.json --out CELL.json --netlist CELL.spice
                  [--gate sense|vcm|kj|sense_held] [--candidate] [--tables DIR]
    jelly-gm match CELL.json NETLIST.spice --code N [--corner tt] [--bias-factor B]
                   [--outputs held|shorted] [--workdir build/match] [--chart PNG] [--json OUT]

`lookup` prints one figure of the gm/ID tables as `QUANTITY = value` in SI units (the
quantity's name carries its unit; width-scaled ones are per um of W). A request the
tables can't answer prints the reason and exits 1. `tables` builds the ten tables
(jelly_gm/tables.py) into OUT_DIR, build/tables by default. `cutoff` prints the rule of
jelly_gm/filters.py (architecture §2.1), the eye at the cutoff it picks and that cutoff as
`name = value` lines, writes the eye diagram to OUT_DIR/eye_<rate>bps.png and prints its
path; a rate that is not a positive number prints the reason and exits 1. `spread` prints
sigma/mean of one OTA's Gm under the kit's mismatch term by term (jelly_gm/ota.py, gm_spread;
docs/models.md section 4.9), with the benches' VBN diode as a term of its own when asked,
then the node-CM slope and the sigma of the output common mode one OTA's CMFB leaves.
`size` runs the optimiser (jelly_gm/optimize.py, docs/sizing.md) at one data rate, prints its
progress and its count of model evaluations, writes the record (a design, or an infeasible
result with its binding row and closest candidate) to OUT and ends with `status = ...`; a bad
argument, specification or table prints the reason and exits 1.
`cell` writes the OTA of a sizing record (its design's variables and DAC table) as a parameter
file of schema v2 (jelly_gm/cell.py, docs/ota.md section 11) and its schematic netlist
(jelly_gm/netlist.py); --gate picks M3's gate (default: the input-CM sense where the design's
gate_sense is 1, else VCM). A record without a design (infeasible: a closest candidate only)
fails unless --candidate is given; a missing key or garbled JSON prints the reason and exits 1.
`match` gives sigma/mean of a written cell's Gm device by device (jelly_gm/match.py; docs/models.md
section 15): the kit's one-sigma shift of each MOS instance's threshold, mobility factor, W and L, read
from the kit's mismatch library, applied one at a time by `alter` between AC runs of one ngspice process
on the nominal models; it prints each term's Gm move and share of the variance, sorted, the groups (the
netlist roles), their root sum of squares and the largest term at +-3 sigma, every name led by the
output condition (held: the outputs at VCM, the CMFB loop open; shorted: the CMFB sets their common
mode), and draws the shares as a bar chart (PNG). A failed run, a figure not printed, an alter that did
not take or a device the kit draws no mismatch for prints the reason and exits 1.
"""
import argparse
import sys
from pathlib import Path

from jelly_gm import kit, lookup, tables

# filters (scipy.signal), cell, netlist, ota and optimize are imported by the commands that use them,
# so that `lookup` answers without loading them (about 1.3 s of scipy.signal's import)


def _parser():
    p = argparse.ArgumentParser(prog="jelly-gm", description="gm/ID sizing of the channel filter")
    sub = p.add_subparsers(dest="command", required=True)
    q = sub.add_parser("lookup", help="one quantity of a device at a corner, from the tables")
    q.add_argument("device", choices=sorted(tables.DEVICES))
    q.add_argument("corner")
    q.add_argument("quantity", help="one of: " + ", ".join(lookup.QUANTITIES))
    q.add_argument("--l", type=float, required=True, help="channel length, m")
    q.add_argument("--vds", type=float, required=True, help="|VDS|, V")
    q.add_argument("--vsb", type=float, default=0.0, help="|VSB|, V (reverse bias; default 0)")
    at = q.add_mutually_exclusive_group(required=True)
    at.add_argument("--vgs", type=float, help="|VGS|, V")
    at.add_argument("--ic", type=float, help="inversion level ID/I_spec")
    at.add_argument("--gm-id", type=float, dest="gm_id", help="gm/ID, 1/V")
    at.add_argument("--id-w", type=float, dest="id_w", help="current density ID/W, A/um")
    q.add_argument("--tables", default=str(lookup.TABLES_DIR), help="folder of the .npz tables")
    t = sub.add_parser("tables", help="build the gm/ID tables (one ngspice run a device and corner)")
    t.add_argument("out_dir", nargs="?", default=str(lookup.TABLES_DIR))
    f = sub.add_parser("cutoff", help="the channel filter's cutoff from the data rate (Manchester eye rule)")
    f.add_argument("--rate", required=True, help="data rate, b/s")
    f.add_argument("--eye-min", dest="eye_min", default=None,
                   help="least eye opening, a fraction of the chip swing (default 0.9)")
    f.add_argument("--out-dir", dest="out_dir", default="build", help="folder of the eye plot (default build)")
    s = sub.add_parser("spread", help="sigma/mean of one OTA's Gm under mismatch, term by term")
    s.add_argument("--cell", default="cells/ota.json", help="the cell's sizes (default cells/ota.json)")
    s.add_argument("--corner", default="tt")
    s.add_argument("--code", type=int, default=16)
    s.add_argument("--bench-reference", dest="bench_reference", action="store_true",
                   help="count the benches' VBN diode (bench.vbn_ref_fingers DAC units) as a term")
    s.add_argument("--shared-reference", dest="shared_reference", action="store_true",
                   help="one DAC and reference diode serve every OTA: leave their terms out")
    s.add_argument("--tables", default=str(lookup.TABLES_DIR), help="folder of the .npz tables")
    z = sub.add_parser("size", help="least current against every row at every corner (the optimiser)")
    z.add_argument("--rate", required=True, help="data rate, b/s")
    z.add_argument("--out", default="build/design.json", help="the record's path (default build/design.json)")
    z.add_argument("--k", nargs="+", default=["1", "2", "3", "4"], help="replica copies to try, one run each")
    z.add_argument("--jobs", default="1", help="worker processes, one k each (default 1)")
    z.add_argument("--passes", default=None, help="trust-region passes (default optimize.PASSES)")
    z.add_argument("--popsize", default=None, help="DE population (default optimize.DE_POPSIZE)")
    z.add_argument("--maxiter", default=None, help="DE generations (default optimize.DE_MAXITER)")
    z.add_argument("--limits", default=str(kit.LIMITS), help="the specification (default the project's copy)")
    z.add_argument("--tables", default=str(lookup.TABLES_DIR), help="folder of the .npz tables")
    z.add_argument("--starts", nargs="+", default=None, help="the starts to search from (default all: "
                   "optimize.STARTS, one a gate option)")
    z.add_argument("--judge-dir", dest="judge_dir", default=None,
                   help="the ngspice judge's run folder (default build/judge)")
    z.add_argument("--model-only", dest="model_only", action="store_true",
                   help="no ngspice judge: the model's figures alone (a study, never a design)")
    z.add_argument("--mc-seeds", dest="mc_seeds", default=None,
                   help="seeds of the final design's sigma/mean check (default optimize.MC_SEEDS)")
    w = sub.add_parser("cell", help="write the OTA of a sizing record: parameter file (schema v2) and netlist")
    w.add_argument("--record", required=True, help="the sizing record, e.g. docs/sizing_S1.json")
    w.add_argument("--out", required=True, help="the cell's parameter file to write")
    w.add_argument("--netlist", required=True, help="the schematic netlist to write")
    w.add_argument("--gate", choices=("vcm", "sense", "kj", "sense_held"), default=None,
                   help="M3's gate (default: sense where the design's gate_sense is 1, else vcm)")
    w.add_argument("--candidate", action="store_true",
                   help="write an infeasible record's closest candidate")
    w.add_argument("--tables", default=str(lookup.TABLES_DIR), help="folder of the .npz tables")
    m = sub.add_parser("match", help="sigma/mean of a written cell's Gm device by device (ngspice, one "
                       "mismatch shift at a time)")
    from jelly_gm import match
    match.add_arguments(m)
    return p


def _cell(args):
    """The `cell` command: see the module docstring."""
    from jelly_gm import cell, netlist, optimize
    try:
        c = cell.from_record(args.record, gate=args.gate, candidate=args.candidate, tables_dir=Path(args.tables))
        text = netlist.ota_subckt(c)
        path = cell.write_cell(c, args.out)
        net = Path(args.netlist)
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(text)
    except (cell.CellError, optimize.OptimiseError, lookup.QueryError, kit.KitError, ValueError, OSError) as err:
        print(f"jelly-gm cell: {err}", file=sys.stderr)
        return 1
    print(f"gate = {c['gate']}")
    print(f"itail16_tt_a = {cell.tail16_a_of_cell(c):.6e}")
    print(f"cell = {path}")
    print(f"netlist = {net}")
    return 0


def _size(args):
    """The `size` command: see the module docstring."""
    from jelly_gm import filters, optimize
    for name, default in (("passes", optimize.PASSES), ("popsize", optimize.DE_POPSIZE),
                          ("maxiter", optimize.DE_MAXITER)):
        if getattr(args, name) is None:
            setattr(args, name, str(default))
    try:
        rate_bps = float(args.rate)
        ks = [int(k) for k in args.k]
        jobs, passes, popsize, maxiter = (int(x) for x in (args.jobs, args.passes, args.popsize, args.maxiter))
        mc_seeds = optimize.MC_SEEDS if args.mc_seeds is None else int(args.mc_seeds)
    except ValueError:
        print(f"jelly-gm size: --rate, --k, --jobs, --passes, --popsize and --maxiter must be numbers", file=sys.stderr)
        return 1
    if args.starts is not None and not set(args.starts) <= set(optimize.STARTS):
        print(f"jelly-gm size: --starts names none of {', '.join(optimize.STARTS)}", file=sys.stderr)
        return 1
    if not (rate_bps > 0) or not ks or min(ks) < 1 or min(jobs, passes, popsize, maxiter) < 1 or mc_seeds < 0:
        print("jelly-gm size: the rate, every k and the counts must be positive", file=sys.stderr)
        return 1
    try:
        rec, _ = optimize.size(rate_bps, ks, limits_path=args.limits, tables_dir=Path(args.tables), passes=passes,
                               popsize=popsize, maxiter=maxiter, jobs=jobs, starts=args.starts, mc_seeds=mc_seeds,
                               judge_dir=None if args.model_only else (args.judge_dir or optimize.JUDGE_DIR),
                               log=lambda line: print(line, flush=True))
        path = optimize.write_design(rec, args.out)
    except (optimize.OptimiseError, filters.FilterError, lookup.QueryError, kit.KitError, OSError) as err:
        print(f"jelly-gm size: {err}", file=sys.stderr)
        return 1
    ev = rec["evaluations"]
    print(f"evaluations_reduced = {ev['reduced']}")
    print(f"evaluations_full_corner = {ev['full_corner']}")
    print(f"candidates_judged = {ev.get('judged', 0)}")
    print(f"ngspice_runs = {ev.get('ngspice_runs', 0)}")
    print(f"design = {path}")
    print(f"status = {rec['status']}")
    return 0


def _spread(args):
    """The `spread` command: see the module docstring."""
    from jelly_gm import netlist, ota
    try:
        params = netlist.load_params(args.cell)
        ref = None
        if args.bench_reference:
            dac = params["dac"]
            ref = (dac["kind"], dac["w_finger_m"] * params["bench"]["vbn_ref_fingers"], dac["l_m"])
        terms = ota.gm_spread(params, args.corner, args.code, bench_reference=ref,
                              shared_reference=args.shared_reference, tables_dir=args.tables)
        op = ota.operating_point(params, args.corner, args.code, tables_dir=args.tables)
        slope = ota.cm_slope_per_v(ota.degeneration_ratio_of_op(op), op["M3"]["gm_id_per_v"])
        sigma_cm = ota.cmfb_cm_sigma_v(params, op)
    except KeyError as err:
        print(f"jelly-gm spread: the cell file {args.cell} lacks the key {err}", file=sys.stderr)
        return 1
    except (OSError, ValueError, kit.KitError) as err:
        print(f"jelly-gm spread: {err}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"sigma_gm_{name} = {value:.5f}")
    print(f"cm_slope_per_v = {slope:.3f}")
    print(f"sigma_cm_ota_v = {sigma_cm:.4e}")
    return 0


def _cutoff(args):
    """The `cutoff` command: see the module docstring."""
    from jelly_gm import filters
    if args.eye_min is None:
        args.eye_min = str(filters.EYE_MIN)
    try:
        rate_bps = float(args.rate)
        eye_min = float(args.eye_min)
    except ValueError:
        print(f"jelly-gm cutoff: --rate {args.rate!r} / --eye-min {args.eye_min!r} is not a number",
              file=sys.stderr)
        return 1
    try:
        r = filters.cutoff(rate_bps, eye_min)
        plot = filters.eye_plot(rate_bps, r.fc_hz, Path(args.out_dir) / f"eye_{rate_bps:g}bps.png")
    except (filters.FilterError, OSError) as err:
        print(f"jelly-gm cutoff: {err}", file=sys.stderr)
        return 1
    print(f"rule = lowest fc of the order-{filters.ORDER} Butterworth low-pass whose worst-case eye of "
          f"{filters.N_BITS} Manchester bits (seed {filters.SEED}) is >= eye_min of the chip swing, "
          f"best of {filters.PHASES_PER_CHIP} sampling phases a chip (jelly_gm.filters)")
    print(f"rate_bps = {r.rate_bps:g}")
    print(f"eye_min = {r.eye_min:g}")
    print(f"eye_fraction = {r.eye_fraction:.6f}")
    print(f"fc_hz = {r.fc_hz:.6e}")
    print(f"fc_over_rate = {r.fc_hz / r.rate_bps:.6f}")
    print(f"eye_monotonic = {int(r.monotonic)}")
    print(f"eye_holds_above = {int(r.holds_above)}")
    print(f"eye_plot = {plot}")
    return 0


def main(argv=None):
    args = _parser().parse_args(sys.argv[1:] if argv is None else argv)
    if args.command == "tables":
        return tables.main([args.out_dir])
    if args.command == "cutoff":
        return _cutoff(args)
    if args.command == "spread":
        return _spread(args)
    if args.command == "size":
        return _size(args)
    if args.command == "cell":
        return _cell(args)
    if args.command == "match":
        from jelly_gm import match
        return match.command(args)
    try:
        value = lookup.lookup(args.device, args.corner, args.quantity, args.l, args.vds, args.vsb,
                              vgs_v=args.vgs, ic=args.ic, gm_id=args.gm_id, id_w=args.id_w,
                              tables_dir=args.tables)
    except lookup.QueryError as err:
        print(f"jelly-gm lookup: {err}", file=sys.stderr)
        return 1
    print(f"{args.quantity} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
