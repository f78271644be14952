import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from censettle import deck
from censettle.benches import mismatch, trim
from censettle.benches.mismatch import Limits, Part

CASES = Path(__file__).parent / "cases"
LIMITS = Limits(settle_margin_min=0.0, inl_max=0.4)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "mismatch_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    return tmp_path


@pytest.fixture
def fake_die(monkeypatch):
    """Trim, step and INL stand-ins that record the headers they are given."""
    seen = {}

    def production_trim(bench, production):
        seen["production"] = Path(production).read_text()
        return SimpleNamespace(code=5)

    def step(self, header, tag, code, vdd, stimulus="step"):
        seen["corner"] = Path(header).read_text()
        seen["step"] = (tag, code, vdd)
        return SimpleNamespace(settling={"up": 30e-9, "down": 33e-9}, margin={"up": 16e-9, "down": 13e-9})

    monkeypatch.setattr(mismatch, "production_trim", production_trim)
    monkeypatch.setattr(trim.Bench, "step", step)
    return seen


@pytest.fixture
def fake_inl(fake_die, monkeypatch):
    def at_code(corner, netlist, code, folder, vdd):
        fake_die["inl"] = (Path(corner).read_text(), code)
        return {"inl_mv": 0.25}

    monkeypatch.setattr(mismatch.inl, "at_code", at_code)
    return fake_die


# LIMITS


def test_limits_come_from_the_locked_rows():
    assert mismatch.row_limits() == Limits(settle_margin_min=0.0, inl_max=0.4)


def test_limits_without_their_row_or_file_fail(tmp_path):
    with pytest.raises(ValueError, match="inl.inl_mv"):
        mismatch.row_limits(CASES / "mismatch_limits_no_inl.toml")
    with pytest.raises(ValueError, match="no limits file"):
        mismatch.row_limits(tmp_path / "absent.toml")


# SPREAD AND MISSES


@pytest.mark.parametrize("values", [[10.0, 14.0, 12.0], [14.0, 12.0, 10.0]])
def test_spread_in_either_order(values):
    figures = mismatch.spread(values + [math.nan])
    assert figures["count"] == 3
    assert figures["min"] == 10.0
    assert figures["max"] == 14.0
    assert figures["mean"] == pytest.approx(12.0)
    assert figures["sigma"] == pytest.approx(2.0)


def test_spread_of_one_or_no_value_has_no_sigma():
    assert math.isnan(mismatch.spread([3.0])["sigma"])
    assert mismatch.spread([math.nan])["count"] == 0


def test_miss_counts_in_either_order():
    parts = [Part(1, 4, 30.0, 0.0, 0.4), Part(2, 5, 40.0, -0.5, 0.1), Part(3, 6, 35.0, 2.0, 0.41)]
    for order in (parts, parts[::-1]):
        assert mismatch.counts(order, LIMITS) == {"seeds": 3, "failed": 0, "settle_misses": 1,
                                                  "inl_misses": 1, "misses": 2}
    assert [mismatch.status(part, LIMITS) for part in parts] == ["pass", "miss settling", "miss inl"]


def test_failed_seed_counts_as_a_miss_of_both_rows():
    parts = [Part(1, 4, 30.0, 10.0, 0.2), Part(2, 6, failure="RuntimeError: ngspice failed")]
    counts = mismatch.counts(parts, LIMITS)
    assert counts == {"seeds": 2, "failed": 1, "settle_misses": 1, "inl_misses": 1, "misses": 1}
    assert mismatch.spread(part.settle_margin_ns for part in parts)["count"] == 1


# ONE DIE


def test_seed_reaches_both_headers(signoff_env, fake_inl):
    part = mismatch.run_die(7, signoff_env / "seed7")
    production, corner = fake_inl["production"], fake_inl["corner"]
    for text in (production, corner):
        assert ".param MC_MM_SWITCH=1" in text
        assert ".option seed=7\n" in text
        assert "seed=1" not in text
    assert ".temp 27\n" in production and ".param vdd=1.8\n" in production
    assert ".temp 125\n" in corner and ".param vdd=1.7\n" in corner
    assert fake_inl["inl"] == (corner, 5)
    assert fake_inl["step"] == ("corner", 5, 1.7)
    assert part == Part(7, 5, 33.0, 13.0, 0.25)


