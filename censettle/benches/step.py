"""Figures of the step testbench: held error, settling at code 8, extrema, memory and power."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from censettle import measure
from censettle.benches.held import held_values, read_window, worst_error
from censettle.stimulus import STEP_MEMORY, STEP_PAIRS, STEP_REPEATS
from censettle.trim import Response
from censettle.waves import column, read_table, report, run_folder, supply

BAND = 0.8e-3           # 0.1% of the 0.8 V full scale
POWER_SAMPLES = (3, 6)  # three normal periods, one of them after a full-scale fall
SCHEDULE = "benches/stimulus/step.csv"


@dataclass
class StepRun:
    held: list
    responses: dict     # "up" and "down": Response from phi2 rising to the read
    settling: dict
    margin: dict
    read: dict = field(default_factory=dict)        # vout at the read, virtual for a stretched hold
    read_error: dict = field(default_factory=dict)  # read less the final value


def analyse(table, vdd, root=".", schedule=SCHEDULE, pairs=STEP_PAIRS):
    """Each (step, reference) pair read in the step's hold window against the reference's
    held value. A step that is its own reference must have its hold stretched."""
    time, vout = column(table, "time"), column(table, "v(vout)")
    held = held_values(table, Path(root) / schedule, vdd)
    if not pairs:
        raise ValueError("no step to read")
    run = StepRun(held, {}, {}, {})
    for direction, (step, reference) in zip(("up", "down"), pairs):
        if step < 1:
            raise ValueError(f"step {step} follows the supply ramp")
        start, read = read_window(held, step)
        if not step <= reference < len(held) or held[reference].sample.index != reference:
            raise ValueError(f"no held sample {reference} to read step {step} against")
        if held[reference].sample.level != held[step].sample.level:
            raise ValueError(f"step {step} and its reference {reference} are at two levels")
        if step == reference and not held[step].sample.stretched:
            raise ValueError(f"step {step} is its own reference but its hold is not stretched")

        final = held[reference].value
        run.read[direction] = measure.sample_at(time, vout, read)
        run.read_error[direction] = run.read[direction] - final
        run.responses[direction] = Response(time, vout, final, start, read)
        run.settling[direction] = measure.last_exit(time, vout, final, BAND, start, read)
        run.margin[direction] = read - start - run.settling[direction]
    return run


def repeat_memory(held, pairs=STEP_REPEATS):
    """Held value after the full-scale move minus held value at the same level after no
    move, for the up and the down pair. Every sample read and the one before it are held
    normally."""
    moves = {}
    for direction, (moved, repeat) in zip(("up", "down"), pairs):
        if not 1 <= moved < repeat < len(held):
            raise ValueError(f"repeat pair {moved}, {repeat} outside {len(held)} held samples")
        for index in (moved - 1, moved, repeat - 1, repeat):
            if held[index].sample.index != index:
                raise ValueError(f"held sample {held[index].sample.index} in place of {index}")
            if held[index].sample.stretched:
                raise ValueError(f"repeat pair {moved}, {repeat} reads around the stretched sample {index}")
        level = held[moved].sample.level
        sign = 1 if direction == "up" else -1
        if sign * (level - held[moved - 1].sample.level) <= 0:
            raise ValueError(f"repeat pair {moved}, {repeat} does not follow a move {direction}")
        if held[repeat].sample.level != level or held[repeat - 1].sample.level != level:
            raise ValueError(f"repeat pair {moved}, {repeat} is not a repeat at {level:g} V")
        moves[direction] = held[moved].value - held[repeat].value
    return moves


def memory(held, pairs=STEP_MEMORY):
    """Held value after the full-scale move minus held value at the same level after a
    small move, for the up and the down pair."""
    moves = {}
    for direction, (large, small) in zip(("up", "down"), pairs):
        if max(large, small) >= len(held) or min(large, small) < 1:
            raise ValueError(f"memory pair {large}, {small} outside {len(held)} held samples")
        after_large, after_small = held[large], held[small]
        for item, index in ((after_large, large), (after_small, small)):
            if item.sample.index != index:
                raise ValueError(f"held sample {item.sample.index} in place of {index}")
        if after_large.sample.level != after_small.sample.level:
            raise ValueError(f"memory pair {large}, {small} is at two levels")
        step_large = after_large.sample.level - held[large - 1].sample.level
        step_small = after_small.sample.level - held[small - 1].sample.level
        if step_large * step_small <= 0 or abs(step_small) >= abs(step_large):
            raise ValueError(f"memory pair {large}, {small} does not follow a large and a small move alike")
        moves[direction] = after_large.value - after_small.value
    return moves


def largest(values, name):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError(f"no {name}")
    return max(values.values(), key=abs)


def worst_memory(moves):
    """The larger memory of the two directions, with its sign."""
    return largest(moves, "memory pairs")


def report_reads(run):
    """Read errors against each step's own final value and the repeat memories; returns
    the worst read error with its sign."""
    for direction, value in run.read_error.items():
        report(f"read_error_{direction}_mv", value * 1e3)
    worst = largest(run.read_error, "read errors")
    report("read_error_mv", worst * 1e3)
    for direction, value in repeat_memory(run.held).items():
        report(f"repeat_memory_{direction}_mv", value * 1e3)
    return worst


def main():
    vdd = supply()
    table = read_table(run_folder() / "step.txt")
    run = analyse(table, vdd)
    time = column(table, "time")

    report("hold_error_mv", abs(worst_error(run.held)) * 1e3)
    for direction, response in run.responses.items():
        report(f"settle_{direction}_ns", run.settling[direction] * 1e9)
        report(f"margin_{direction}_ns", run.margin[direction] * 1e9)
        peaks = measure.extrema(response.time, response.voltage, response.final, response.t_start,
                                response.t_end, count=2, prominence=1e-4, band=BAND)
        for number, (_, excursion) in enumerate(peaks, start=1):
            report(f"peak{number}_{direction}_mv", excursion * 1e3)
    report_reads(run)
    memories = memory(run.held)
    for direction, value in memories.items():
        report(f"memory_{direction}_mv", value * 1e3)
    report("memory_mv", worst_memory(memories) * 1e3)
    report("settle_ns", max(run.settling.values()) * 1e9)
    report("settle_margin_ns", min(run.margin.values()) * 1e9)

    first, last = POWER_SAMPLES
    start, stop = run.held[first].sample.track_start, run.held[last].sample.track_start
    current = -column(table, "i(vsupply)")
    report("power_mw", measure.average_power(time, current, vdd, start, stop) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
