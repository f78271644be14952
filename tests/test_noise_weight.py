import re
from pathlib import Path

import numpy as np
import pytest

from censettle import stimulus
from censettle.benches import noise
from censettle.benches.held import READ_LEAD

VDD = 1.8
DECK = Path(__file__).resolve().parent.parent / "benches/noise.sp"


# SYNTHETIC HELD RECORD


def held_record(weight, vcm_moves, drift=0.0, step=0.05e-9):
    """Waveforms of the weight run: vcm (and X with it) moved by vcm_moves[i] across the
    sampling instant of sample i and back before its read, the held output at
    0.9 V plus the weight times X's move, plus a drift in time."""
    schedule = noise.WEIGHT_SCHEDULE
    time = np.arange(0.0, schedule[-1].hold_end + 5e-9, step)
    phi1e = np.zeros_like(time)
    phi2e = np.zeros_like(time)
    x = np.full_like(time, 0.6012)
    vout = np.full_like(time, 0.6012)
    for sample, move in zip(schedule, vcm_moves):
        track = (time >= sample.track_start + 0.5e-9) & (time < sample.hold_start + 2.2e-9)
        phi1e[track] = VDD
        hold = (time >= sample.hold_start + 3e-9) & (time < sample.hold_end + 1e-9)
        phi2e[(time >= sample.hold_start + 3e-9) & (time < sample.hold_end + 0.6e-9)] = VDD
        moved = (time >= sample.track_start + 6e-9) & (time < sample.hold_start + 6e-9)
        x[moved] += move
        vout[track & moved] += move
        vout[hold] = 0.9035 + weight * (-move) + drift * time[hold]
    return {"time": time, "v(vout)": vout, "v(xdut.phi1e)": phi1e,
            "v(phi2e)": phi2e, "v(xdut.x)": x}


MOVES = [0.0, 0.0, 0.0, 10e-3, -10e-3, 0.0]


@pytest.mark.parametrize("weight", [1.38, 2.76, 1.1])
def test_weight_of_a_known_record(weight):
    record = noise.weight_record(held_record(weight, MOVES), VDD)
    assert noise.x_weight(*record) == pytest.approx(weight, rel=1e-3)


@pytest.mark.parametrize("moves", [MOVES, [0.0, 0.0, 0.0, -7e-3, 12e-3, 0.0],
                                   [0.0, 0.0, 0.0, 0.0, 10e-3, 0.0]])
def test_weight_is_positive_whichever_way_vcm_moves(moves):
    record = noise.weight_record(held_record(1.42, moves, drift=2e-3 / 1e-6), VDD)
    _, _, x_moves = record
    # a raised vcm at the sampling instant means X falls by the read
    assert np.sign(x_moves[1:3]).tolist() == [-np.sign(m) if m else 0.0 for m in moves[3:5]]
    assert noise.x_weight(*record) == pytest.approx(1.42, rel=1e-3)


def test_held_output_moving_with_x_fails():
    # held output following X instead of opposing it is a weight of -1.38
    times, held, moves = noise.weight_record(held_record(1.38, MOVES), VDD)
    mirrored = 2 * held.mean() - held
    with pytest.raises(ValueError):
        noise.x_weight(times, mirrored, moves)


def test_drift_is_not_taken_for_weight():
    times = np.array([600e-9, 700e-9, 800e-9, 900e-9])
    moves = np.array([0.0, -10e-3, 10e-3, 0.0])
    held = 0.9 + 1.35 * moves + 5e-3 * (times - 600e-9) / 300e-9
    assert noise.x_weight(times, held, moves) == pytest.approx(1.35, rel=1e-9)


@pytest.mark.parametrize("change", ["nan_held", "nan_move", "short", "still", "scattered"])
def test_bad_weight_record_fails(change):
    times = np.array([600e-9, 700e-9, 800e-9, 900e-9])
    moves = np.array([0.0, -10e-3, 10e-3, 0.0])
    held = 0.9 + 1.38 * moves
    if change == "nan_held":
        held[1] = np.nan
    elif change == "nan_move":
        moves[2] = np.inf
    elif change == "short":
        times, held, moves = times[:3], held[:3], moves[:3]
    elif change == "still":
        moves = np.zeros(4)
    elif change == "scattered":
        held[3] += 2e-3
    with pytest.raises(ValueError):
        noise.x_weight(times, held, moves)


