"""Stand-alone runs of the project's signoff bench decks (docs/ota.md section 4).

signoff runs benches/*.sp itself on the extracted netlist with the models, temperature
and vdd of each corner. For the tool's own checks (hand against ngspice, section 5) the
same deck is run here on the schematic netlist: standalone_deck() puts in front of the
bench's body what signoff would supply (vdd, temperature, the corner's model sections,
the cell's netlist), and run_bench() runs it through kit.run_deck().
"""
from pathlib import Path

from jelly_gm import kit


def standalone_deck(bench_path, netlist_path, corner):
    """The bench's text with vdd, temperature, models and the netlist of one corner in front."""
    lines = Path(bench_path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{bench_path}: a deck starts with its title line")
    head = [lines[0],
            f".param vdd={corner['vdd_v']}",
            f".temp {corner['temp_c']}",
            *kit.model_lines(corner),
            f".include {Path(netlist_path).resolve()}"]
    return "\n".join(head + lines[1:]) + "\n"


def run_bench(bench_path, netlist_path, corner_name, workdir, names):
    """Run one bench at one corner on a netlist; {name: value} of the names asked for."""
    c = kit.corner(corner_name)
    return kit.run_deck(standalone_deck(bench_path, netlist_path, c), workdir, names)
