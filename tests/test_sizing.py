"""Sizing tables against direct operating points"""

import math
import re

import pytest

from fvcpll import bench
from sizing import tables

LENGTH = 1e-6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("sizing")
    print(f"building small typ tables in {path}", flush=True)
    tables.build("typ", folder=path, lengths=(0.5e-6, LENGTH), fingers=(1e-6, 10e-6), step=0.01,
                 widths=(1e-6,))
    return path


def direct(device, vgs, folder, width=1e-6, fingers=1, vds=None):
    """Drain current and gate capacitance of one sized device, from its own run."""
    vdd = bench.CORNERS["typ"]["vdd"]
    vds = vdd / 2 if vds is None else vds
    line = tables.mos_line("xm", device, "d", "g", "s", "s", width, LENGTH, fingers)
    pmos = device == "pmos"
    deck = "\n".join([
        "Direct operating point",
        bench.header("typ"),
        f"vs s 0 {vdd if pmos else 0}",
        f"vd d 0 {vdd - vds if pmos else vds}",
        f"vg s g dc {vgs} ac 1" if pmos else f"vg g s dc {vgs} ac 1",
        line,
        ".control", "op", "print abs(i(vd))", "ac lin 1 1e6 1e6",
        "print abs(imag(i(vg))) / (2 * pi * 1e6)", ".endc", ".end",
    ]) + "\n"
    log = tables.run_deck(deck, folder / "direct")
    current = re.search(r"^abs\(i\(vd\)\) = (\S+)$", log, re.MULTILINE)
    capacitance = re.search(r"^abs\(imag\(i\(vg\)\)\).* = (\S+)$", log, re.MULTILINE)
    assert current and capacitance, "direct run printed no current or no gate capacitance"
    return float(current.group(1)), float(capacitance.group(1))


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("finger", (1e-6, 10e-6))
def test_density_matches_sized_device(folder, device, finger):
    point = tables.lookup(device, LENGTH, "typ", gm_id=10, finger=finger, folder=folder)
    fingers = round(10e-6 / finger)
    current, _ = direct(device, point["vgs"], folder, 10e-6, fingers)
    predicted = point["id_per_um"] * 10
    print(f"{device} 10 um / 1 um in {fingers} fingers at V_GS = {point['vgs']:.4f} V: "
          f"{current * 1e6:.3f} uA, table {predicted * 1e6:.3f} uA")
    assert current == pytest.approx(predicted, rel=0.03)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_density_at_low_drain_voltage(folder, device):
    point = tables.lookup(device, LENGTH, "typ", gm_id=10, vds=0.3, folder=folder)
    current, _ = direct(device, point["vgs"], folder, 10e-6, 10, vds=0.3)
    print(f"{device} at V_DS = 0.3 V: {current * 1e6:.3f} uA, table {point['id_per_um'] * 10e6:.3f} uA")
    assert current == pytest.approx(point["id_per_um"] * 10, rel=0.03)
    gains = [tables.lookup(device, LENGTH, "typ", gm_id=10, vds=v, folder=folder)["gm_gds"]
             for v in (0.15, 0.2, 0.3, 0.45, 0.6)]
    assert all(b > a for a, b in zip(gains, gains[1:])), "gm/gds does not rise with V_DS"


@pytest.mark.parametrize("device", tables.DEVICES)
def test_small_signal_matches_differences(folder, device):
    point = tables.lookup(device, LENGTH, "typ", gm_id=10, folder=folder)
    vgs, vds = point["vgs"], bench.CORNERS["typ"]["vdd"] / 2
    current, cgg = direct(device, vgs, folder)

    # differences over 2 mV of V_GS and 20 mV of V_DS
    gm = (direct(device, vgs + 1e-3, folder)[0] - direct(device, vgs - 1e-3, folder)[0]) / 2e-3
    gds = (direct(device, vgs, folder, vds=vds + 0.01)[0] - direct(device, vgs, folder, vds=vds - 0.01)[0]) / 0.02
    ft = gm / (2 * math.pi * cgg)
    print(f"{device}: gm/ID {gm / current:.3f} (table {point['gm_id']:.3f}), "
          f"gm/gds {gm / gds:.1f} (table {point['gm_gds']:.1f}), "
          f"fT {ft / 1e9:.3f} GHz (table {point['ft'] / 1e9:.3f})")
    assert gm / current == pytest.approx(point["gm_id"], rel=0.03)
    assert gm / gds == pytest.approx(point["gm_gds"], rel=0.03)
    assert ft == pytest.approx(point["ft"], rel=0.03)


