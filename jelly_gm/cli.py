"""The command `jelly-gm` (architecture plan section 3; docs/tables.md section 4).

    jelly-gm lookup DEVICE CORNER QUANTITY --l L --vds V [--vsb V]
                    (--vgs V | --ic X | --gm-id Y | --id-w A_PER_UM)
    jelly-gm tables [OUT_DIR]

`lookup` prints one figure of the gm/ID tables as `QUANTITY = value` in SI units (the
quantity's name carries its unit; width-scaled ones are per um of W). A request the
tables can't answer prints the reason and exits 1. `tables` builds the ten tables
(jelly_gm/tables.py) into OUT_DIR, build/tables by default.
"""
import argparse
import sys

from jelly_gm import lookup, tables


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
    return p


def main(argv=None):
    args = _parser().parse_args(sys.argv[1:] if argv is None else argv)
    if args.command == "tables":
        return tables.main([args.out_dir])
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
