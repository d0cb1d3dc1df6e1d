"""Sizing tables"""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from fvcpll import bench, measure

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sizing"

DEVICES = ("nmos", "pmos")
LENGTHS = (0.13e-6, 0.26e-6, 0.5e-6, 1e-6, 2e-6, 3e-6)
FINGERS = (0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6)
STEP = 0.005
DRAIN_VOLTAGES = (0.15, 0.3, 0.9)
INVERTER_WIDTHS = (0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6)
INVERTER_RATIO = 2.0
INVERTER_LENGTH = 0.13e-6
FANOUTS = (1, 4)
MAX_FINGER = 10e-6
SOURCE_RESISTANCE = 50.0
EDGE = 30e-12
HALF_PERIOD = 1e-9

MOS_COLUMNS = ("device", "length", "finger", "vds", "vgs", "id", "gm", "gds", "cgg",
               "id_per_um", "id_density", "gm_id", "gm_gds", "ft", "vth")
INVERTER_COLUMNS = ("wn", "wp", "length", "fanout", "tphl", "tplh", "tpd")

# Operating-point probes of the PSP instance inside the kit's wrapper
# (the wrapper sg13_lv_nmos holds "Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp"),
# for example @n.xn3.nsg13_lv_nmos[gm]. PSP's cgg is the intrinsic gate
# capacitance only; the overlaps cgsol and cgdol are added to it, which
# matches the gate charge of a small-signal AC run.
OPVARS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")


class TableError(ValueError):
    pass


def probe(device, instance, name):
    return f"@n.{instance}.nsg13_lv_{device}[{name}]"


def junction(width, fingers):
    """Drain and source areas and perimeters, as the kit computes them."""
    z1, z2 = 0.34e-6, 0.38e-6
    wf = width / fingers
    if fingers % 2:
        area = wf * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (wf * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return dict(ad=area, as_=area, pd=perimeter, ps=perimeter)
    return dict(
        ad=wf * z2 / 2 * fingers,
        as_=wf * (2 * z1 + max(0, (fingers - 2) / 2) * z2),
        pd=(wf + z2) * fingers,
        ps=2 * (wf * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2),
    )


def mos_line(name, device, drain, gate, source, bulk, width, length, fingers=None):
    fingers = fingers or max(1, math.ceil(width / MAX_FINGER - 1e-9))
    j = junction(width, fingers)
    return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{device} w={width:.4g} l={length:.4g} "
            f"ng={fingers} ad={j['ad']:.4g} as={j['as_']:.4g} pd={j['pd']:.4g} ps={j['ps']:.4g}")


