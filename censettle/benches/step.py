"""Figures of the step testbench: held error, settling at code 8, extrema, memory and power."""

import sys
from dataclasses import dataclass
from pathlib import Path

from censettle import measure
from censettle.benches.held import held_values, worst_error
from censettle.stimulus import STEP_MEMORY, STEP_PAIRS
from censettle.trim import Response
from censettle.waves import column, read_table, report, run_folder, supply

BAND = 0.8e-3           # 0.1% of the 0.8 V full scale
POWER_SAMPLES = (6, 9)  # three normal periods after the first reference
SCHEDULE = "benches/stimulus/step.csv"


@dataclass
class StepRun:
    held: list
    responses: dict     # "up" and "down": Response against the later settled sample
    settling: dict
    margin: dict


def analyse(table, vdd, root=".", schedule=SCHEDULE, pairs=STEP_PAIRS):
    time, vout = column(table, "time"), column(table, "v(vout)")
    held = held_values(table, Path(root) / schedule, vdd)
    responses, settling, margin = {}, {}, {}
    for direction, (step, reference) in zip(("up", "down"), pairs):
        # the reference follows further normal periods at the same level, then a
        # stretched hold, so a wrongly tracked step sample shows as an error here
        final = held[reference].value
        responses[direction] = Response(time, vout, final, held[step].hold_start, held[step].hold_end)
        settling[direction] = measure.last_exit(time, vout, final, BAND, held[step].hold_start, held[step].hold_end)
        margin[direction] = held[step].hold_end - held[step].hold_start - settling[direction]
    return StepRun(held, responses, settling, margin)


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


def worst_memory(moves):
    """The larger memory of the two directions, with its sign."""
    if not moves:
        raise ValueError("no memory pairs")
    return max(moves.values(), key=abs)


def main():
    vdd = supply()
    table = read_table(run_folder() / "step.txt")
    run = analyse(table, vdd)
    time = column(table, "time")

    report("hold_error_mv", abs(worst_error(run.held)) * 1e3)
    up_step, up_later = STEP_PAIRS[0][0], STEP_PAIRS[0][0] + 2
    report("track_error_mv", (run.held[up_step].value - run.held[up_later].value) * 1e3)
    for direction, response in run.responses.items():
        report(f"settle_{direction}_ns", run.settling[direction] * 1e9)
        report(f"margin_{direction}_ns", run.margin[direction] * 1e9)
        peaks = measure.extrema(response.time, response.voltage, response.final, response.t_start,
                                response.t_end, count=2, prominence=1e-4, band=BAND)
        for number, (_, excursion) in enumerate(peaks, start=1):
            report(f"peak{number}_{direction}_mv", excursion * 1e3)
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
