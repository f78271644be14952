"""Figure of the offset testbench: the last held value minus the 0.9 V input."""

import sys

import numpy as np

from censettle import measure
from censettle.benches.held import held_values
from censettle.waves import column, read_table, report, run_folder, supply


def main():
    table = read_table(run_folder() / "offset.txt")
    last = held_values(table, "benches/stimulus/offset.csv", supply())[-1]
    report("offset_mv", (last.value - last.sample.level) * 1e3)

    # amplifier offset at X in track, which the flip-around cancels
    time = column(table, "time")
    late_track = np.array([last.hold_start - 5e-9])
    x_minus_vcm = measure.sample_at(time, column(table, "v(xdut.x)") - column(table, "v(vcm)"), late_track)
    report("track_offset_mv", float(x_minus_vcm[0]) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
