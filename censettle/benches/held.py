"""Held values of a clocked run, read when phi2e falls."""

from dataclasses import dataclass

import numpy as np

from censettle import measure
from censettle.stimulus import read_schedule
from censettle.waves import column

EDGE_WINDOW = 10e-9     # an edge belongs to a sample within this of its nominal time

# The converter's switch kicks vout as soon as phi2e and phi2eb leave their rails,
# about 0.1 ns before phi2e reaches mid-rail, so the hold ends and the held value is
# read this long before the mid-rail crossing.
READ_LEAD = 0.3e-9


@dataclass
class Held:
    sample: object
    hold_start: float   # phi2 rising
    hold_end: float     # phi2e falling
    value: float


def edge_near(edges, nominal, name):
    near = [edge for edge in edges if abs(edge - nominal) < EDGE_WINDOW]
    if len(near) != 1:
        raise ValueError(f"{len(near)} {name} edges near {nominal * 1e9:.1f} ns")
    return near[0]


def held_values(table, schedule_path, vdd):
    time = column(table, "time")
    vout = column(table, "v(vout)")
    phi2_rises = measure.rising_edges(time, column(table, "v(xdut.phi2)"), vdd / 2)
    phi2e_falls = measure.falling_edges(time, column(table, "v(phi2e)"), vdd / 2)
    held = []
    for sample in read_schedule(schedule_path):
        start = edge_near(phi2_rises, sample.hold_start, "phi2 rising")
        end = edge_near(phi2e_falls, sample.hold_end, "phi2e falling") - READ_LEAD
        held.append(Held(sample, start, end, float(measure.sample_at(time, vout, np.array([end]))[0])))
    return held


def normal_hold(held, index):
    """phi2 rising to the read of the nearest normal hold before sample `index`.

    Sample 0 follows the supply ramp and is never used."""
    for item in reversed(held[1:index]):
        if not item.sample.stretched:
            return item.hold_end - item.hold_start
    raise ValueError(f"no normal hold before sample {index}")


def read_window(held, index):
    """phi2 rising and the read of one sample.

    A stretched hold is read on its own waveform where a normal hold of the same deck
    would be read. That waveform is the normal one only up to the clock edge that would
    have ended the hold, about 0.4 ns before the read, so the small kick that this edge
    puts on vout in a normal hold is not in the read."""
    if not 0 <= index < len(held):
        raise ValueError(f"sample {index} outside {len(held)} held samples")
    item = held[index]
    if item.sample.index != index:
        raise ValueError(f"held sample {item.sample.index} in place of {index}")
    if not item.sample.stretched:
        return item.hold_start, item.hold_end
    return item.hold_start, item.hold_start + normal_hold(held, index)


def worst_error(held, first=1):
    """Largest |held - level| from sample `first` on; the first sample follows the supply ramp."""
    errors = [item.value - item.sample.level for item in held[first:]]
    if not errors:
        raise ValueError("no held samples")
    return max(errors, key=abs)
