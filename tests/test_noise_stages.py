import pytest

from censettle.benches.noise import read_terms, source_name, stage_of


@pytest.mark.parametrize("name, stage", [
    (".m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8", "second_stage"),
    ("_r.xdut.xota.xrs6_2.rbody", "second_stage"),
    (".m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt", "first_stage"),
    ("_r.xdut.xota.xr3.rbody", "first_stage"),
    # extracted and merged devices carry their nets in their names
    (".m.xdut.xota.xs6_n1_vout_3.msky130_fd_pr__nfet_01v8", "second_stage"),
    (".m.xdut.xota.xvdd_vbp_vout_5.msky130_fd_pr__pfet_01v8", "second_stage"),
    ("_r.xdut.xota.xs6_vss_vss_9.rbody", "second_stage"),
    (".m.xdut.xota.xn1_vinp_tail_1.msky130_fd_pr__pfet_01v8_lvt", "first_stage"),
    ("_r.xdut.xota.xs3_vss_vss_17.rbody", "first_stage"),
    (".m.xdut.xota.xn1_d2_s4_6.msky130_fd_pr__nfet_01v8_lvt", "first_stage"),
    ("_r.xdut.xbias.xfilter.rbody", "bias"),
    ("_rvcm", "sources"),
])
def test_stage_of_schematic_and_extracted_names(name, stage):
    assert stage_of(source_name(name)) == stage


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        stage_of(source_name(".m.xdut.xnothing.xm1.msky130_fd_pr__nfet_01v8"))


# TERMS AGAINST THE TOTAL


def write_terms(path, total, terms):
    lines = [f"onoise_total = {total:.10e}"] + [f"onoise_total{name} = {value:.10e}" for name, value in terms]
    path.write_text("\n".join(lines) + "\n")


def test_terms_add_to_the_total(tmp_path):
    m6 = ".m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8"
    write_terms(tmp_path / "t.txt", 50e-6, [(m6, 30e-6), (m6 + ".id", 29e-6), (m6 + ".1overf", 5e-6),
                                           ("_rvcm", 40e-6), ("_rvcm_thermal", 40e-6)])
    total, terms = read_terms(tmp_path / "t.txt")
    assert total == pytest.approx(50e-6)
    assert terms == pytest.approx({"xdut.xota.xm6": 30e-6, "rvcm": 40e-6})


@pytest.mark.parametrize("terms", [[("_rvcm", 25e-6)], [("_rvcm", 40e-6), ("_rinput", 40e-6)]])
def test_terms_short_of_or_over_the_total_fail(tmp_path, terms):
    write_terms(tmp_path / "t.txt", 50e-6, terms)
    with pytest.raises(ValueError):
        read_terms(tmp_path / "t.txt")


def test_missing_or_garbled_terms_fail(tmp_path):
    with pytest.raises(ValueError):
        read_terms(tmp_path / "none.txt")
    (tmp_path / "t.txt").write_text("onoise_total_rvcm = 1e-6\n")
    with pytest.raises(ValueError):
        read_terms(tmp_path / "t.txt")
    (tmp_path / "t.txt").write_text("onoise_total = 1e-6\nonoise_total_rvcm = nan\n")
    with pytest.raises(ValueError):
        read_terms(tmp_path / "t.txt")