def test_gm_id_below_thermal_limit(folder):
    limit = CHARGE / (BOLTZMANN * (27 + 273.15))
    highest = max(r["gm_id"] for r in tables.mos_rows("typ", folder))
    print(f"highest gm/ID {highest:.2f} 1/V, limit {limit:.2f} 1/V")
    assert 0 < highest < limit


@pytest.mark.parametrize("device", tables.DEVICES)
def test_lookup_monotonic(folder, device):
    points = [tables.lookup(device, LENGTH, "typ", gm_id=g, folder=folder) for g in range(4, 22, 2)]
    for name in ("vgs", "id_density", "ft"):
        values = [p[name] for p in points]
        assert all(b < a for a, b in zip(values, values[1:])), f"{name} does not fall as gm/ID rises"
    currents = [tables.lookup(device, LENGTH, "typ", vgs=v, folder=folder)["id_per_um"]
                for v in (0.2, 0.4, 0.6, 0.8, 1.0)]
    assert all(b > a for a, b in zip(currents, currents[1:])), "current does not rise with V_GS"


def test_interpolation_between_lengths(folder):
    short = tables.lookup("nmos", 0.5e-6, "typ", gm_id=12, folder=folder)
    long = tables.lookup("nmos", LENGTH, "typ", gm_id=12, folder=folder)
    middle = tables.lookup("nmos", 0.7e-6, "typ", gm_id=12, folder=folder)
    assert min(short["gm_gds"], long["gm_gds"]) <= middle["gm_gds"] <= max(short["gm_gds"], long["gm_gds"])
    with pytest.raises(tables.TableError):
        tables.lookup("nmos", 3e-6, "typ", gm_id=12, folder=folder)
    with pytest.raises(tables.TableError):
        tables.lookup("nmos", LENGTH, "typ", gm_id=60, folder=folder)


def test_inverter_delay(folder):
    fo1 = tables.inverter_delay(1e-6, 1, "typ", folder)
    fo4 = tables.inverter_delay(1e-6, 4, "typ", folder)
    print(f"FO1 {fo1 * 1e12:.1f} ps, FO4 {fo4 * 1e12:.1f} ps")
    assert 0 < fo1 < fo4 < 6 * fo1


def test_missing_table(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.lookup("nmos", LENGTH, "typ", gm_id=10, folder=tmp_path)
    with pytest.raises(tables.TableError, match="no table"):
        tables.inverter_delay(1e-6, 4, "typ", tmp_path)


def test_garbled_table(folder, tmp_path):
    good = tables.mos_path("typ", folder).read_text().splitlines()

    # swap the header
    tables.mos_path("typ", tmp_path).write_text("\n".join(["a,b,c"] + good[1:]) + "\n")
    with pytest.raises(tables.TableError, match="header"):
        tables.lookup("nmos", LENGTH, "typ", gm_id=10, folder=tmp_path)

    # spoil one number
    cells = good[5].split(",")
    cells[4] = "0.4x"
    tables.mos_path("typ", tmp_path).write_text("\n".join(good[:5] + [",".join(cells)] + good[6:]) + "\n")
    with pytest.raises(tables.TableError, match="unreadable"):
        tables.lookup("nmos", LENGTH, "typ", gm_id=10, folder=tmp_path)

    # cut the file short
    tables.mos_path("typ", tmp_path).write_text("\n".join(good[:4]) + "\n")
    with pytest.raises(tables.TableError):
        tables.lookup("nmos", LENGTH, "typ", gm_id=10, folder=tmp_path)

    # leave a value that is not finite
    cells = good[5].split(",")
    cells[-1] = "nan"
    tables.mos_path("typ", tmp_path).write_text("\n".join(good[:5] + [",".join(cells)] + good[6:]) + "\n")
    with pytest.raises(tables.TableError, match="finite"):
        tables.lookup("nmos", LENGTH, "typ", gm_id=10, folder=tmp_path)


def test_corner_tables_differ(tmp_path):
    print("sweeping one slow curve", flush=True)
    rows = tables.device_rows("slow", lengths=(LENGTH,), fingers=(1e-6,), step=0.02, folder=tmp_path / "run")
    tables.write_csv(tables.mos_path("slow", tmp_path), tables.MOS_COLUMNS, rows)
    limit = CHARGE / (BOLTZMANN * (125 + 273.15))
    assert max(r["gm_id"] for r in rows) < limit
    assert math.isfinite(tables.lookup("nmos", LENGTH, "slow", gm_id=10, folder=tmp_path)["ft"])