def test_missing_phase_edge_fails():
    table = held_record(1.38, MOVES)
    table["v(xdut.phi1e)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        noise.weight_record(table, VDD)


def test_missing_weight_record_fails(tmp_path):
    from censettle.waves import read_table
    with pytest.raises(ValueError):
        read_table(tmp_path / "weight.txt")


# WEIGHTED POWER


def test_power_at_the_weight_is_exact_for_complex_transfers():
    rng = np.random.default_rng(3)
    plate = rng.normal(size=(5, 7)) + 1j * rng.normal(size=(5, 7))
    x = rng.normal(size=(5, 7)) + 1j * rng.normal(size=(5, 7))
    powers = [np.abs(plate - w * x) ** 2 for w in noise.TRACK_WEIGHTS]
    for weight in (1.0, 1.38, 1.42, 2.5):
        expected = np.abs(plate - weight * x) ** 2
        assert noise.at_weight(noise.TRACK_WEIGHTS, powers, weight) == pytest.approx(expected, rel=1e-9)
    # k = 1 is the unweighted plate difference, so the weight is not lost on the way
    assert noise.at_weight(noise.TRACK_WEIGHTS, powers, 1.38) != pytest.approx(powers[0], rel=0.05)


def test_power_at_the_weight_rejects_bad_runs():
    with pytest.raises(ValueError):
        noise.at_weight((1.0, 1.0, 2.0), [1.0, 2.0, 3.0], 1.4)
    with pytest.raises(ValueError):
        noise.at_weight((1.0, 1.5, 2.0), [1.0, np.nan, 3.0], 1.4)
    with pytest.raises(ValueError):
        noise.at_weight((1.0, 1.5, 2.0), [1.0, 2.0, 3.0], np.nan)
    # |plate - w x|^2 never curves down in w
    with pytest.raises(ValueError):
        noise.at_weight((1.0, 1.5, 2.0), [0.0, 1.0, 0.0], 1.4)


def write_track_runs(folder, plate, x, sources):
    frequency = np.logspace(3, 10, 141)
    for weight in noise.TRACK_WEIGHTS:
        density = np.full(frequency.shape, np.sqrt(sum(np.abs(plate[name] - weight * x[name]) ** 2
                                                       for name in sources)) * 1e-9)
        np.savetxt(folder / f"noise_track_{weight:g}.txt", np.column_stack([frequency, density]))
        terms = {name: np.abs(plate[name] - weight * x[name]) * 1e-6 for name in sources}
        lines = [f"onoise_total = {np.sqrt(sum(v ** 2 for v in terms.values())):.10e}"]
        lines += [f"onoise_total{name} = {value:.10e}" for name, value in terms.items()]
        (folder / f"terms_track_{weight:g}.txt").write_text("\n".join(lines) + "\n")


def test_weighted_track_of_known_runs(tmp_path):
    sources = [".m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8", "_rvcm"]
    plate = {sources[0]: 30.0, sources[1]: 0.5}
    x = {sources[0]: 10.0, sources[1]: -30.0}
    write_track_runs(tmp_path, plate, x, sources)
    _, density, terms = noise.weighted_track(tmp_path, 1.38)
    assert terms["xdut.xota.xm6"] * 1e6 == pytest.approx(30.0 - 13.8, rel=1e-6)
    assert terms["rvcm"] * 1e6 == pytest.approx(0.5 + 41.4, rel=1e-6)
    assert density[0] * 1e9 == pytest.approx(np.hypot(16.2, 41.9), rel=1e-6)


def test_weighted_track_with_a_run_missing_fails(tmp_path):
    sources = ["_rvcm"]
    write_track_runs(tmp_path, {"_rvcm": 1.0}, {"_rvcm": -1.0}, sources)
    (tmp_path / "terms_track_1.5.txt").unlink()
    with pytest.raises(ValueError):
        noise.weighted_track(tmp_path, 1.38)


# DECK AND SCHEDULE


def deck_lines():
    text = DECK.read_text().replace("\n+", " ")
    return text.splitlines()


def pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    scale = {"n": 1e-9, "u": 1e-6}
    values = []
    for field in body:
        match = re.fullmatch(r"([-0-9.]+)([nu]?)", field)
        values.append(float(match.group(1)) * scale.get(match.group(2), 1.0) if match else field)
    return list(zip(values[::2], values[1::2]))


def test_deck_clock_is_the_weight_schedule():
    line = next(line for line in deck_lines() if line.startswith("vclk "))
    points = pwl_points(line)
    expected = stimulus.clock_pwl(noise.WEIGHT_SCHEDULE)
    assert [value for _, value in points] == [0.0 if value == "0" else value for _, value in expected]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected], abs=1e-12)


def test_deck_moves_vcm_across_the_sampling_instants_of_the_moved_samples():
    line = next(line for line in deck_lines() if line.startswith("ivcm_move "))
    points = pwl_points(line)
    pulses = [(start, end) for (start, a), (end, b) in zip(points, points[1:]) if a != 0 and b != 0]
    moved = [noise.WEIGHT_SCHEDULE[index] for index in (3, 4)]
    assert len(pulses) == 2
    for (start, end), sample in zip(pulses, moved):
        assert sample.track_start < start < sample.hold_start - 30e-9
        assert sample.hold_start + 3e-9 < end < sample.hold_end - 40e-9
    assert set(noise.WEIGHT_SAMPLES) >= {2, 3, 4, 5}


def test_deck_runs_the_three_track_weights():
    text = DECK.read_text()
    weights = [1.0] + [float(value) for value in re.findall(r"alterparam xweight=(\S+)", text)]
    assert tuple(weights) == noise.TRACK_WEIGHTS
    assert ".param xweight=1\n" in text
    for weight in noise.TRACK_WEIGHTS:
        assert f"noise_track_{weight:g}.txt" in text
        assert f"terms_track_{weight:g}.txt" in text
    assert READ_LEAD > 0
