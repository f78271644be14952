"""Sine testbench: SFDR of a 64-sample held record on transistors at the production code.

The production trim freezes the code at 27 C and 1.8 V, and the sine deck then runs
at the corner at that code. Beside it stands the model's SFDR of the same record,
from the model bench's block runs at the same corner and code, settled in the hold
window that the transistors give.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from censettle import deck
from censettle.benches import model
from censettle.benches.held import held_values
from censettle.benches.trim import production_setup, production_trim
from censettle.model import sfdr_db
from censettle.stimulus import SINE_COUNT, SINE_CYCLES
from censettle.waves import read_table, report

SINE_DECK = deck.ROOT / "benches/sine.sp"
SCHEDULE = deck.ROOT / "benches/stimulus/sine.csv"
LEAD = 2                # samples before the record, read by no figure


def sine_deck(header, netlist, code):
    return deck.bench_deck(SINE_DECK, header, netlist, code)


def held_record(held, count=SINE_COUNT, lead=LEAD):
    """The record's held values and the shortest hold window among them."""
    record = held[lead:]
    if len(record) != count:
        raise ValueError(f"{len(record)} held samples after the lead, not {count}")
    windows = np.array([item.hold_end - item.hold_start for item in record])
    if not np.all(windows > 0):
        raise ValueError("a hold ends before it starts")
    values = np.array([item.value for item in record], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a non-finite value")
    return values, float(windows.min())


# MODEL AT THE CORNER


def model_hold(folder, header, netlist, code):
    """The model bench's hold runs, with the amplifier at the given code."""
    folder.mkdir(exist_ok=True)
    top = folder / "censettle_hold.sp"
    top.write_text(model.hold_top())
    return model.run_deck(deck.with_code(model.hold_deck(header, netlist, top), code), folder, "hold")


def model_switch(folder, header, netlist):
    return model.run_deck(deck.bench_deck(model.SWITCH_DECK, header, netlist), folder, "switch")


def model_kick(folder, header, netlist):
    return model.run_deck(deck.bench_deck(model.KICK_DECK, header, netlist), folder, "kick")


def main():
    env, bench, production, corner = production_setup()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = env["SIGNOFF_NETLIST"]
    vdd, temperature = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    # The switch and kick runs do not depend on the code, so they run beside the trim
    # search; the sine and the model's hold then run side by side. One thread and
    # folder each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        switch_run = pool.submit(model_switch, folder / "switch", corner, netlist)
        kick_run = pool.submit(model_kick, folder / "kick", corner, netlist)
        code = production_trim(bench, production).code
        run = folder / f"sine_code{code}"
        run.mkdir(exist_ok=True)
        sine_run = pool.submit(deck.run, sine_deck(corner, netlist, code), run, "sine")
        hold_run = pool.submit(model_hold, folder / "hold", corner, netlist, code)
        table = read_table(sine_run.result() / "sine.txt")
        points, static = model.read_hold(hold_run.result(), netlist)
        switch = model.read_switch(switch_run.result())
        kicks = model.read_kick(kick_run.result(), vdd)

    values, window = held_record(held_values(table, SCHEDULE, vdd))
    model_corner = model.Corner(points, static, switch, temperature, kicks)
    modelled = model_corner.record(window, count=SINE_COUNT, signal_bin=SINE_CYCLES)

    report("code", code)
    report("sfdr_db", sfdr_db(values, SINE_CYCLES))
    report("sfdr_model_db", sfdr_db(modelled, SINE_CYCLES))
    report("hold_window_ns", window * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