def test_ngspice_error_is_a_failure_with_its_reason(signoff_env, fake_inl, monkeypatch):
    def broken(self, header, tag, code, vdd, stimulus="step"):
        raise RuntimeError("ngspice failed on step.sp: Error: timestep too small")

    monkeypatch.setattr(trim.Bench, "step", broken)
    part = mismatch.run_die(3, signoff_env / "seed3")
    assert part.code == 5
    assert math.isnan(part.settle_margin_ns) and math.isnan(part.inl_mv)
    assert "timestep too small" in part.failure
    assert mismatch.status(part, LIMITS).startswith("failed: RuntimeError")


def test_no_settling_is_a_failure(signoff_env, fake_inl, monkeypatch):
    def unsettled(self, header, tag, code, vdd, stimulus="step"):
        return SimpleNamespace(settling={"up": math.inf, "down": 30e-9}, margin={"up": -math.inf, "down": 16e-9})

    monkeypatch.setattr(trim.Bench, "step", unsettled)
    part = mismatch.run_die(4, signoff_env / "seed4")
    assert part.failure == "no settling at code 5"
    assert math.isnan(part.settle_ns) and part.inl_mv == 0.25


@pytest.mark.parametrize("waveform", [None, "time v(vout)\n0 0.9\n1e-9 x\n2e-9 0.9\n"])
def test_missing_or_garbled_inl_waveform_fails_the_seed(signoff_env, fake_die, monkeypatch, waveform):
    def run(text, folder, name):
        if waveform is not None:
            (Path(folder) / f"{name}.txt").write_text(waveform)
        return folder

    monkeypatch.setattr(deck, "run", run)
    part = mismatch.run_die(2, signoff_env / "seed2")
    assert re.match(r"ValueError: .*(no waveform file|unreadable number)", part.failure)
    assert math.isnan(part.inl_mv)
    assert part.settle_margin_ns == pytest.approx(13.0)


# TABLE


def test_failed_seed_is_kept_in_table_and_exit_code(signoff_env, monkeypatch, capsys):
    dies = {1: Part(1, 4, 34.0, 12.0, 0.3), 2: Part(2, failure="RuntimeError: ngspice failed"),
            3: Part(3, 3, 30.0, 16.0, 0.1)}
    monkeypatch.setattr(mismatch, "run_die", lambda seed, folder: dies[seed])
    assert mismatch.main(["--seeds", "1", "2", "3"]) == 1
    parts = mismatch.read_csv(signoff_env / "mismatch.csv")
    assert [part.seed for part in parts] == [1, 2, 3]
    assert parts[1].failure == "RuntimeError: ngspice failed"
    printed = capsys.readouterr().out
    assert "failed: RuntimeError: ngspice failed" in printed
    assert "failed = 1" in printed and "misses = 1" in printed
    assert "settle_margin_ns_seeds = 2" in printed
    assert "settle_margin_ns_min = 12" in printed and "settle_margin_ns_max = 16" in printed


def test_recorded_table_reads_back(capsys):
    parts = mismatch.read_csv(CASES / "mismatch_run.csv")
    assert [part.seed for part in parts] == [1, 2, 3, 4]
    assert parts[1] == Part(2, 5, 38.0, -1.5, 0.45)
    assert parts[2].failure.startswith("RuntimeError") and math.isnan(parts[2].code)
    assert mismatch.counts(parts, LIMITS) == {"seeds": 4, "failed": 1, "settle_misses": 2,
                                              "inl_misses": 2, "misses": 2}
    assert mismatch.main(["--summary", str(CASES / "mismatch_run.csv")]) == 1
    assert "inl_mv_max = 0.45" in capsys.readouterr().out


def test_written_table_reads_back(tmp_path):
    parts = [Part(1, 4, 34.0, 12.0, 0.3), Part(2, 7, failure="ValueError: no waveform file")]
    mismatch.write_csv(parts, LIMITS, tmp_path / "mismatch.csv")
    assert mismatch.read_csv(tmp_path / "mismatch.csv")[0] == parts[0]
    assert mismatch.read_csv(tmp_path / "mismatch.csv")[1].failure == "ValueError: no waveform file"


@pytest.mark.parametrize("name", ["mismatch_garbled.csv", "mismatch_lost_figure.csv", "absent.csv"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(ValueError):
        mismatch.read_csv(CASES / name)


def test_table_with_a_seed_twice_or_a_bad_header_fails(tmp_path):
    text = (CASES / "mismatch_run.csv").read_text()
    twice = tmp_path / "twice.csv"
    twice.write_text(text + text.splitlines()[1] + "\n")
    header = tmp_path / "header.csv"
    header.write_text(text.replace("inl_mv", "inl_uv"))
    for path in (twice, header):
        with pytest.raises(ValueError):
            mismatch.read_csv(path)
