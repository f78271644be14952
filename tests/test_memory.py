import numpy as np
import pytest

from censettle import stimulus
from censettle.benches import held, inl, step
from test_benches import clocked_table

VDD = 1.8
OFFSET = 3e-3


def step_record(memory_up, memory_down):
    """Held values of the step sequence that keep a fraction of the previous move."""
    samples = stimulus.schedule(stimulus.STEP_LEVELS, stimulus.STEP_STRETCHED)
    items = []
    for index, sample in enumerate(samples):
        move = sample.level - samples[index - 1].level if index else 0.0
        weight = memory_up if move > 0 else memory_down
        value = sample.level + OFFSET + weight * move
        items.append(held.Held(sample, sample.hold_start, sample.hold_end, value))
    return samples, items


# STEP MEMORY


def test_memory_of_a_known_record():
    # 0.5 mV a volt of move kept up, 0.3 down: the full-scale moves are 0.8 V and the
    # small ones 50 mV, so the differences are taken over 0.75 V
    _, items = step_record(-0.5e-3, -0.3e-3)
    moves = step.memory(items)
    assert moves["up"] == pytest.approx(-0.5e-3 * 0.75, abs=1e-9)
    assert moves["down"] == pytest.approx(0.3e-3 * 0.75, abs=1e-9)
    assert step.worst_memory(moves) == pytest.approx(-0.375e-3, abs=1e-9)


def held_from_waveforms(tmp_path, samples, items):
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    table = clocked_table(samples, [item.value for item in items])
    return held.held_values(table, tmp_path / "s.csv", VDD)


def test_memory_from_waveforms(tmp_path):
    samples, items = step_record(-0.5e-3, 0.2e-3)
    moves = step.memory(held_from_waveforms(tmp_path, samples, items))
    assert moves["up"] == pytest.approx(-0.375e-3, abs=1e-7)
    assert moves["down"] == pytest.approx(-0.15e-3, abs=1e-7)


@pytest.mark.parametrize("up,down,expected", [(-0.4e-3, 0.1e-3, -0.4e-3), (0.1e-3, -0.4e-3, -0.4e-3),
                                              (0.4e-3, -0.1e-3, 0.4e-3), (-0.1e-3, 0.4e-3, 0.4e-3)])
def test_worst_memory_in_both_orders(up, down, expected):
    assert step.worst_memory({"up": up, "down": down}) == pytest.approx(expected)


def test_memory_without_its_samples_fails():
    _, items = step_record(-0.5e-3, -0.5e-3)
    with pytest.raises(ValueError):
        step.memory(items[:-1])
    with pytest.raises(ValueError):
        step.memory(items[:11] + items[12:])
    with pytest.raises(ValueError):
        step.worst_memory({})


def test_memory_pairs_at_two_levels_or_after_alike_moves_fail():
    _, items = step_record(-0.5e-3, -0.5e-3)
    with pytest.raises(ValueError):
        step.memory(items, pairs=((2, 3), (6, 11)))
    with pytest.raises(ValueError):
        step.memory(items, pairs=((2, 12), (6, 11)))


def test_memory_pairs_of_the_step_sequence():
    levels = stimulus.STEP_LEVELS
    for large, small in stimulus.STEP_MEMORY:
        assert levels[large] == levels[small]
        assert abs(levels[large] - levels[large - 1]) == pytest.approx(0.8)
        assert levels[small] - levels[small - 1] == pytest.approx(0.05 * np.sign(levels[large] - levels[large - 1]))
        assert large - 1 not in stimulus.STEP_STRETCHED and small - 1 not in stimulus.STEP_STRETCHED
    first, last = step.POWER_SAMPLES
    assert not set(range(first, last)) & set(stimulus.STEP_STRETCHED)


# REPEAT MEMORY


def test_repeat_memory_of_a_known_record():
    # 0.5 mV a volt of move kept up and 0.3 down, over a full-scale move of 0.8 V
    # against none
    _, items = step_record(-0.5e-3, -0.3e-3)
    moves = step.repeat_memory(items)
    assert moves["up"] == pytest.approx(-0.5e-3 * 0.8, abs=1e-9)
    assert moves["down"] == pytest.approx(0.3e-3 * 0.8, abs=1e-9)


