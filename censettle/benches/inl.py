"""Figures of the INL testbench."""

import sys

import numpy as np

from censettle import measure
from censettle.benches.held import held_values
from censettle.waves import read_table, report, run_folder, supply


def main():
    table = read_table(run_folder() / "inl.txt")
    held = held_values(table, "benches/stimulus/inl.csv", supply())[1:]
    levels = np.array([item.sample.level for item in held])
    values = np.array([item.value for item in held])
    report("inl_mv", measure.endpoint_inl(levels, values) * 1e3)
    report("gain_error_pct", ((values[-1] - values[0]) / (levels[-1] - levels[0]) - 1) * 100)
    report("offset_mv", (values[0] - levels[0]) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
