"""Bench runner's include handling"""

import pytest

from fvcpll import bench


def write_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include " + str(bench.ROOT / "blocks" / "vco.sp") + "\n"
                    ".include " + str(bench.ROOT / "blocks" / "bias.sp") + "\n")
    return deck


def included(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


def test_schematic_is_kept_without_extraction(tmp_path):
    deck = write_deck(tmp_path)
    paths = included(bench.resolve_includes(deck, deck.read_text()))
    assert paths == [str(bench.ROOT / "blocks" / "vco.sp"), str(bench.ROOT / "blocks" / "bias.sp")]


def test_extracted_block_replaces_its_schematic_only(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path)
    (tmp_path / "vco.merged.spice").write_text(".subckt vco\n.ends\n")
    deck = write_deck(tmp_path)
    paths = included(bench.resolve_includes(deck, deck.read_text(), extracted=("vco",)))
    assert paths == [str(tmp_path / "vco.merged.spice"), str(bench.ROOT / "blocks" / "bias.sp")]


def test_missing_extraction_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path / "none")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    deck = tmp_path / "deck.sp"
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "vco.sp").write_text(".subckt vco\n.ends\n")
    deck.write_text("title\n.include blocks/vco.sp\n")
    with pytest.raises(SystemExit):
        bench.resolve_includes(deck, deck.read_text(), extracted=("vco",))
