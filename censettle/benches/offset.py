"""Figure of the offset testbench: the last held value minus the 0.9 V input."""

import sys

from censettle.benches.held import held_values
from censettle.waves import read_table, report, run_folder, supply


def main():
    table = read_table(run_folder() / "offset.txt")
    last = held_values(table, "benches/stimulus/offset.csv", supply())[-1]
    report("offset_mv", (last.value - last.sample.level) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
