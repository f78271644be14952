"""Start-up testbench: the bias lines and the held output reach their operating point from the supply ramp."""

import sys

import numpy as np

from censettle import measure
from censettle.benches.held import held_values
from censettle.stimulus import FIRST_READ
from censettle.waves import column, read_table, report, run_folder, supply

VBP_BAND = 1e-3       # each bias line within 1 mV of its operating point
LINES = ("vbp5", "vbp7")
HELD_BAND = 0.1e-3    # an eighth of the 0.8 mV settling band


def ready(times, values, band):
    """First of times after which every value stays within band of the last one.

    The bias lines ripple with the clock, so each is compared at the same phase of every period
    (the read times), as the held output is.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise ValueError("start-up needs at least two reads, each with a time")
    if not np.all(np.isfinite(values)):
        raise ValueError("a read value is not finite")
    outside = np.flatnonzero(np.abs(values - values[-1]) > band)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first == values.size - 1:
        raise ValueError("not settled before the last read")
    return float(times[first])


def main():
    table = read_table(run_folder() / "startup.txt")
    held = held_values(table, "benches/stimulus/startup.csv", supply())
    reads = np.array([item.hold_end for item in held])
    line_times = {}
    for line in LINES:
        values = measure.sample_at(column(table, "time"), column(table, f"v(xdut.{line})"), reads)
        line_times[line] = ready(reads, values, VBP_BAND)
    held_time = ready(reads, [item.value for item in held], HELD_BAND)

    # the first read of every row's bench is sample 1 of the same schedule
    first_read = held[1].hold_end
    if abs(first_read - FIRST_READ) > 1e-9:
        raise ValueError(f"sample 1 is read at {first_read * 1e9:.1f} ns, not near {FIRST_READ * 1e9:.0f} ns")
    for line, time in line_times.items():
        report(f"{line}_ready_ns", time * 1e9)
    report("held_ready_ns", held_time * 1e9)
    report("first_read_ns", first_read * 1e9)
    report("startup_margin_ns", (first_read - max(*line_times.values(), held_time)) * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
