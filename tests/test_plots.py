import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sisal import plots

ROOT = Path(__file__).resolve().parents[1]
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def loop_folder(base, params=True):
    folder = base / "loop" / "tt"
    folder.mkdir(parents=True)
    if params:
        (folder / "loop.params").write_text(
            "vdd 0.7\nf_ref 250e6\nn 24\nref_cm 0.35\nt_step 2.0e-8\n")
    rows = ["cycle,time_s,phase_error_ps"]
    for cycle in range(20):
        error = 0.0 if cycle < 5 else 80.0 * 0.8 ** (cycle - 5)
        rows.append(f"{cycle},{(cycle + 1) * 4e-9:.6e},{error:.4f}")
    (folder / "phase_error.csv").write_text("\n".join(rows) + "\n")
    return folder


def ring_folder(base, bands=32):
    folder = base / "ring" / "ss"
    folder.mkdir(parents=True)
    lines = ["Circuit: ring bench", "band_step_pct = 4.7"]
    for code in range(bands):
        low = 2.5 * 1.045 ** code
        lines.append(f"band {code} {low:.5g} {1.08 * low:.5g} {1.15 * low:.5g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def run(loop, ring, out):
    return subprocess.run(
        [sys.executable, "-m", "sisal.plots", str(loop), str(ring), str(out)],
        cwd=ROOT, capture_output=True, text=True)


def test_both_plots_written(tmp_path):
    out = tmp_path / "out"
    result = run(loop_folder(tmp_path), ring_folder(tmp_path), out)
    assert result.returncode == 0, result.stderr

    for name in ("lock_transient.png", "tuning_curves.png"):
        data = (out / name).read_bytes()
        assert data.startswith(PNG_SIGNATURE)
        assert b"sisal/plots.py" in data
        assert len(data) < 100_000
    assert sorted(path.name for path in out.iterdir()) == ["lock_transient.png", "tuning_curves.png"]


def test_ring_with_31_bands_fails(tmp_path):
    out = tmp_path / "out"
    result = run(loop_folder(tmp_path), ring_folder(tmp_path, bands=31), out)
    assert result.returncode != 0
    assert "31 of 32 bands" in result.stderr
    assert not out.exists()


def test_loop_without_params_fails(tmp_path):
    out = tmp_path / "out"
    result = run(loop_folder(tmp_path, params=False), ring_folder(tmp_path), out)
    assert result.returncode != 0
    assert "loop.params is missing" in result.stderr
    assert not out.exists()


def test_garbled_band_line_fails(tmp_path):
    ring = ring_folder(tmp_path)
    log = ring / "run.log"
    log.write_text(re.sub(r"^band 7 \S+", "band 7 2.9x", log.read_text(), flags=re.MULTILINE))
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_bands(log)


def test_missing_column_fails(tmp_path):
    table = loop_folder(tmp_path) / "phase_error.csv"
    table.write_text(table.read_text().replace("phase_error_ps", "error_ps", 1))
    with pytest.raises(plots.PlotError, match="phase_error_ps"):
        plots.read_phase_errors(table)


def jitter_folder(base):
    folder = base / "jitter" / "ss"
    folder.mkdir(parents=True)
    offsets = np.geomspace(1e5, 1e8, 50)
    rows = ["offset_hz,ring_dbc_hz,hold_dbc_hz,ring_free_dbc_hz"]
    for offset in offsets:
        ring = -100 - 20 * np.log10(offset / 1e6)
        rows.append(f"{offset:.6g},{ring - 10:.3f},{-115:.3f},{ring:.3f}")
    (folder / "phase_noise.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_phase_noise_plot_written(tmp_path):
    out = tmp_path / "phase_noise.png"
    result = subprocess.run([sys.executable, "-m", "sisal.plots", "phase-noise", str(jitter_folder(tmp_path)), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    data = out.read_bytes()
    assert data.startswith(PNG_SIGNATURE) and len(data) < 100_000


def test_phase_noise_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_phase_noise(tmp_path / "phase_noise.csv")
    table = jitter_folder(tmp_path) / "phase_noise.csv"
    table.write_text(table.read_text().replace("-115.000", "-115.0x0", 1))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_phase_noise(table)
    table.write_text(table.read_text().replace("hold_dbc_hz", "hold", 1))
    with pytest.raises(plots.PlotError, match="dBc/Hz"):
        plots.read_phase_noise(table)


def flow_folder(base):
    image = base / "flow" / plots.LAYOUT_IMAGE
    image.parent.mkdir(parents=True)
    picture = np.zeros((400, 400, 4))
    picture[100:300, 100:300] = (0.2, 0.8, 0.2, 1.0)
    import matplotlib.pyplot as pyplot
    pyplot.imsave(image, picture)
    return base / "flow"


def test_layout_plot_written(tmp_path):
    out = tmp_path / "logic_layout.png"
    assert plots.main(["layout", str(flow_folder(tmp_path)), str(out)]) == 0
    data = out.read_bytes()
    assert data.startswith(PNG_SIGNATURE) and b"sisal/plots.py" in data and len(data) < 100_000
    assert plots.main(["layout", str(tmp_path / "nowhere"), str(tmp_path / "other.png")]) == 1
    assert not (tmp_path / "other.png").exists()


def test_layout_image_missing_or_not_png_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_layout_image(tmp_path)
    image = flow_folder(tmp_path) / plots.LAYOUT_IMAGE
    image.write_bytes(b"RIFF....WEBPVP8 ")
    with pytest.raises(plots.PlotError, match="not a PNG"):
        plots.read_layout_image(tmp_path / "flow")
