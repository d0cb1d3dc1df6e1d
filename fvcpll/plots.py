"""Plots for the documentation"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fvcpll import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "plots"


def tuning(corner):
    """Tuning curves of all eight bands from the vco bench's table."""
    path = ROOT / "build" / "bench" / "vco" / corner / "tuning.txt"
    if not path.is_file():
        raise SystemExit(f"no tuning table at {path.relative_to(ROOT)}; run make bench-vco CORNER={corner}")
    table = np.loadtxt(path, skiprows=1)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        rows = table[table[:, 0] == band]
        ax.plot(rows[:, 1], rows[:, 2], marker="o", markersize=3, label=f"band {band}")
    ax.axhline(1000, color="grey", linewidth=0.8, linestyle="--")
    ax.set_xlabel("V_CTRL (V)")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"Ring tuning curves, schematic, {corner}")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    out = PLOTS / "vco_tuning.png"
    fig.savefig(out)
    return out


def lock(folder):
    """Lock angle and V_CTRL of the loop's settling run."""
    folder = Path(folder)
    waves = measure.read_wrdata(folder / "settle.txt", ["r4", "f4", "f2", "vctrl"])
    half = 0.5 * max(waves["r4"].max(), 1e-3)
    r4 = measure.crossings(waves["time"], waves["r4"], half)
    f4 = measure.crossings(waves["time"], waves["f4"], half)
    times, angles = measure.lock_angle_deg(r4, f4, 20e-9)
    angles = measure.unwrap_deg(angles)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(times * 1e6, angles, marker=".", markersize=3)
    top.set_ylabel("lock angle (deg)")
    top.grid(alpha=0.3)
    bottom.plot(waves["time"] * 1e6, waves["vctrl"])
    bottom.set_ylabel("V_CTRL (V)")
    bottom.set_xlabel("time (µs)")
    bottom.grid(alpha=0.3)
    top.set_title("Settling run at typ: ring fitted, other blocks on transistors")
    fig.tight_layout()
    out = PLOTS / "loop_lock.png"
    fig.savefig(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--loop", default=str(ROOT / "build" / "signoff" / "fvcpll.sim.loop" / "spec" / "loop" / "typ"),
                        help="folder of a loop run")
    args = parser.parse_args(argv)
    print(f"drew {tuning(args.corner).relative_to(ROOT)}")
    print(f"drew {lock(args.loop).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
