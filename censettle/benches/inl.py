"""INL testbench: endpoint-fit INL of the held output.

Run as a post-processor it reads the deck's own run at code 8. With --trimmed it is
the sign-off bench: the production trim at 27 C and 1.8 V with the corner's process
and passives picks the code, as the trim bench does, and the INL sequence then runs
at the corner at that frozen code.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from censettle import deck, measure
from censettle.benches.held import held_values
from censettle.benches.trim import production_setup, production_trim
from censettle.stimulus import INL_LEAD
from censettle.waves import read_table, report, run_folder, supply

INL_DECK = deck.ROOT / "benches/inl.sp"
SCHEDULE = "benches/stimulus/inl.csv"


def figures(table, vdd, root=Path(".")):
    held = held_values(table, str(Path(root) / SCHEDULE), vdd)[INL_LEAD:]
    levels = np.array([item.sample.level for item in held])
    values = np.array([item.value for item in held])
    return {
        "inl_mv": measure.endpoint_inl(levels, values) * 1e3,
        "gain_error_pct": ((values[-1] - values[0]) / (levels[-1] - levels[0]) - 1) * 100,
        "offset_mv": (values[0] - levels[0]) * 1e3,
    }


def inl_deck(header, netlist, code, root=deck.ROOT):
    """The INL deck at another code, with the corner's header and the cells' netlist."""
    return deck.bench_deck(INL_DECK, header, netlist, code, root)


def at_code(header, netlist, code, folder, vdd):
    """The INL figures at a code, run in its own folder under folder."""
    run = Path(folder) / f"inl_code{code}"
    run.mkdir(exist_ok=True)
    deck.run(inl_deck(header, netlist, code), run, "inl")
    return figures(read_table(run / "inl.txt"), vdd, deck.ROOT)


def trimmed():
    env, bench, production, corner = production_setup()
    result = production_trim(bench, production)
    report("code", result.code)
    for name, value in at_code(corner, env["SIGNOFF_NETLIST"], result.code, env["SIGNOFF_DIR"],
                               float(env["SIGNOFF_VDD"])).items():
        report(name, value)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trimmed", action="store_true", help="search the production code first")
    args = parser.parse_args(argv)
    if args.trimmed:
        return trimmed()
    for name, value in figures(read_table(run_folder() / "inl.txt"), supply()).items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
