import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge", Path(__file__).parents[1] / "layout/merge.py")
merge_module = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_module)
merge = merge_module.merge

CELL = """* pair, extracted
.subckt pair a b t n p vdd
X0 t a n vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=10 as=3 ps=12 w=15 l=0.8
X1 n a t vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=12 as=2 ps=10 w=15 l=0.8
X2 t a n vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=10 as=2 ps=10 w=15 l=0.8
X3 t b p vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=10 as=2 ps=10 w=15 l=0.8
X4 t a n vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=10 as=2 ps=10 w=15 l=1
X5 n vdd vdd sky130_fd_pr__res_high_po_5p73 l=12
C0 n t 4.5f
.ends pair
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X") and "fet" in line]


def test_parallel_fingers_in_either_order_become_one_device():
    merged = devices(merge(CELL.splitlines(keepends=True)))
    first = [fields for fields in merged if fields[2] == "a" and "l=0.8" in fields][0]
    params = dict(field.split("=") for field in first[6:])
    assert params["nf"] == "3"
    assert float(params["w"]) == pytest.approx(45)
    # drain and source areas follow the nets, so the reversed finger adds its as to ad
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(14)
    assert {float(params["ad"]), float(params["as"])} == {6.0, 8.0}


def test_other_gate_or_length_stays_apart():
    merged = devices(merge(CELL.splitlines(keepends=True)))
    assert len(merged) == 3
    assert sum(fields[2] == "b" for fields in merged) == 1
    assert sum("l=1" in fields for fields in merged) == 1


def test_resistors_and_capacitors_are_kept():
    text = "".join(merge(CELL.splitlines(keepends=True)))
    assert "n vdd vdd sky130_fd_pr__res_high_po_5p73 l=12" in text
    assert "Xn_vdd_vdd_3 " in text
    assert "C0 n t 4.5f" in text
    assert text.rstrip().endswith(".ends pair")


def test_merged_names_carry_the_nets():
    names = [fields[0] for fields in devices(merge(CELL.splitlines(keepends=True)))]
    assert names == ["Xn_a_t_0", "Xp_b_t_1", "Xn_a_t_2"]


def test_spice_suffixes():
    assert merge_module.spice_number("3.27032k") == pytest.approx(3270.32)
    assert merge_module.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert merge_module.spice_number("2.5u") == pytest.approx(2.5e-6)


@pytest.mark.parametrize("text", [
    CELL.replace(".ends pair\n", ""),
    CELL.replace("w=15 l=0.8\nX1", "w=1x5 l=0.8\nX1"),
    CELL.replace("ad=2 pd=10 as=2 ps=10 w=15 l=1", "ad=2 pd=10 as=2 ps=10 w=15 l=1 nf=2"),
    CELL.replace("ad=2 pd=10 as=2 ps=10 w=15 l=1", "ad=2 pd=10 as=2 ps=10 l=1"),
    CELL.replace("ad=2 pd=10 as=2 ps=10 w=15 l=1", "ad=2 pd=10 as=2 ps=10 w=15 l=1 sa=0.3"),
])
def test_garbled_extraction_fails(text):
    with pytest.raises(ValueError):
        merge(text.splitlines(keepends=True))