def test_repeat_memory_shows_a_wrongly_held_step():
    _, items = step_record(0.0, 0.0)
    items[2].value += 5e-3
    items[4].value -= 2e-3
    moves = step.repeat_memory(items)
    assert moves["up"] == pytest.approx(5e-3, abs=1e-9)
    assert moves["down"] == pytest.approx(-2e-3, abs=1e-9)


def test_repeat_memory_from_waveforms(tmp_path):
    samples, items = step_record(-0.5e-3, 0.2e-3)
    moves = step.repeat_memory(held_from_waveforms(tmp_path, samples, items))
    assert moves["up"] == pytest.approx(-0.4e-3, abs=1e-7)
    assert moves["down"] == pytest.approx(-0.16e-3, abs=1e-7)


def test_repeat_pairs_of_the_step_sequence():
    levels = stimulus.STEP_LEVELS
    for (moved, repeat), sign in zip(stimulus.STEP_REPEATS, (1, -1)):
        assert sign * (levels[moved] - levels[moved - 1]) == pytest.approx(0.8)
        assert levels[repeat] == levels[repeat - 1] == levels[moved]
        assert not {moved - 1, moved, repeat - 1, repeat} & set(stimulus.STEP_STRETCHED)


def test_repeat_memory_without_its_samples_fails():
    _, items = step_record(-0.5e-3, -0.5e-3)
    with pytest.raises(ValueError):
        step.repeat_memory(items[:5])
    with pytest.raises(ValueError):
        step.repeat_memory(items[:3] + items[4:])
    with pytest.raises(ValueError):
        step.repeat_memory([])


@pytest.mark.parametrize("pairs", [((4, 5), (2, 3)),    # directions swapped
                                   ((2, 4), (4, 5)),    # not a repeat at the same level
                                   ((3, 12), (4, 5)),   # no move before the first
                                   ((6, 7), (4, 5)),    # a stretched hold
                                   ((2, 3), (8, 9)),    # a stretched hold and no repeat
                                   ((2, 2), (4, 5))])
def test_garbled_repeat_pairs_fail(pairs):
    _, items = step_record(-0.5e-3, -0.5e-3)
    with pytest.raises(ValueError):
        step.repeat_memory(items, pairs=pairs)


def test_repeat_after_a_stretched_hold_fails():
    samples = stimulus.schedule([0.9, 0.5, 1.3, 1.3, 1.3, 0.5, 0.5], stretched=(4,))
    items = [held.Held(s, s.hold_start, s.hold_end, s.level) for s in samples]
    with pytest.raises(ValueError, match="stretched sample 4"):
        step.repeat_memory(items, pairs=((2, 3), (5, 6)))


# INL LEAD SAMPLE


def test_every_inl_level_follows_the_same_move():
    levels = stimulus.INL_LEVELS
    read = levels[stimulus.INL_LEAD:]
    assert read[0] == pytest.approx(0.5)
    assert read[-1] == pytest.approx(1.3)
    assert len(read) == 17
    moves = np.diff(levels[stimulus.INL_LEAD - 1:])
    assert moves == pytest.approx(np.full(17, 0.05))


def test_inl_drops_the_lead_sample(tmp_path, monkeypatch):
    # a bow of 0.2 mV at mid scale with the lead sample 5 mV off: the lead must not
    # enter the fit
    samples = stimulus.schedule(stimulus.INL_LEVELS)
    (tmp_path / "benches/stimulus").mkdir(parents=True)
    stimulus.write_schedule(tmp_path / inl.SCHEDULE, samples)
    levels = np.array(stimulus.INL_LEVELS)
    values = levels + 0.2e-3 * (1 - ((levels - 0.9) / 0.4) ** 2)
    values[0] += 5e-3
    table = clocked_table(samples, values)
    figures = inl.figures(table, VDD, tmp_path)
    assert figures["inl_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-3)
