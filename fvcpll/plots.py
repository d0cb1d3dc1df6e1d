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


class PlotError(RuntimeError):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path.name} in {path.parent}; run the sign-off (make signoff) or name another run")
    return path


def tuning(folder, corner):
    """Tuning curves of all eight bands from the vco bench's table."""
    path = need(Path(folder) / "tuning.txt")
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
    waves = measure.read_wrdata(need(Path(folder) / "settle.txt"), ["r4", "f4", "f2", "vctrl"])
    half = 0.5 * max(waves["r4"].max(), 1e-3)
    r4 = measure.crossings(waves["time"], waves["r4"], half)
    f4 = measure.crossings(waves["time"], waves["f4"], half)
    times, angles = measure.lock_angle_deg(r4, f4, 20e-9)
    angles = measure.unwrap_deg(angles)
    model = np.loadtxt(need(Path(folder) / "model_angle.txt"), ndmin=2)
    if model.shape[1] != 2 or model.shape[0] < 2:
        raise PlotError(f"{folder}/model_angle.txt: not two columns of the stepped model")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(times * 1e6, angles, marker=".", markersize=3, label="settling run")
    top.plot(model[:, 0] * 1e6, model[:, 1], label="stepped model")
    top.legend()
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


def read_phase_noise(path):
    """Title, jitter by source (ps) and the L(f) columns of the model bench's phase_noise.txt."""
    lines = need(path).read_text().splitlines()
    if len(lines) < 5 or not lines[1].startswith("# jitter_ps ") or not lines[2].startswith("# offset_hz total"):
        raise PlotError(f"{path}: not a phase-noise table of the model bench")
    title = lines[0][2:]
    jitter = {}
    for item in lines[1].split()[2:]:
        name, _, value = item.partition("=")
        jitter[name] = float(value)
    names = lines[2].split()[2:]
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(names) + 1 or set(names[1:]) | {"total"} != set(jitter):
        raise PlotError(f"{path}: columns and jitter lines disagree")
    return title, jitter, table[:, 0], dict(zip(names, table[:, 1:].T))


def phase_noise(folder):
    """Output phase noise by source in PLL mode, from the model bench."""
    title, jitter, offsets, levels = read_phase_noise(Path(folder) / "phase_noise.txt")
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=90)
    for name, level in levels.items():
        if name == "total" or jitter[name] <= 0.05:
            continue
        ax.semilogx(offsets, 10 * np.log10(np.maximum(level, 1e-30)), label=f"{name} ({jitter[name]:.1f} ps)")
    ax.semilogx(offsets, 10 * np.log10(levels["total"]), "k", linewidth=2, label=f"total ({jitter['total']:.1f} ps)")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) at 1 GHz (dBc/Hz)")
    ax.set_ylim(-160, -60)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    fig.tight_layout()
    out = PLOTS / "phase_noise.png"
    fig.savefig(out)
    plt.close(fig)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "fvcpll" / "spec"),
                        help="bench folders of a sign-off run")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        drawn = [tuning(run / "vco" / args.corner, args.corner), lock(run / "loop" / args.corner),
                 phase_noise(run / "model" / args.corner)]
    except (PlotError, measure.MeasureError) as err:
        print(f"plots failed: {err}", file=sys.stderr)
        return 1
    for out in drawn:
        print(f"drew {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
