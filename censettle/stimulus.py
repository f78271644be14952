"""Clock and input waveforms of the whole-circuit testbenches."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD = 100e-9
TRACK = 50e-9
RAMP = 100e-9           # supply ramp
START = 300e-9          # first clock rise, after the bias has settled
CLOCK_EDGE = 0.2e-9
INPUT_EDGE = 1e-9
INPUT_MOVE = 20e-9      # input moves this long after the hold starts, with S1 open
STRETCH = 2 * PERIOD    # hold of a reference sample, clock paused


@dataclass
class Sample:
    index: int
    level: float
    track_start: float
    hold_start: float
    hold_end: float
    stretched: bool


def schedule(levels, stretched=()):
    """One sample per level; stretched indices hold for two periods more."""
    samples = []
    time = START
    for index, level in enumerate(levels):
        hold = PERIOD - TRACK + (STRETCH if index in stretched else 0.0)
        samples.append(Sample(index, float(level), time, time + TRACK, time + TRACK + hold,
                              index in stretched))
        time += TRACK + hold
    return samples


def clock_pwl(samples, vdd="vdd"):
    points = [(0.0, "0")]
    for sample in samples:
        points.append((sample.track_start, "0"))
        points.append((sample.track_start + CLOCK_EDGE, f"{{{vdd}}}"))
        points.append((sample.hold_start, f"{{{vdd}}}"))
        points.append((sample.hold_start + CLOCK_EDGE, "0"))
    # one last rise ends the final hold, so phi2e falls on it too
    last = samples[-1].hold_end
    points += [(last, "0"), (last + CLOCK_EDGE, f"{{{vdd}}}")]
    return points


def input_pwl(samples):
    points = [(0.0, f"{samples[0].level:g}")]
    for previous, sample in zip(samples, samples[1:]):
        if sample.level != previous.level:
            move = previous.hold_start + INPUT_MOVE
            points.append((move, f"{previous.level:g}"))
            points.append((move + INPUT_EDGE, f"{sample.level:g}"))
    return points


def pwl_line(name, plus, minus, points):
    body = " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)
    return f"{name} {plus} {minus} pwl({body})"


def end_time(samples):
    return samples[-1].hold_end + 5e-9


def write(path, title, samples):
    lines = [f"* {title}",
             "* written by censettle/stimulus.py; do not edit",
             pwl_line("vclk", "clk_source", "0", clock_pwl(samples)),
             pwl_line("vinput", "vin_source", "0", input_pwl(samples)),
             f".param tstop={end_time(samples) * 1e9:.1f}n"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_sine(path, title, samples, frequency, offset, amplitude):
    """The clock of `samples` with a sine on the input instead of held levels."""
    lines = [f"* {title}",
             "* written by censettle/stimulus.py; do not edit",
             pwl_line("vclk", "clk_source", "0", clock_pwl(samples)),
             f"vinput vin_source 0 dc {offset:g} sin({offset:g} {amplitude:g} {frequency:.9g})",
             f".param tstop={end_time(samples) * 1e9:.1f}n"]
    Path(path).write_text("\n".join(lines) + "\n")


def sine_samples(count, cycles, offset, amplitude, lead=2):
    """A coherent record: `count` held samples of a sine of `cycles` periods in the record,
    after `lead` samples that no figure reads. Each level is the input at the hold start."""
    frequency = cycles / (count * PERIOD)
    times = [START + index * PERIOD + TRACK for index in range(count + lead)]
    levels = [offset + amplitude * math.sin(2 * math.pi * frequency * time) for time in times]
    return schedule(levels), frequency


def write_schedule(path, samples):
    rows = ["index,level,track_start,hold_start,hold_end,stretched"]
    rows += [f"{s.index},{s.level:g},{s.track_start:.4e},{s.hold_start:.4e},{s.hold_end:.4e},{int(s.stretched)}"
             for s in samples]
    Path(path).write_text("\n".join(rows) + "\n")


def read_schedule(path):
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0] != "index,level,track_start,hold_start,hold_end,stretched":
        raise ValueError(f"{path} is not a sample schedule")
    samples = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 6:
            raise ValueError(f"garbled schedule line: {line!r}")
        samples.append(Sample(int(fields[0]), float(fields[1]), float(fields[2]), float(fields[3]),
                              float(fields[4]), fields[5] == "1"))
    if not samples:
        raise ValueError(f"{path} has no samples")
    return samples


# BENCH SEQUENCES
# step: a full-scale rise at 6 and a fall at 8, each read against its own stretched hold
# and each after a normal period at the other level. The same moves at 2 and 4 are held
# normally and repeated at 3 and 5, then each end level comes again after a 50 mV move in
# the same direction (10 and 12), and a last full-scale move down (13).
STEP_LEVELS = [0.9, 0.5, 1.3, 1.3, 0.5, 0.5, 1.3, 1.3, 0.5, 0.55, 0.5, 1.25, 1.3, 0.5]
STEP_STRETCHED = (6, 8)
STEP_PAIRS = ((6, 6), (8, 8))       # (step, sample whose held value is the final value)
# repeats: (after the full-scale move, the next sample at the same level) for up and down
STEP_REPEATS = ((2, 3), (4, 5))
# memory: (after the full-scale move, after the small move) for up and down, each after
# a normal period
STEP_MEMORY = ((2, 12), (13, 10))
# trim search: the rise alone, read against its own stretched hold
TRIM_LEVELS = [0.5, 0.5, 1.3]
TRIM_STRETCHED = (2,)
TRIM_PAIRS = ((2, 2),)
# The held value remembers the previous sample, so every level read must follow the
# same 50 mV move: the lead sample at 0.45 V sets that move for 0.5 V and is not read.
INL_LEAD = 1
INL_LEVELS = [0.45] + [round(0.5 + 0.05 * k, 3) for k in range(17)]
OFFSET_LEVELS = [0.9, 0.9, 0.9, 0.9]
STARTUP_LEVELS = [0.9] * 12
# Every bench starts its clock at START and reads from sample 1 on, so no row reads a
# held value before the end of the second hold.
FIRST_READ = START + 2 * PERIOD

# transistor sine record: 64 samples, 31 cycles (a prime bin near Nyquist), full scale
SINE_COUNT = 64
SINE_CYCLES = 31
SINE_OFFSET = 0.9
SINE_AMPLITUDE = 0.4

SEQUENCES = {
    "step": (STEP_LEVELS, STEP_STRETCHED),
    "trim": (TRIM_LEVELS, TRIM_STRETCHED),
    "inl": (INL_LEVELS, ()),
    "offset": (OFFSET_LEVELS, ()),
    "startup": (STARTUP_LEVELS, ()),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/stimulus")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (levels, stretched) in SEQUENCES.items():
        samples = schedule(levels, stretched)
        write(folder / f"{name}.sp", f"{name} clock and input", samples)
        write_schedule(folder / f"{name}.csv", samples)
    samples, frequency = sine_samples(SINE_COUNT, SINE_CYCLES, SINE_OFFSET, SINE_AMPLITUDE)
    write_sine(folder / "sine.sp", "sine clock and input", samples, frequency, SINE_OFFSET, SINE_AMPLITUDE)
    write_schedule(folder / "sine.csv", samples)
    return 0


if __name__ == "__main__":
    sys.exit(main())
