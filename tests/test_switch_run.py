import numpy as np
import pytest

from censettle import deck
from censettle.benches import model as bench

LEVELS = [0.5, 0.52, 0.54]


def write_run(folder, resistance=(3.9, 4.0, 4.2), drive=(1.46, 1.45, 1.44), input=(2e-13, 2.1e-13, 2.2e-13),
              plate=(4.9e-12, 4.9e-12, 5.0e-12), gate_levels=None):
    """A switch run as the deck's echo lines write it."""
    gate_levels = LEVELS if gate_levels is None else gate_levels
    rows = ["v(level) resistance"] + [f"{v} {r}" for v, r in zip(LEVELS, resistance)]
    (folder / "switch.txt").write_text("\n".join(rows) + "\n")
    rows = ["v(level) drive"] + [f"{v} {d}" for v, d in zip(gate_levels, drive)]
    (folder / "gate.txt").write_text("\n".join(rows) + "\n")
    rows = ["swept input plate"] + [f"{v} {a:.5E} {b:.5E}" for v, a, b in zip(LEVELS, input, plate)]
    (folder / "capacitance.txt").write_text("\n".join(rows) + "\n")


def test_run_is_read_as_written(tmp_path):
    write_run(tmp_path)
    switch = bench.read_switch(tmp_path)
    wires = bench.subcircuit(deck.WIRES.read_text(), "censettle_wires")
    assert switch.level == pytest.approx(LEVELS)
    assert switch.resistance == pytest.approx([3.9, 4.0, 4.2])
    assert switch.change == pytest.approx(0.3)
    assert switch.input == pytest.approx(np.array([2e-13, 2.1e-13, 2.2e-13]) + bench.wire_capacitance(wires, "vin"))
    assert switch.plate == pytest.approx(np.array([4.9e-12, 4.9e-12, 5.0e-12]) + bench.wire_capacitance(wires, "b"))
    assert bench.read_gate_drive(tmp_path, switch) == pytest.approx([1.46, 1.45, 1.44])


def test_drive_keeps_its_order(tmp_path):
    write_run(tmp_path, drive=(1.40, 1.47, 1.43))
    drive = bench.read_gate_drive(tmp_path, bench.read_switch(tmp_path))
    assert drive.min() == pytest.approx(1.40) and drive.max() == pytest.approx(1.47)
    write_run(tmp_path, drive=(1.47, 1.40, 1.43))
    drive = bench.read_gate_drive(tmp_path, bench.read_switch(tmp_path))
    assert drive[0] == pytest.approx(1.47) and drive[1] == pytest.approx(1.40)


def test_gate_at_other_levels_fails(tmp_path):
    write_run(tmp_path, gate_levels=[0.5, 0.53, 0.54])
    with pytest.raises(ValueError):
        bench.read_gate_drive(tmp_path, bench.read_switch(tmp_path))


@pytest.mark.parametrize("drive", [(1.46, -0.2, 1.44), (1.46, 0.0, 1.44)])
def test_gate_below_the_level_fails(tmp_path, drive):
    write_run(tmp_path, drive=drive)
    with pytest.raises(ValueError):
        bench.read_gate_drive(tmp_path, bench.read_switch(tmp_path))


def test_missing_or_garbled_gate_fails(tmp_path):
    write_run(tmp_path)
    switch = bench.read_switch(tmp_path)
    (tmp_path / "gate.txt").write_text("v(level) drive\n0.5 1.46\n0.52 nan\n0.54 1.44\n")
    with pytest.raises(ValueError):
        bench.read_gate_drive(tmp_path, switch)
    (tmp_path / "gate.txt").write_text("v(level) drive\n0.5 1.46\n0.52 1.45\n")
    with pytest.raises(ValueError):
        bench.read_gate_drive(tmp_path, switch)
    (tmp_path / "gate.txt").unlink()
    with pytest.raises(ValueError):
        bench.read_gate_drive(tmp_path, switch)


@pytest.mark.parametrize("resistance, plate", [((3.9, -4.0, 4.2), (4.9e-12,) * 3),
                                               ((3.9, 4.0, 4.2), (4.9e-12, -4.9e-12, 5.0e-12))])
def test_run_with_a_negative_figure_fails(tmp_path, resistance, plate):
    # a swapped probe or step gives negative figures, which the sweep refuses
    write_run(tmp_path, resistance=resistance, plate=plate)
    with pytest.raises(ValueError):
        bench.read_switch(tmp_path)


def test_deck_writes_what_the_reader_takes():
    text = bench.SWITCH_DECK.read_text()
    assert "echo v(level) resistance > switch.txt" in text
    assert "echo v(level) drive > gate.txt" in text
    assert "echo swept input plate > capacitance.txt" in text
    levels = text.split("foreach dc_level", 1)[1].splitlines()[0].split()
    assert float(levels[0]) == pytest.approx(0.5) and float(levels[-1]) == pytest.approx(1.3)
    assert np.all(np.diff([float(level) for level in levels]) > 0)
