import numpy as np
import pytest

from censettle import rtrim_mismatch as mismatch

HEADER = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def law_log(resistance):
    return "".join(f"r{code}_ohm = {value:g}\n" for code, value in enumerate(resistance))


def test_header_switches_mismatch_on_with_its_seed():
    text = mismatch.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=7\n" in text
    assert "seed=1" not in text


def test_header_without_switch_or_seed_fails():
    with pytest.raises(ValueError):
        mismatch.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 3)
    with pytest.raises(ValueError):
        mismatch.mismatch_header(HEADER.replace(".option seed=1 \n", ""), 3)


def test_reads_law_in_code_order():
    law = 500 * 1.05 ** np.arange(16)
    reversed_lines = "".join(reversed(law_log(law).splitlines(keepends=True)))
    log = "Doing analysis at TEMP = 27\n" + reversed_lines + "step8_pct = 5\n"
    assert mismatch.read_resistances(log) == pytest.approx(law, rel=1e-5)


def test_missing_or_garbled_law_fails():
    law = 500 * 1.05 ** np.arange(16)
    lines = law_log(law).splitlines(keepends=True)
    with pytest.raises(ValueError):
        mismatch.read_resistances("".join(lines[:15]))
    with pytest.raises(ValueError):
        mismatch.read_resistances("".join(lines).replace("r9_ohm = ", "r9_ohm = x"))
    with pytest.raises(ValueError):
        mismatch.read_resistances("".join(lines).replace(f"r4_ohm = {law[4]:g}", "r4_ohm = -1"))
    with pytest.raises(ValueError):
        mismatch.read_resistances("")


def test_equal_ratio_law_gives_its_step():
    law = 400 * 1.06 ** np.arange(16)
    assert mismatch.steps_pct(law) == pytest.approx(np.full(15, 6.0))
    with pytest.raises(ValueError):
        mismatch.steps_pct(law[:15])


def test_worst_step_found_in_either_seed_order():
    good = 400 * 1.05 ** np.arange(16)
    dipped = good.copy()
    dipped[10] = dipped[9] * 0.98  # falls 2% from code 9 to 10
    for laws, index in (([good, dipped], 1), ([dipped, good], 0)):
        figures = mismatch.summary(laws)
        assert figures["step_min_pct"] == pytest.approx(-2.0)
        assert figures["worst_seed_index"] == index
        assert figures["worst_step_code"] == 10
        assert figures["step_max_pct"] > 5.0


def test_spread_of_mid_code():
    base = 400 * 1.05 ** np.arange(16)
    figures = mismatch.summary([base * 0.99, base * 1.01])
    assert figures["r8_sigma_pct"] == pytest.approx(100 * np.std([0.99, 1.01], ddof=1), rel=1e-6)
    with pytest.raises(ValueError):
        mismatch.summary([base])
