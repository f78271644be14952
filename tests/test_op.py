import pytest

from censettle.benches import op

LINE = ("out_v = {out}\nx_v = {x}\nvcm_v = 0.6\nn1_v = 0.75\nd2_v = 0.75\ntail_v = 1.2\nvbp5_v = 0.64\nvbp7_v = 0.64\n"
        "m1_vsd = {m1}\nm1_vdsat = 0.08\nm2_vsd = {m2}\nm2_vdsat = 0.08\nm5_vsd = 0.6\nm5_vdsat = 0.15\n"
        "m7_vsd = {m7}\nm7_vdsat = 0.15\nsupply_a = 1.3e-3\ngain = {gain}\n")


def values(tmp_path, name, out=0.9, x=0.601, m1=0.45, m2=0.45, m7=0.9, gain=3200.0):
    path = tmp_path / name
    path.write_text(LINE.format(out=out, x=x, m1=m1, m2=m2, m7=m7, gain=gain))
    return op.read_values(path)


def test_known_operating_point(tmp_path):
    middle = values(tmp_path, "op_0.9")
    high = values(tmp_path, "op_1.3", out=1.3, m7=0.5, gain=2600.0)
    figures = op.figures(middle, high)
    assert figures["m1_headroom_v"] == pytest.approx(0.37)
    assert figures["m5_headroom_v"] == pytest.approx(0.45)
    assert figures["m7_headroom_high_v"] == pytest.approx(0.35)
    assert figures["dc_gain"] == pytest.approx(3200)
    assert figures["dc_gain_high"] == pytest.approx(2600)
    assert figures["supply_ma"] == pytest.approx(1.3)
    assert figures["x_offset_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("m1, m2", [(0.30, 0.45), (0.45, 0.30)])
def test_pair_headroom_is_the_worse_side_in_either_order(tmp_path, m1, m2):
    middle = values(tmp_path, "op_0.9", m1=m1, m2=m2)
    high = values(tmp_path, "op_1.3", out=1.3)
    assert op.figures(middle, high)["m1_headroom_v"] == pytest.approx(0.22)


def test_railed_loop_reports_its_offset_and_no_gain(tmp_path):
    # inputs swapped: X far below vcm and the output on the rail, the probe reads ~1e-4
    middle = values(tmp_path, "op_0.9", out=0.059, x=-0.138, gain=7.3e-5)
    high = values(tmp_path, "op_1.3", out=0.059, x=-0.138, gain=6.1e-5)
    figures = op.figures(middle, high)
    assert figures["x_offset_mv"] == pytest.approx(-738)
    assert figures["out_offset_mv"] == pytest.approx(-841)
    assert figures["dc_gain"] < 2000


def test_no_gain_fails(tmp_path):
    middle = values(tmp_path, "op_0.9", gain=0.0)
    high = values(tmp_path, "op_1.3", out=1.3)
    with pytest.raises(ValueError):
        op.figures(middle, high)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        op.read_values(tmp_path / "none")
    path = tmp_path / "short"
    path.write_text("out_v = 0.9\n")
    with pytest.raises(ValueError):
        op.read_values(path)
    path.write_text(LINE.format(out="0.9", x="0.6", m1="0.4", m2="abc", m7="0.9", gain="3000"))
    with pytest.raises(ValueError):
        op.read_values(path)
    path.write_text(LINE.format(out="0.9", x="0.6", m1="0.4", m2="0.4", m7="0.9", gain="3000") + "gain = 1\n")
    with pytest.raises(ValueError):
        op.read_values(path)
