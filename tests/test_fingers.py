"""Finger merge of an extracted netlist"""

import pytest

from fvcpll import fingers

HEAD = "* cell\n.subckt cell a b c\n"
FINGER = "X{n} {d} g {s} vss sg13_lv_nmos ad={ad}p pd={pd}u as={as_}p ps={ps}u w=10u l=1u pre_layout=0\n"


def test_parallel_fingers_become_one_device_either_way_round():
    text = (HEAD + FINGER.format(n=0, d="a", s="b", ad=1, pd=2, as_=3, ps=4)
            + FINGER.format(n=1, d="b", s="a", ad=5, pd=6, as_=7, ps=8)
            + "C0 a vss 1e-15\n.ends\n")
    merged, before, after = fingers.merge(text)
    assert (before, after) == (2, 1)
    device = [line for line in merged.splitlines() if line.startswith("X")]
    assert device == ["X0 a g b vss sg13_lv_nmos ad=8p pd=10u as=8p ps=10u w=20u l=1u pre_layout=0 ng=2"]
    assert "C0 a vss 1e-15" in merged


def test_fingers_on_other_nets_or_sizes_stay_apart():
    text = (HEAD + FINGER.format(n=0, d="a", s="b", ad=1, pd=2, as_=3, ps=4)
            + FINGER.format(n=1, d="a", s="c", ad=1, pd=2, as_=3, ps=4)
            + FINGER.format(n=2, d="a", s="b", ad=1, pd=2, as_=3, ps=4).replace("l=1u", "l=2u"))
    _, before, after = fingers.merge(text)
    assert (before, after) == (3, 3)


def test_finger_without_its_sizes_fails():
    text = HEAD + "X0 a g b vss sg13_lv_nmos w=10u l=1u\n"
    with pytest.raises(fingers.FingerError):
        fingers.merge(text)


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(HEAD + "C0 a vss 1e-15\n.ends\n")
    assert fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
