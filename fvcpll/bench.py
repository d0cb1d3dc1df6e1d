"""Bench runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Corners of the specification, plus the crossings run outside CI
CORNERS = {
    "typ": dict(mos="mos_tt", rc="typ", dio="dio_tt", vdd=1.2, temp=27),
    "slow": dict(mos="mos_ss", rc="wcs", dio="dio_ss", vdd=1.14, temp=125),
    "fast": dict(mos="mos_ff", rc="bcs", dio="dio_ff", vdd=1.26, temp=-40),
    "slow_cold": dict(mos="mos_ss", rc="wcs", dio="dio_ss", vdd=1.14, temp=-40),
    "fast_hot": dict(mos="mos_ff", rc="bcs", dio="dio_ff", vdd=1.14, temp=125),
    # Passives against transistors, at low supply and the temperature that moves V_F furthest from typ
    "slow_rbcs": dict(mos="mos_ss", rc="bcs", dio="dio_ss", vdd=1.14, temp=125),
    "fast_rwcs": dict(mos="mos_ff", rc="wcs", dio="dio_ff", vdd=1.14, temp=-40),
}

# Extracted netlists with their fingers merged, as `make extract` writes them
EXTRACTED = ROOT / "build" / "extracted"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SystemExit(f"no ngspice set-up for ihp-sg13g2 under {pdk_root}")
    return path


def header(corner, seed=None):
    """Model and condition lines for one corner, with mismatch when a seed is given."""
    if corner not in CORNERS:
        raise SystemExit(f"unknown corner {corner}; known: {', '.join(CORNERS)}")
    c = CORNERS[corner]
    models = kit() / "models"
    sample = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib {c['mos']}{sample}",
        f".lib {models}/cornerMOShv.lib {c['mos']}",
        f".lib {models}/cornerRES.lib res_{c['rc']}{sample}",
        f".lib {models}/cornerCAP.lib cap_{c['rc']}{sample}",
        f".lib {models}/cornerHBT.lib hbt_{c['rc']}",
        f".lib {models}/cornerDIO.lib {c['dio']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """The kit's .spiceinit beside the deck, one thread a run."""
    text = (kit() / ".spiceinit").read_text()
    text += "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def extracted_netlist(cell):
    """The extracted netlist of a drawn block; a missing one stops the run."""
    path = EXTRACTED / f"{cell}.merged.spice"
    if not path.is_file():
        raise SystemExit(f"no extracted netlist {path}; run make extract")
    return path


def resolve_includes(deck_path, text, extracted=()):
    """Rewrite .include paths, relative to the deck, as absolute ones.

    A block named in extracted is taken from its extracted netlist in place of blocks/.
    """
    out = []
    for line in text.splitlines():
        m = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if m:
            name = Path(os.path.expandvars(m.group(2).strip("'\"")))
            target = name if name.is_absolute() else (deck_path.parent / name).resolve()
            if not target.exists():
                raise SystemExit(f"{deck_path}: no file {m.group(2)}")
            if target.parent == ROOT / "blocks" and target.stem in extracted:
                target = extracted_netlist(target.stem)
            line = f"{m.group(1)}{target}{m.group(3)}"
        out.append(line)
    return "\n".join(out) + "\n"


def prepare(deck, corner, folder=None, params=None, seed=None, extracted=()):
    deck = Path(deck).resolve()
    name = deck.stem
    run_name = corner if seed is None else f"{corner}_seed{seed}"
    if extracted:
        run_name += "_extracted"
    folder = Path(folder) if folder else ROOT / "build" / "bench" / name / run_name
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    title, _, body = text.partition("\n")
    extra = "".join(f".param {k}={v}\n" for k, v in (params or {}).items())
    run = f"{title}\n{header(corner, seed)}{extra}{resolve_includes(deck, body, extracted)}"
    (folder / "run.sp").write_text(run)
    spiceinit(folder)
    return folder


def figures(log_text):
    """Lines 'name = number' of a run log, in order, last value kept."""
    found = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def run(deck, corner="typ", folder=None, params=None, timeout=None, seed=None, extracted=()):
    folder = prepare(deck, corner, folder, params, seed, extracted)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    text = (folder / "run.log").read_text(errors="replace")
    if proc.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck} at {corner}; see {folder / 'run.log'}")
    return figures(text), folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--seed", type=int, help="mismatch sample: the kit's mismatch models with this seed")
    parser.add_argument("--extracted", action="append", default=[], metavar="CELL",
                        help="simulate this drawn block from build/extracted/CELL.spice")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice is not on PATH")
    params = dict(p.split("=", 1) for p in args.param)
    print(f"running {args.deck} at {args.corner}" + (f", mismatch seed {args.seed}" if args.seed is not None else "")
          + (f", extracted {' '.join(args.extracted)}" if args.extracted else ""), flush=True)
    try:
        found, folder = run(args.deck, args.corner, params=params, seed=args.seed, extracted=args.extracted)
    except RuntimeError as err:
        print(err, file=sys.stderr)
        return 1
    for k, v in found.items():
        print(f"{k} = {v:.6g}")
    print(f"log: {folder.relative_to(ROOT) / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
