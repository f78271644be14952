import pytest

from censettle.benches import inl


def test_inl_deck_takes_the_frozen_code(tmp_path):
    text = inl.inl_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 4, root=tmp_path)
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert ".param code=4" in lines
    assert ".param code=8" not in lines
    assert "$ROOT" not in text


def test_inl_deck_without_its_code_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "inl.sp"
    deck.write_text("title\n.param code=9\n.end\n")
    monkeypatch.setattr(inl, "INL_DECK", deck)
    with pytest.raises(ValueError):
        inl.inl_deck("h", "n", 4)
