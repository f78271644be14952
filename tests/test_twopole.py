import math

import numpy as np
import pytest

from censettle import model, solver
from censettle.benches import model as model_bench
from censettle.benches import twopole
from censettle.benches.step import StepRun
from censettle.trim import Response

AREA, PERIMETER, GROWTH = 2e-15, 0.2e-15, 0.3     # F/um2, F/um, um a side


def plate(side):
    grown = side + GROWTH
    return AREA * grown ** 2 + PERIMETER * 4 * grown


def plate_fit():
    return np.polyfit(twopole.PLATE_SIDES, [plate(side) for side in twopole.PLATE_SIDES], 2)


# PASSIVES


def test_resistor_length_in_either_order():
    short, long = (4.0, 200 + 250 * 4.0), (12.0, 200 + 250 * 12.0)
    assert twopole.resistor_length(2200, short, long) == pytest.approx(8.0)
    assert twopole.resistor_length(2200, long, short) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        twopole.resistor_length(150, short, long)
    with pytest.raises(ValueError):
        twopole.resistor_length(2200, short, (20.0, 100.0))
    with pytest.raises(ValueError):
        twopole.resistor_length(2200, long, (12.0, 3300.0))


def test_plate_side_inverts_the_fitted_plate():
    assert twopole.plate_side(plate(22.5), plate_fit()) == pytest.approx(22.5, abs=1e-6)
    # 2 g^2 + 0.8 g = 1200 (fF, um); the area term alone would give 0.2 um more
    grown = (-0.4 + math.sqrt(0.16 + 2400)) / 2
    assert twopole.plate_side(1.2e-12, plate_fit()) == pytest.approx(grown - GROWTH, abs=1e-6)
    with pytest.raises(ValueError):
        twopole.plate_side(plate(40.0), plate_fit())
    with pytest.raises(ValueError):
        twopole.plate_side(-1e-12, plate_fit())


def test_drawn_sizing_splits_cc_into_plates():
    passives = twopole.Passives(((4.0, 1200.0), (12.0, 3040.0)), plate_fit())
    drawn = twopole.draw("cc5p", 500.0, 5e-12, passives)
    assert drawn.plates == 4
    assert drawn.plates * plate(drawn.side) == pytest.approx(5e-12, rel=1e-9)
    assert twopole.RZ_UNITS == 4
    assert drawn.length == pytest.approx(4.0 + (2000 - 1200) / 230)


def calibration_text(**changes):
    values = {"r0_ohm": 1199.1, "r1_ohm": 3041.6, "c0_f": plate(12.0), "c1_f": plate(20.0),
              "c2_f": plate(28.0)}
    values.update(changes)
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items() if value is not None)


def test_calibration_is_read(tmp_path):
    path = tmp_path / "calibration.txt"
    path.write_text(calibration_text())
    passives = twopole.read_calibration(path)
    assert passives.resistor == ((4.0, pytest.approx(1199.1)), (12.0, pytest.approx(3041.6)))
    assert np.polyval(passives.plate, 17.0) == pytest.approx(plate(17.0), rel=1e-9)


@pytest.mark.parametrize("changes", [{"c1_f": None}, {"r0_ohm": -1199.1}, {"c2_f": plate(10.0)},
                                     {"r1_ohm": "nan"}])
def test_garbled_calibration_fails(tmp_path, changes):
    path = tmp_path / "calibration.txt"
    text = calibration_text(**{name: value for name, value in changes.items() if value != "nan"})
    if "nan" in changes.values():
        text = text.replace("3.0416000000e+03", "nan")
    path.write_text(text)
    with pytest.raises(ValueError):
        twopole.read_calibration(path)


def test_calibration_deck_probes_every_part():
    text = twopole.calibration_deck("/kit/header.spice")
    assert text.startswith("censettle two-pole")
    assert text.count("sky130_fd_pr__res_high_po w=1.41") == len(twopole.RESISTOR_LENGTHS)
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == len(twopole.PLATE_SIDES)
    assert "print r0_ohm r1_ohm c0_f c1_f c2_f > calibration.txt" in text


# TOP LEVEL


