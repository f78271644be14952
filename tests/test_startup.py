import numpy as np
import pytest

from censettle.benches.startup import HELD_BAND, VBP_BAND, ready
from censettle.stimulus import FIRST_READ, PERIOD, START, schedule

READS = np.array([400e-9, 500e-9, 600e-9, 700e-9, 800e-9, 900e-9])


def test_ready_of_a_known_exponential():
    # 50 ns time constant read every 100 ns: 0.6 V exp(-t/50 ns) falls below 1 mV
    # after t = 50 ns ln(600) = 320 ns, so the first read inside is at 400 ns
    offset = 0.6 * np.exp(-(READS - 100e-9) / 50e-9)
    assert ready(READS, 0.6 + offset, VBP_BAND) == pytest.approx(500e-9)
    assert ready(READS, 0.6 + offset / 4, VBP_BAND) == pytest.approx(400e-9)


def test_ready_is_the_same_for_either_sign():
    values = np.array([0.95, 0.9003, 0.89995, 0.90002, 0.9, 0.9])
    mirrored = 1.8 - values
    assert ready(READS, values, HELD_BAND) == ready(READS, mirrored, HELD_BAND) == pytest.approx(600e-9)


def test_ready_at_the_first_read_when_always_inside():
    assert ready(READS, np.full(READS.size, 0.9), HELD_BAND) == pytest.approx(400e-9)


def test_ready_fails_when_only_the_last_read_is_inside():
    with pytest.raises(ValueError):
        ready(READS, [0.5, 0.6, 0.7, 0.8, 0.85, 0.9], HELD_BAND)


def test_first_read_is_the_end_of_the_second_hold():
    assert FIRST_READ == pytest.approx(START + 2 * PERIOD)
    assert schedule([0.9, 0.9])[1].hold_end == pytest.approx(FIRST_READ)


@pytest.mark.parametrize("times, values", [([], []), ([1e-7], [0.9]), ([1e-7, 2e-7], [0.9]),
                                           ([1e-7, 2e-7], [0.9, np.nan])])
def test_ready_fails_on_missing_or_garbled_reads(times, values):
    with pytest.raises(ValueError):
        ready(times, values, HELD_BAND)
