import math

import numpy as np
import pytest

from censettle import deck, stimulus
from censettle.benches import sine
from censettle.benches.held import Held
from censettle.model import sfdr_db

LEAD, COUNT, CYCLES = 2, 64, 31


def held_list(third=0.0, windows=None):
    """Held samples of the record's schedule: the input plus a third harmonic of the given amplitude."""
    samples, frequency = stimulus.sine_samples(COUNT, CYCLES, 0.9, 0.4, lead=LEAD)
    held = []
    for index, sample in enumerate(samples):
        phase = 2 * math.pi * frequency * sample.hold_start
        value = 0.9 + 0.4 * math.sin(phase) + third * math.sin(3 * phase)
        window = 49.7e-9 if windows is None else windows[index]
        held.append(Held(sample, sample.hold_start, sample.hold_start + window, value))
    return held


def test_record_of_a_known_third_harmonic():
    values, window = sine.held_record(held_list(third=0.4e-3))
    assert values.size == COUNT
    assert window == pytest.approx(49.7e-9)
    # the third harmonic folds to bin 29, 60 dB down
    assert sfdr_db(values, CYCLES) == pytest.approx(60.0, abs=0.01)
    assert sfdr_db(sine.held_record(held_list(third=0.8e-3))[0], CYCLES) == pytest.approx(53.98, abs=0.01)


def test_record_leaves_out_the_lead():
    held = held_list(third=0.4e-3)
    held[0].value = held[1].value = 5.0
    assert sfdr_db(sine.held_record(held)[0], CYCLES) == pytest.approx(60.0, abs=0.01)


def test_shortest_window_in_either_order():
    windows = [49.7e-9] * (LEAD + COUNT)
    windows[10], windows[40] = 49.2e-9, 49.5e-9
    assert sine.held_record(held_list(windows=windows))[1] == pytest.approx(49.2e-9)
    windows[10], windows[40] = 49.5e-9, 49.2e-9
    assert sine.held_record(held_list(windows=windows))[1] == pytest.approx(49.2e-9)
    # a short hold among the lead samples is not the record's
    windows[0] = 10e-9
    assert sine.held_record(held_list(windows=windows))[1] == pytest.approx(49.2e-9)


def test_short_record_fails():
    with pytest.raises(ValueError):
        sine.held_record(held_list()[:-1])


def test_garbled_record_fails():
    held = held_list()
    held[20].value = math.nan
    with pytest.raises(ValueError):
        sine.held_record(held)
    windows = [49.7e-9] * (LEAD + COUNT)
    windows[30] = -1e-9
    with pytest.raises(ValueError):
        sine.held_record(held_list(windows=windows))


def test_code_is_set_once():
    assert deck.with_code("t\n.param code=8\n.end\n", 11) == "t\n.param code=11\n.end\n"
    with pytest.raises(ValueError):
        deck.with_code("t\n.param code=7\n.end\n", 11)
    with pytest.raises(ValueError):
        deck.with_code("t\n.param code=8\n.param code=8\n", 11)


def test_sine_deck_at_the_code():
    text = sine.sine_deck("/kit/header.spice", "/run/cells.spice", 9)
    title, body = text.split("\n", 1)
    assert title.startswith("censettle sine")
    assert body.startswith(".include /kit/header.spice\n.include /run/cells.spice\n")
    assert ".param code=9" in body and ".param code=8" not in body
    assert "$ROOT" not in body
    assert "benches/stimulus/sine.sp" in body


def test_schedule_matches_the_record():
    samples = stimulus.read_schedule(str(sine.SCHEDULE))
    assert len(samples) == LEAD + COUNT
    _, frequency = stimulus.sine_samples(COUNT, CYCLES, 0.9, 0.4, lead=LEAD)
    assert frequency == pytest.approx(CYCLES * 10e6 / COUNT)
    levels = np.array([sample.level for sample in samples])
    expected = [0.9 + 0.4 * math.sin(2 * math.pi * frequency * sample.hold_start) for sample in samples]
    assert levels == pytest.approx(expected, abs=1e-5)