def test_variant_top_replaces_rtrim_and_ccomp():
    drawn = twopole.Drawn("cc6p", 480.0, 6e-12, 7.25, 4, 24.5)
    text = twopole.variant_top(drawn)
    assert "rtrim" not in text and "ccomp" not in text
    assert text.count("xrz") == twopole.RZ_UNITS
    assert "xrz3 n1 nz vss sky130_fd_pr__res_high_po w=1.41 l=7.250" in text
    assert "xcc3 nz vout sky130_fd_pr__cap_mim_m3_1 w=24.500 l=24.500" in text
    assert "xcc4" not in text
    assert "xota vcm x vout n1 vbp5 vbp7 vdd vss ota" in text


def test_variant_top_without_rtrim_fails():
    drawn = twopole.Drawn("cc6p", 480.0, 6e-12, 7.25, 4, 24.5)
    text = twopole.deck.TOP.read_text().replace("xrtrim", "xrtrim_a")
    with pytest.raises(ValueError):
        twopole.variant_top(drawn, text)


# AMPLIFIER


def amplifier(**changes):
    values = dict(gm1=1.3e-3, r1=400e3, c1=0.45e-12, gm2=2.7e-3, r2=60e3, c2=0.35e-12, rz=641.0,
                  cc=7.97e-12, beta=0.93, load=1.6e-12)
    values.update(changes)
    return model.Amplifier(**values)


def test_loop_amplifier_carries_the_load():
    loop = model_bench.solver_loop(amplifier())
    assert loop.c_load == pytest.approx(1.6e-12)
    assert loop.c2 == pytest.approx(0.35e-12)
    assert loop.gm2 == pytest.approx(2.7e-3)
    assert loop.beta == pytest.approx(0.93)
    # the zero sits on the output pole, (gm2 + G2) / (C2 + load)
    rz = solver.cancelling_rz(loop, 5e-12)
    assert 1 / (5e-12 * (rz - 1 / 2.7e-3)) == pytest.approx((2.7e-3 + 1 / 60e3) / 1.95e-12)


# READING


def response(points, count=6001):
    time = np.linspace(0, 60e-9, count)
    voltage = np.interp(time, *zip(*points))
    return Response(time, voltage, 1.3, 10e-9, 55e-9)


def test_figures_give_settling_and_both_extrema_with_their_signs():
    up = response([(0, 0.5), (10e-9, 0.5), (20e-9, 1.3020), (30e-9, 1.2990), (40e-9, 1.3), (60e-9, 1.3)])
    run = StepRun(held=[], responses={"up": up}, settling={"up": 26.5e-9}, margin={})
    settling, extrema = twopole.figures(run)
    assert settling == pytest.approx(26.5e-9)
    assert extrema == [pytest.approx(2.0e-3, abs=1e-6), pytest.approx(-1.0e-3, abs=1e-6)]


def test_extrema_wait_for_the_slew():
    # a charge-sharing kick at the hold start, then a slew that jumps the band between two samples
    up = response([(0, 0.5), (10e-9, 0.5), (10.3e-9, 0.45), (10.6e-9, 0.52), (19.9e-9, 1.2950),
                   (20e-9, 1.3050), (22e-9, 1.3400), (30e-9, 1.2960), (40e-9, 1.3), (60e-9, 1.3)], count=601)
    run = StepRun(held=[], responses={"up": up}, settling={"up": 36e-9}, margin={})
    assert twopole.figures(run)[1] == [pytest.approx(40e-3, abs=1e-6), pytest.approx(-4e-3, abs=1e-6)]


def test_monotonic_step_has_no_extrema():
    up = response([(0, 0.5), (10e-9, 0.5), (30e-9, 1.3), (60e-9, 1.3)])
    run = StepRun(held=[], responses={"up": up}, settling={"up": 20e-9}, margin={})
    assert twopole.figures(run)[1] == []


def test_best_in_either_order():
    assert twopole.best({"cc5p": 20e-9, "cc6p": 18e-9}) == "cc6p"
    assert twopole.best({"cc6p": 18e-9, "cc5p": 20e-9}) == "cc6p"
    assert twopole.best({"cc4p": math.inf, "cc7p": 25e-9}) == "cc7p"
    with pytest.raises(ValueError):
        twopole.best({"cc4p": math.inf})
    with pytest.raises(ValueError):
        twopole.best({})
