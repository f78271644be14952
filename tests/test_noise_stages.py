import pytest

from censettle.benches.noise import source_name, stage_of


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