def run_deck(text, folder):
    """Run one deck in its own folder with the kit's .spiceinit and one thread."""
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    bench.spiceinit(folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    if proc.returncode != 0 or "Error" in log_text:
        raise TableError(f"ngspice failed; see {folder / 'run.log'}")
    return log_text


# Device sweeps

def drain_voltages(corner, extra=DRAIN_VOLTAGES):
    """Tabled V_DS of a corner: half the corner's supply and the fixed extra values."""
    return tuple(sorted({round(bench.CORNERS[corner]["vdd"] / 2, 6), *extra}))


def sweep_deck(corner, lengths=LENGTHS, fingers=FINGERS, step=STEP, drains=DRAIN_VOLTAGES):
    vdd = bench.CORNERS[corner]["vdd"]
    lines = [f"Sizing sweep of sg13_lv_nmos and sg13_lv_pmos at {corner}", bench.header(corner),
             f"vdd vdd 0 {vdd}", "vgn gn 0 0", "vgp vdd gp 0"]
    for k, vds in enumerate(drain_voltages(corner, drains)):
        lines += [f"vdn{k} dn{k} 0 {vds}", f"vdp{k} dp{k} 0 {vdd - vds:.6g}"]
        for i, length in enumerate(lengths):
            for j, finger in enumerate(fingers):
                lines.append(mos_line(f"xn{i}f{j}d{k}", "nmos", f"dn{k}", "gn", "0", "0", finger, length, 1))
                lines.append(mos_line(f"xp{i}f{j}d{k}", "pmos", f"dp{k}", "gp", "vdd", "vdd", finger, length, 1))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    count = len(drain_voltages(corner, drains))
    for device, source in (("nmos", "vgn"), ("pmos", "vgp")):
        vectors = [probe(device, f"x{device[0]}{i}f{j}d{k}", name) for k in range(count)
                   for i in range(len(lengths)) for j in range(len(fingers)) for name in OPVARS]
        lines.append("save " + " ".join(vectors))
        lines.append(f"dc {source} 0 {vdd} {step}")
        lines.append(f"wrdata {device}.txt " + " ".join(vectors))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Columns of a wrdata file written with a single scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no sweep output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no data")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise TableError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"{path}: rows do not match the header")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def device_rows(corner, lengths=LENGTHS, fingers=FINGERS, step=STEP, folder=None, drains=DRAIN_VOLTAGES):
    """Sweep both devices at every length, finger width and V_DS, one row a bias point."""
    folder = Path(folder) if folder else TABLES / "run" / f"mos_{corner}"
    run_deck(sweep_deck(corner, lengths, fingers, step, drains), folder)
    rows = []
    for device in DEVICES:
        data = read_table(folder / f"{device}.txt")
        vgs = next(v for k, v in data.items() if not k.startswith("@"))
        for k, vds in enumerate(drain_voltages(corner, drains)):
            for i, length in enumerate(lengths):
                for j, finger in enumerate(fingers):
                    try:
                        op = {name: data[probe(device, f"x{device[0]}{i}f{j}d{k}", name)] for name in OPVARS}
                    except KeyError as err:
                        raise TableError(f"sweep output lacks {err}") from None
                    current = np.abs(op["ids"])
                    gm = np.abs(op["gm"])
                    gds = np.abs(op["gds"])
                    cgg = np.abs(op["cgg"]) + np.abs(op["cgsol"]) + np.abs(op["cgdol"])
                    for n in range(len(vgs)):
                        if current[n] <= 0 or gds[n] <= 0 or cgg[n] <= 0:
                            continue
                        rows.append(dict(
                            device=device, length=length, finger=finger, vds=vds, vgs=vgs[n],
                            id=current[n], gm=gm[n], gds=gds[n], cgg=cgg[n],
                            id_per_um=current[n] / (finger * 1e6),
                            id_density=current[n] * length / finger,
                            gm_id=gm[n] / current[n], gm_gds=gm[n] / gds[n],
                            ft=gm[n] / (2 * math.pi * cgg[n]), vth=abs(op["vth"][n])))
    if not rows:
        raise TableError(f"sweep at {corner} gave no bias point")
    return rows


# Inverter delay

def inverter_cell():
    return "\n".join([
        ".subckt sizing_inv a y vdd vss wn=1u wp=2u ngn=1 ngp=1 adn=0 asn=0 pdn=0 psn=0 adp=0 asp=0 pdp=0 psp=0",
        f"xn y a vss vss sg13_lv_nmos w={{wn}} l={INVERTER_LENGTH} ng={{ngn}} ad={{adn}} as={{asn}} pd={{pdn}} ps={{psn}} $ swept size",
        f"xp y a vdd vdd sg13_lv_pmos w={{wp}} l={INVERTER_LENGTH} ng={{ngp}} ad={{adp}} as={{asp}} pd={{pdp}} ps={{psp}} $ fixed ratio to the NMOS",
        ".ends",
    ])


def inverter_params(wn, ratio):
    wp = wn * ratio
    ngn = max(1, math.ceil(wn / MAX_FINGER - 1e-9))
    ngp = max(1, math.ceil(wp / MAX_FINGER - 1e-9))
    jn, jp = junction(wn, ngn), junction(wp, ngp)
    return (f"wn={wn:.4g} wp={wp:.4g} ngn={ngn} ngp={ngp} "
            f"adn={jn['ad']:.4g} asn={jn['as_']:.4g} pdn={jn['pd']:.4g} psn={jn['ps']:.4g} "
            f"adp={jp['ad']:.4g} asp={jp['as_']:.4g} pdp={jp['pd']:.4g} psp={jp['ps']:.4g}")


def inverter_deck(corner, widths=INVERTER_WIDTHS, ratio=INVERTER_RATIO, fanouts=FANOUTS):
    vdd = bench.CORNERS[corner]["vdd"]
    lines = [f"Inverter delay at {corner}", bench.header(corner), inverter_cell(),
             f"vdd vdd 0 {vdd}",
             f"vin src 0 pulse(0 {vdd} {HALF_PERIOD / 2} {EDGE} {EDGE} {HALF_PERIOD - EDGE} {2 * HALF_PERIOD})"]
    nodes = []
    for i, wn in enumerate(widths):
        params = inverter_params(wn, ratio)
        for fanout in fanouts:
            chain = f"c{i}f{fanout}"
            lines.append(f"rs{chain} src {chain}s0 {SOURCE_RESISTANCE}")

            # four stages, each loaded by the next and fanout - 1 copies
            for stage in range(4):
                a, y = f"{chain}s{stage}", f"{chain}s{stage + 1}"
                lines.append(f"x{chain}i{stage} {a} {y} vdd 0 sizing_inv {params}")
                for copy in range(fanout - 1):
                    lines.append(f"x{chain}d{stage}c{copy} {y} {chain}d{stage}c{copy} vdd 0 sizing_inv {params}")
            lines.append(f"x{chain}end {chain}s4 {chain}end vdd 0 sizing_inv {params}")
            nodes.append((wn, fanout, f"{chain}s2", f"{chain}s3"))
    stop = 4 * HALF_PERIOD
    vectors = " ".join(f"v({a}) v({y})" for _, _, a, y in nodes)
    lines += [".control", "option numdgt=8", f"save {vectors}",
              f"tran 1p {stop} 0 1p", f"wrdata delay.txt {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def inverter_rows(corner, widths=INVERTER_WIDTHS, ratio=INVERTER_RATIO, fanouts=FANOUTS, folder=None):
    """FO1 and FO4 delay of the third stage of a chain, each size and fanout."""
    folder = Path(folder) if folder else TABLES / "run" / f"inverter_{corner}"
    text, nodes = inverter_deck(corner, widths, ratio, fanouts)
    run_deck(text, folder)
    names = [n for _, _, a, y in nodes for n in (a, y)]
    try:
        wave = measure.read_wrdata(folder / "delay.txt", names)
    except measure.MeasureError as err:
        raise TableError(str(err)) from None
    half = bench.CORNERS[corner]["vdd"] / 2
    rows = []
    for wn, fanout, a, y in nodes:
        # pair each output edge with the last opposite input edge before it
        t = wave["time"]
        a_rise = measure.crossings(t, wave[a], half, True)
        a_fall = measure.crossings(t, wave[a], half, False)
        y_rise = measure.crossings(t, wave[y], half, True)
        y_fall = measure.crossings(t, wave[y], half, False)
        if min(len(a_rise), len(a_fall), len(y_rise), len(y_fall)) < 1:
            raise TableError(f"no full edge at {a} or {y} ({corner})")
        tphl = next((f - r for f in y_fall for r in a_rise[::-1] if 0 < f - r < HALF_PERIOD), None)
        tplh = next((r - f for r in y_rise for f in a_fall[::-1] if 0 < r - f < HALF_PERIOD), None)
        if tphl is None or tplh is None:
            raise TableError(f"no output edge follows the input at {y} ({corner})")
        rows.append(dict(wn=wn, wp=wn * ratio, length=INVERTER_LENGTH, fanout=fanout,
                         tphl=tphl, tplh=tplh, tpd=(tphl + tplh) / 2))
    return rows


# Files

def write_csv(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6e}" if isinstance(v, float) else v) for k, v in row.items()})


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}; build it with python -m sizing.tables")
    with open(path, newline="") as src:
        reader = csv.DictReader(src)
        if reader.fieldnames is None or tuple(reader.fieldnames) != tuple(columns):
            raise TableError(f"{path}: header is not {','.join(columns)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                rows.append({k: (row[k] if k == "device" else float(row[k])) for k in columns})
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: unreadable row") from None
    if not rows:
        raise TableError(f"{path}: no rows")
    for row in rows:
        if not all(math.isfinite(v) for k, v in row.items() if k != "device"):
            raise TableError(f"{path}: value that is not finite")
    return rows


def mos_path(corner, folder=None):
    return Path(folder or TABLES) / f"mos_{corner}.csv"


def inverter_path(corner, folder=None):
    return Path(folder or TABLES) / f"inverter_{corner}.csv"


def build(corner, folder=None, lengths=LENGTHS, fingers=FINGERS, step=STEP, widths=INVERTER_WIDTHS,
          drains=DRAIN_VOLTAGES):
    folder = Path(folder or TABLES)
    print(f"sweeping devices at {corner}", flush=True)
    rows = device_rows(corner, lengths, fingers, step, folder / "run" / f"mos_{corner}", drains)
    write_csv(mos_path(corner, folder), MOS_COLUMNS, rows)
    print(f"wrote {mos_path(corner, folder)} ({len(rows)} rows)", flush=True)
    if widths:
        print(f"timing inverters at {corner}", flush=True)
        rows = inverter_rows(corner, widths, folder=folder / "run" / f"inverter_{corner}")
        write_csv(inverter_path(corner, folder), INVERTER_COLUMNS, rows)
        print(f"wrote {inverter_path(corner, folder)} ({len(rows)} rows)", flush=True)


# Lookup

_loaded = {}


def mos_rows(corner, folder=None):
    """Rows of one corner's device table, read again whenever the file changes."""
    path = mos_path(corner, folder)
    stamp = (path.stat().st_mtime_ns, path.stat().st_size) if path.is_file() else None
    key = str(path.resolve())
    if key not in _loaded or _loaded[key][0] != stamp:
        _loaded[key] = (stamp, read_csv(path, MOS_COLUMNS))
    return _loaded[key][1]


def curve(device, length, corner="typ", finger=1e-6, vds=None, folder=None):
    """Columns of one tabled device, length, finger width and V_DS, in order of rising V_GS."""
    if device not in DEVICES:
        raise TableError(f"unknown device {device}; known: {', '.join(DEVICES)}")
    vds = bench.CORNERS[corner]["vdd"] / 2 if vds is None else vds
    rows = [r for r in mos_rows(corner, folder) if r["device"] == device
            and abs(r["length"] - length) <= 1e-3 * length and abs(r["finger"] - finger) <= 1e-3 * finger
            and abs(r["vds"] - vds) <= 1e-4]
    if len(rows) < 10:
        raise TableError(f"no {device} curve at L = {length:.3g} m, {finger:.3g} m fingers "
                         f"and V_DS = {vds:.3g} V at {corner}")
    rows.sort(key=lambda r: r["vgs"])
    vgs = np.array([r["vgs"] for r in rows])
    if np.any(np.diff(vgs) <= 0):
        raise TableError(f"{device} at L = {length:.3g} m repeats a V_GS point")
    return {k: np.array([r[k] for r in rows]) for k in MOS_COLUMNS if k != "device"}


def grid(device, corner="typ", folder=None):
    """Tabled lengths, finger widths and V_DS of one device."""
    rows = [r for r in mos_rows(corner, folder) if r["device"] == device]
    return (sorted({r["length"] for r in rows}), sorted({r["finger"] for r in rows}),
            sorted({r["vds"] for r in rows}))


def neighbours(tabled, x, name, logarithmic=True):
    """Tabled values around x with their weights, linear in log x or in x."""
    exact = [v for v in tabled if abs(v - x) <= 1e-3 * abs(x)]
    if exact:
        return [(exact[0], 1.0)]
    if not tabled or not tabled[0] < x < tabled[-1]:
        raise TableError(f"{name} = {x:.3g} lies outside the tabled "
                         + (f"{tabled[0]:.3g} to {tabled[-1]:.3g}" if tabled else "none"))
    upper = next(v for v in tabled if v > x)
    lower = max(v for v in tabled if v < x)
    if logarithmic:
        f = math.log(x / lower) / math.log(upper / lower)
    else:
        f = (x - lower) / (upper - lower)
    return [(lower, 1 - f), (upper, f)]


def point(c, gm_id=None, vgs=None):
    """One bias point of a curve, by gm/ID on its falling branch or by V_GS."""
    if vgs is not None:
        if not c["vgs"][0] <= vgs <= c["vgs"][-1]:
            raise TableError(f"V_GS = {vgs} V lies outside the sweep")
        at = vgs
    else:
        # start above the last rise, since weak inversion can ripple near the peak
        rises = np.nonzero(np.diff(c["gm_id"]) >= 0)[0]
        start = int(rises[-1]) + 1 if rises.size else 0
        branch = c["gm_id"][start:]
        if branch.size < 2 or not branch[-1] <= gm_id <= branch[0]:
            raise TableError(f"gm/ID = {gm_id} lies outside {branch[-1]:.3g} to {branch[0]:.3g} "
                             f"at L = {c['length'][0]:.3g} m")
        at = float(np.interp(-gm_id, -branch, c["vgs"][start:]))
    out = {"vgs": at}
    for k in ("gm_id", "id_density", "id_per_um", "gm_gds", "ft", "vth"):
        if k in ("id_density", "id_per_um"):
            out[k] = float(np.exp(np.interp(at, c["vgs"], np.log(c[k]))))
        else:
            out[k] = float(np.interp(at, c["vgs"], c[k]))
    return out


def lookup(device, length, corner="typ", gm_id=None, vgs=None, finger=1e-6, vds=None, folder=None):
    """Current density, gain, f_T and bias of a device at one gm/ID or one V_GS.

    Returns a dict with vgs (V), gm_id (1/V), id_density (ID per W/L, A),
    id_per_um (A per um of W), gm_gds, ft (Hz) and vth (V). V_DS is half the
    corner's supply unless given. Between tabled points the results are
    interpolated in log L, log W_finger and V_DS (positive figures in log value).
    """
    if (gm_id is None) == (vgs is None):
        raise TableError("give exactly one of gm_id and vgs")
    if corner not in bench.CORNERS:
        raise TableError(f"unknown corner {corner}; known: {', '.join(bench.CORNERS)}")
    vds = bench.CORNERS[corner]["vdd"] / 2 if vds is None else vds
    lengths, fingers, drains = grid(device, corner, folder)
    logged = ("id_density", "id_per_um", "gm_gds", "ft")
    total = {}
    for tabled_length, a in neighbours(lengths, length, "L (m)"):
        for tabled_finger, b in neighbours(fingers, finger, "W_finger (m)"):
            for tabled_vds, c in neighbours(drains, vds, "V_DS (V)", logarithmic=False):
                p = point(curve(device, tabled_length, corner, tabled_finger, tabled_vds, folder), gm_id, vgs)
                for k, v in p.items():
                    total[k] = total.get(k, 0.0) + a * b * c * (math.log(v) if k in logged else v)
    out = {k: (math.exp(v) if k in logged else v) for k, v in total.items()}
    out.update(length=length, finger=finger, vds=vds)
    return out


def width_for(device, length, current, corner="typ", gm_id=None, vgs=None, finger=1e-6, vds=None,
              folder=None):
    """Total width that carries current at the given bias, from the density."""
    p = lookup(device, length, corner, gm_id=gm_id, vgs=vgs, finger=finger, vds=vds, folder=folder)
    return current / p["id_per_um"] * 1e-6


def inverter_delay(width, fanout=4, corner="typ", folder=None):
    """Mean stage delay of the minimum-length inverter of NMOS width, interpolated."""
    rows = [r for r in read_csv(inverter_path(corner, folder), INVERTER_COLUMNS) if r["fanout"] == fanout]
    if not rows:
        raise TableError(f"no FO{fanout} rows at {corner}")
    rows.sort(key=lambda r: r["wn"])
    widths = np.array([r["wn"] for r in rows])
    if not widths[0] * (1 - 1e-3) <= width <= widths[-1] * (1 + 1e-3):
        raise TableError(f"W_N = {width:.3g} m lies outside {widths[0]:.3g} to {widths[-1]:.3g} m")
    return float(np.interp(math.log(width), np.log(widths), [r["tpd"] for r in rows]))


def summary(corner, folder=None):
    """Reference points of one corner's tables, one line each."""
    lines = []
    for device in DEVICES:
        for length in (0.5e-6, 1e-6):
            for gm_id in (10, 20):
                p = lookup(device, length, corner, gm_id=gm_id, folder=folder)
                lines.append(f"{corner} {device} L={length * 1e6:g}um gm/ID={gm_id}: "
                             f"VGS={p['vgs']:.3f} V, ID/W={p['id_per_um'] * 1e6:.3g} uA/um, "
                             f"ID/(W/L)={p['id_density'] * 1e6:.3g} uA, gm/gds={p['gm_gds']:.1f}, "
                             f"fT={p['ft'] / 1e9:.3g} GHz")
    if inverter_path(corner, folder).is_file():
        for fanout in FANOUTS:
            delays = ", ".join(f"{inverter_delay(w, fanout, corner, folder) * 1e12:.1f}"
                               for w in INVERTER_WIDTHS)
            lines.append(f"{corner} inverter FO{fanout} delay (ps) at W_N = "
                         + ", ".join(f"{w * 1e6:g}" for w in INVERTER_WIDTHS) + f" um: {delays}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gm/ID and inverter delay tables")
    parser.add_argument("--corner", default="typ", choices=[c for c in bench.CORNERS])
    parser.add_argument("--all", action="store_true", help="typ, slow and fast")
    parser.add_argument("--no-inverter", action="store_true", help="device sweeps only")
    parser.add_argument("--summary", action="store_true", help="print the reference points of built tables")
    args = parser.parse_args(argv)
    corners = ("typ", "slow", "fast") if args.all else (args.corner,)
    try:
        for corner in corners:
            if not args.summary:
                build(corner, widths=() if args.no_inverter else INVERTER_WIDTHS)
            print("\n".join(summary(corner)), flush=True)
    except TableError as err:
        print(err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
