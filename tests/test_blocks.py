"""Rules every block netlist keeps"""

from pathlib import Path

import pytest

from fvcpll import netlist

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = sorted((ROOT / "blocks").glob("*.sp"))
MAX_FINGER = 10e-6


def own_cells():
    names = set()
    for path in BLOCKS:
        for _, text in netlist.logical_lines(path):
            if text.lower().startswith(".subckt"):
                names.add(text.split()[1].lower())
    return names


def test_blocks_exist():
    assert BLOCKS, "blocks/ holds no netlist"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_finger_width(path):
    for number, cell, params, _ in netlist.instances(path):
        if cell.lower() not in netlist.MOS:
            continue
        width = netlist.value(params["w"])
        fingers = int(netlist.value(params.get("ng", "1")))
        assert width / fingers <= MAX_FINGER * (1 + 1e-9), \
            f"{path.name}:{number}: finger of {width / fingers * 1e6:.2f} um"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_junction_areas(path):
    for number, cell, params, _ in netlist.instances(path):
        if cell.lower() in netlist.MOS:
            missing = [k for k in ("ad", "as", "pd", "ps") if k not in params]
            assert not missing, f"{path.name}:{number}: no {', '.join(missing)}"
            assert netlist.value(params["ad"]) > 0 and netlist.value(params["pd"]) > 0


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_devices_are_the_kits_or_own(path):
    own = own_cells()
    for number, cell, params, _ in netlist.instances(path):
        name = cell.lower()
        assert name in netlist.MOS + netlist.PASSIVE or name in own, \
            f"{path.name}:{number}: {cell} is neither a kit device nor a project cell"
        if name in own:
            assert "m" not in params, f"{path.name}:{number}: m= on a project cell"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_no_ideal_elements(path):
    for number, text in netlist.logical_lines(path):
        head = text[0].lower()
        assert head in "xc.", f"{path.name}:{number}: element '{text.split()[0]}' in a block"
        if head == ".":
            assert text.split()[0].lower() in (".subckt", ".ends", ".param"), \
                f"{path.name}:{number}: {text.split()[0]} in a block"


def test_finger_rule_catches_wide_finger(tmp_path):
    deck = tmp_path / "wide.sp"
    deck.write_text(".subckt wide vdd vss a y\n"
                    "xm1 y a vdd vdd sg13_lv_pmos w=80u l=0.13u ng=1 ad=1p as=1p pd=1u ps=1u\n"
                    ".ends\n")
    (number, cell, params, _), = netlist.instances(deck)
    assert netlist.value(params["w"]) / int(netlist.value(params["ng"])) > MAX_FINGER


def test_value_suffixes():
    assert netlist.value("10u") == pytest.approx(10e-6)
    assert netlist.value("2.5meg") == pytest.approx(2.5e6)
    assert netlist.value("0.13um") == pytest.approx(0.13e-6)
    with pytest.raises(netlist.NetlistError):
        netlist.value("{w*2}")
