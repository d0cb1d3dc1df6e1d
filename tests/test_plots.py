"""Phase-noise table of the model bench"""

import numpy as np
import pytest

from fvcpll import modelbench, plots


def result():
    offsets = np.logspace(4, 7, 7)
    return {"offsets": offsets,
            "densities": {"ring": 1e-30 * (1e6 / offsets) ** 2, "fvc_r": 1e-32 * np.ones_like(offsets)},
            "jitter": {"total": 12e-12, "ring": 11e-12, "fvc_r": 3e-12}}


def test_phase_noise_table_reads_back(tmp_path):
    path = tmp_path / "phase_noise.txt"
    modelbench.write_phase_noise(result(), path, "model bench at typ")
    title, jitter, offsets, levels = plots.read_phase_noise(path)
    print(f"read {title}: {jitter}")
    assert title == "model bench at typ"
    assert jitter == {"total": 12.0, "ring": 11.0, "fvc_r": 3.0}
    assert offsets[0] == pytest.approx(1e4)
    # L(f) = (2π f)² S_t / 2 at 1 GHz, and the total is the sum of the sources
    ring_at_1mhz = (2 * np.pi * 1e9) ** 2 * 1e-30 / 2
    assert levels["ring"][4] == pytest.approx(ring_at_1mhz, rel=1e-5)
    assert levels["total"] == pytest.approx(levels["ring"] + levels["fvc_r"], rel=1e-5)


def test_garbled_phase_noise_table_fails(tmp_path):
    path = tmp_path / "phase_noise.txt"
    modelbench.write_phase_noise(result(), path, "model bench at typ")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], "# jitter_ps total=12 ring=11"] + lines[2:]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_phase_noise(path)
    with pytest.raises(plots.PlotError):
        plots.read_phase_noise(tmp_path / "missing.txt")
