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


def cold_start_trace(n, lock_row=60, rows=80, codes=None):
    """A made-up cold start at 4 ns a row: reset, bias, search, trim, acquisition and lock."""
    lines = [",".join(plots.TRACE_COLUMNS)]
    for row in range(rows):
        en = int(row >= 2)
        state = 0 if row < 3 else 1 if row < 10 else 2 if row < 30 else 5 if row < 50 else 8
        band = 16 if row < 10 else 20 if row < 20 else 22
        preset = int(row < 52)
        ring = 0.0 if not en else n * 250e6 * (1.2 if row < 20 else 1.0)
        lock = int(row >= lock_row)
        values = [en, preset, band, 30, n, state, lock, 0, 0] if codes is None else codes(row)
        lines.append(f"{(row + 1) * 4e-9:.9e},{ring:.7e},{0.2 + 0.001 * row:.6f}," + ",".join(map(str, values)))
    return "\n".join(lines) + "\n"


def model_folder(base, ns=(12, 24)):
    folder = base / "model" / "tt"
    (folder / "cosim").mkdir(parents=True)
    for n in ns:
        (folder / "cosim" / f"cold_start_{n}_trace.csv").write_text(cold_start_trace(n))
    return folder


def test_cold_start_plot_written(tmp_path):
    out = tmp_path / "cold_start.png"
    result = subprocess.run([sys.executable, "-m", "sisal.plots", "cold-start", str(model_folder(tmp_path)), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    data = out.read_bytes()
    assert data.startswith(PNG_SIGNATURE) and b"sisal/plots.py" in data and len(data) < 100_000


def test_cold_start_traces_read_by_n(tmp_path):
    traces = plots.read_cold_starts(model_folder(tmp_path, ns=(24, 12, 18)))
    assert list(traces) == [12, 18, 24]
    trace = traces[18]
    assert trace["time_s"][0] == pytest.approx(4e-9) and trace["time_s"][-1] == pytest.approx(320e-9)
    assert trace["ring_hz"][25] == pytest.approx(4.5e9) and trace["ring_hz"][15] == pytest.approx(5.4e9)
    assert trace["band"][-1] == 22 and trace["lock"][59] == 0 and trace["lock"][60] == 1


def test_cold_start_phase_spans(tmp_path):
    trace = plots.read_cold_start(model_folder(tmp_path, ns=(24,)) / "cosim" / "cold_start_24_trace.csv")
    start = trace["time_s"][2]
    spans = plots.phase_spans(trace, start)
    assert [name for name, _, _ in spans] == ["bias", "band search", "trim", "acquisition", "lock"]
    # Each step runs from its first row to the row after its last, in µs after EN. A row in IDLE has no step.
    edges = [edge for _, low, high in spans for edge in (low, high)]
    assert edges == pytest.approx([0.004, 0.032, 0.032, 0.112, 0.112, 0.192, 0.192, 0.232, 0.232, 0.308])


def test_cold_start_trace_missing_fails(tmp_path):
    out = tmp_path / "cold_start.png"
    empty = tmp_path / "model" / "tt"
    empty.mkdir(parents=True)
    assert plots.main(["cold-start", str(empty), str(out)]) == 1
    assert not out.exists()
    with pytest.raises(plots.PlotError, match="holds no"):
        plots.read_cold_starts(empty)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_cold_start(empty / "cosim" / "cold_start_24_trace.csv")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vctrl_v,", "vctrl,", 1), "columns"),
    (lambda text: text.replace(",0.210000,", ",0.21x,", 1), "not a number"),
    (lambda text: text.replace(",0.210000,", ",nan,", 1), "NaN"),
    (lambda text: "\n".join(text.splitlines()[:12] + [text.splitlines()[12].rsplit(",", 1)[0]]
                            + text.splitlines()[13:]), "columns, not"),
    (lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[1:][::-1]), "do not rise"),
    (lambda text: "\n".join(text.splitlines()[:2]), "fewer than two"),
    (lambda text: "", "columns"),
])
def test_cold_start_trace_garbled_fails(tmp_path, change, message):
    trace = model_folder(tmp_path, ns=(24,)) / "cosim" / "cold_start_24_trace.csv"
    trace.write_text(change(trace.read_text()))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_cold_start(trace)
    assert plots.main(["cold-start", str(tmp_path / "model" / "tt"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("codes, message", [
    (lambda row: [0, 1, 16, 30, 24, 0, 0, 0, 0], "EN never rises"),
    (lambda row: [1, 1, 32, 30, 24, 2, 0, 0, 0], "band code"),
    (lambda row: [1, 1, 16, 30, 24, 2, 2, 0, 0], "lock is not 0 or 1"),
    (lambda row: [1, 1, 16, 30.5, 24, 2, 0, 0, 0], "not a number or a code"),
])
def test_cold_start_trace_bad_codes_fail(tmp_path, codes, message):
    trace = tmp_path / "cold_start_24_trace.csv"
    trace.write_text(cold_start_trace(24, codes=codes))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_cold_start(trace)


def test_cold_start_trace_columns_match_the_cosimulation():
    from sisal import cosim_cases
    assert plots.TRACE_COLUMNS == cosim_cases.TRACE_COLUMNS
