"""Lock transient, cold start, ring tuning, phase noise and logic layout plots from signoff run folders."""

import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sisal import loop_report

GENERATOR = "sisal/plots.py"
PHASE_COLUMNS = ("cycle", "time_s", "phase_error_ps")
BANDS = 32
VCTRL = ("0.20", "0.325", "0.45")
LAYOUT_IMAGE = "reports/asap7/sisal_logic/base/final_routing.webp.png"
TRACE_COLUMNS = ("time_s", "ring_hz", "vctrl_v", "en", "preset", "band", "trim", "ndiv", "state", "lock", "lol",
                 "cal_fail")
TRACE_CODES = TRACE_COLUMNS[3:]
TRACE_PATTERN = "cosim/cold_start_*_trace.csv"
# Steps of the sequence by state code
PHASES = {1: "bias", 2: "band search", 3: "band search", 4: "band search", 5: "trim", 6: "trim", 7: "trim",
          8: "acquisition", 9: "lock", 10: "hold", 11: "fail"}


class PlotError(Exception):
    """A run folder whose files cannot give a plot."""


def read_phase_errors(path):
    """Time (s) and phase error (ps) columns of a phase_error.csv table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        header = reader.fieldnames or []
    missing = [name for name in PHASE_COLUMNS if name not in header]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two cycles")
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise PlotError(f"{path}:{number}: the row does not have {len(header)} columns")

    try:
        time = np.array([float(row["time_s"]) for row in rows])
        error = np.array([float(row["phase_error_ps"]) for row in rows])
    except ValueError as problem:
        raise PlotError(f"{path}: a value is not a number ({problem})") from None
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise PlotError(f"{path} holds NaN or infinite values")
    return time, error


def read_bands(path):
    """Rows of (low, middle, high) frequency in GHz, one per band code."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    bands = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "band":
            continue
        try:
            if len(fields) != 5:
                raise ValueError(f"{len(fields) - 1} values instead of 4")
            code = int(fields[1])
            frequencies = [float(text) for text in fields[2:]]
        except ValueError as problem:
            raise PlotError(f"{path}:{number}: garbled band line {line.strip()!r} ({problem})") from None
        if not 0 <= code < BANDS:
            raise PlotError(f"{path}:{number}: band code {code} lies outside 0..{BANDS - 1}")
        if code in bands:
            raise PlotError(f"{path}:{number}: band {code} is given twice")
        if not all(np.isfinite(frequencies)) or min(frequencies) <= 0:
            raise PlotError(f"{path}:{number}: band {code} has a frequency that is not positive and finite")
        bands[code] = frequencies

    if len(bands) < BANDS:
        missing = sorted(set(range(BANDS)) - set(bands))
        raise PlotError(f"{path} holds {len(bands)} of {BANDS} bands; missing {missing}")
    return np.array([bands[code] for code in range(BANDS)])


def read_table(path):
    """Header and rows of a CSV file that must exist."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        rows = list(reader)
    return header, rows


def read_cold_start(path):
    """Columns of a cold-start trace by name, times in s, ring frequency in Hz, VCTRL in V, codes as integers."""
    path = Path(path)
    header, rows = read_table(path)
    if header is None or tuple(header) != TRACE_COLUMNS:
        raise PlotError(f"{path} does not have the columns {', '.join(TRACE_COLUMNS)}")
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two reference cycles")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(TRACE_COLUMNS):
            raise PlotError(f"{path}:{number}: the row has {len(row)} columns, not {len(TRACE_COLUMNS)}")

    try:
        columns = {name: np.array([float(row[k]) for row in rows]) for k, name in enumerate(TRACE_COLUMNS[:3])}
        columns.update({name: np.array([int(row[k + 3]) for row in rows]) for k, name in enumerate(TRACE_CODES)})
    except ValueError as problem:
        raise PlotError(f"{path}: a value is not a number or a code ({problem})") from None
    if not all(np.all(np.isfinite(columns[name])) for name in TRACE_COLUMNS[:3]):
        raise PlotError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(columns["time_s"]) <= 0):
        raise PlotError(f"{path}: the times do not rise")
    if np.any(columns["ring_hz"] < 0):
        raise PlotError(f"{path}: a ring frequency is negative")
    for name in ("en", "preset", "lock", "lol", "cal_fail"):
        if np.any((columns[name] != 0) & (columns[name] != 1)):
            raise PlotError(f"{path}: {name} is not 0 or 1 throughout")
    if np.any((columns["band"] < 0) | (columns["band"] >= BANDS)):
        raise PlotError(f"{path}: a band code lies outside 0..{BANDS - 1}")
    if not np.any(columns["en"]):
        raise PlotError(f"{path}: EN never rises")
    return columns


def read_cold_starts(folder):
    """Every cold-start trace of a model run folder, by N."""
    folder = Path(folder)
    paths = sorted(folder.glob(TRACE_PATTERN))
    if not paths:
        raise PlotError(f"{folder} holds no {TRACE_PATTERN}")
    traces = {}
    for path in paths:
        trace = read_cold_start(path)
        n = int(trace["ndiv"][-1])
        if n in traces:
            raise PlotError(f"{path}: N = {n} is traced twice")
        traces[n] = trace
    return dict(sorted(traces.items()))


def phase_spans(trace, start):
    """(name, from, to) in µs after start for each step of the sequence, LOCK high counted as lock."""
    time = (trace["time_s"] - start) * 1e6
    names = [None if not enable else "lock" if lock else PHASES.get(int(state))
             for enable, lock, state in zip(trace["en"], trace["lock"], trace["state"])]
    spans = []
    for k, name in enumerate(names):
        if name is None:
            continue
        if spans and spans[-1][0] == name and spans[-1][3] == k - 1:
            spans[-1][2:] = [time[min(k + 1, len(time) - 1)], k]
        else:
            spans.append([name, time[k], time[min(k + 1, len(time) - 1)], k])
    return [(name, low, high) for name, low, high, _ in spans]


def cold_start(traces, corner):
    figure, axes = plt.subplots(4, 1, figsize=(8, 7.5), sharex=True,
                                gridspec_kw={"height_ratios": [3, 2, 2, 1.2]})
    frequency_axes, vctrl_axes, band_axes, lock_axes = axes
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]

    # Sequence steps of the largest N
    largest = max(traces)
    trace = traces[largest]
    start = trace["time_s"][np.argmax(trace["en"] > 0)]
    shades = {}
    for name, low, high in phase_spans(trace, start):
        shade = shades.setdefault(name, "0.93" if len(shades) % 2 else "0.86")
        for axis in axes:
            axis.axvspan(low, high, color=shade, linewidth=0, zorder=0)
        frequency_axes.text(0.5 * (low + high), 1.02, name, transform=frequency_axes.get_xaxis_transform(),
                            ha="center", va="bottom", fontsize=7)

    for row, (n, trace) in enumerate(traces.items()):
        color = colors[row % len(colors)]
        start = trace["time_s"][np.argmax(trace["en"] > 0)]
        # The trace has a row at each REFCLK edge, so the reference comes from its spacing.
        f_ref = 1 / np.median(np.diff(trace["time_s"]))
        time = (trace["time_s"] - start) * 1e6
        locked = np.flatnonzero(trace["lock"] > 0)
        when = f"LOCK at {time[locked[0]]:.2f} µs" if locked.size else "no LOCK"
        label = f"N = {n}, band {trace['band'][-1]}, TRIM {trace['trim'][-1]}, {when}"
        frequency_axes.plot(time, trace["ring_hz"] / 1e9, color=color, linewidth=1, label=label)
        frequency_axes.axhline(n * f_ref / 1e9, color=color, linestyle=":", linewidth=0.8)
        vctrl_axes.plot(time, trace["vctrl_v"], color=color, linewidth=1)
        band_axes.step(time, trace["band"], where="post", color=color, linewidth=1)
        lock_axes.step(time, row + 0.7 * trace["lock"], where="post", color=color, linewidth=1)

    running = np.concatenate([trace["ring_hz"][trace["ring_hz"] > 0] for trace in traces.values()])
    if running.size:
        frequency_axes.set_ylim(0.9 * running.min() / 1e9, 1.05 * running.max() / 1e9)
    frequency_axes.set_ylabel("ring frequency (GHz)")
    vctrl_axes.set_ylabel("VCTRL (V)")
    vctrl_axes.legend(*frequency_axes.get_legend_handles_labels(), fontsize=7, loc="lower right")
    band_axes.set_ylabel("BAND")
    lock_axes.set_ylabel("LOCK")
    lock_axes.set_yticks(range(len(traces)), [f"N = {n}" for n in traces], fontsize=7)
    lock_axes.set_ylim(-0.3, len(traces) - 0.1)
    lock_axes.set_xlabel(f"time from EN (µs), steps shaded for N = {largest}")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Cold start, control logic RTL against the model, corner {corner}", fontsize=11)
    caption(figure)
    figure.tight_layout()
    return figure


def caption(figure):
    figure.text(0.99, 0.01, f"generated by {GENERATOR}", ha="right", va="bottom",
                fontsize=7, color="grey")


def save(figure, path, colors=None):
    # Written beside the target and renamed, so a failure leaves no partial PNG.
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        figure.savefig(partial, format="png", dpi=100, metadata={"Software": GENERATOR})
        if colors:
            # A layout's fine detail compresses badly, so it is stored with a small palette.
            from PIL import Image, PngImagePlugin
            info = PngImagePlugin.PngInfo()
            info.add_text("Software", GENERATOR)
            with Image.open(partial) as picture:
                reduced = picture.convert("RGB").quantize(colors=colors)
            reduced.save(partial, format="PNG", pnginfo=info, optimize=True)
        os.replace(partial, path)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)


def lock_transient(time, error, t_step, n, corner):
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.plot(time * 1e9, error, marker=".", linewidth=1)
    axes.axvline(t_step * 1e9, color="tab:red", linestyle="--", label="REF phase step")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error per reference cycle (ps)")
    axes.set_title(f"Closed loop, schematic, N = {n:g}, corner {corner}")
    axes.grid(alpha=0.3)
    axes.legend()
    caption(figure)
    figure.tight_layout()
    return figure


def tuning_curves(frequencies, corner):
    figure, axes = plt.subplots(figsize=(8, 5))
    codes = np.arange(BANDS)
    for column, vctrl in enumerate(VCTRL):
        axes.plot(codes, frequencies[:, column], marker=".", label=f"VCTRL = {vctrl} V")
    axes.axhspan(3.0, 6.0, color="grey", alpha=0.12, label="3.0-6.0 GHz output range")
    axes.set_xlabel("band code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning, schematic, corner {corner}")
    axes.set_xlim(-0.5, BANDS - 0.5)
    axes.grid(alpha=0.3)
    axes.legend()
    caption(figure)
    figure.tight_layout()
    return figure


def read_phase_noise(path):
    """Offsets (Hz) and each column of a phase_noise.csv table in dBc/Hz, by source name."""
    path = Path(path)
    header, rows = read_table(path)
    if not header or header[0] != "offset_hz" or len(header) < 3:
        raise PlotError(f"{path} lacks the offset_hz column and at least two sources")
    if any(not name.endswith("_dbc_hz") for name in header[1:]):
        raise PlotError(f"{path}: a column is not a density in dBc/Hz")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise PlotError(f"{path} holds fewer than two rows or a row of the wrong length")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as problem:
        raise PlotError(f"{path}: a value is not a number ({problem})") from None
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path} holds values that are not finite or offsets that do not rise")
    return table[:, 0], {name[:-len("_dbc_hz")]: table[:, k + 1] for k, name in enumerate(header[1:])}


def phase_noise(offsets, columns, corner):
    figure, axes = plt.subplots(figsize=(6.4, 4))
    sources = {name: values for name, values in columns.items() if name != "ring_free"}
    total = 10 * np.log10(sum(10 ** (values / 10) for values in sources.values()))
    for name, values in sources.items():
        if values.max() > total.max() - 60:
            axes.semilogx(offsets, values, linewidth=1, label=name)
    axes.semilogx(offsets, total, color="black", linewidth=2, label="total")
    if "ring_free" in columns:
        axes.semilogx(offsets, columns["ring_free"], color="grey", linestyle="--", label="ring with prop and bias, free-running")
    axes.set_xlabel("offset from 6 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise of CLKOUT by source, estimate, corner {corner}")
    axes.set_ylim(total.max() - 60, max(total.max(), columns.get("ring_free", total).max()) + 5)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    caption(figure)
    figure.tight_layout()
    return figure


def single_plot(arguments, usage, draw, colors=None):
    """One plot from one run folder: draw(folder) reads the folder and returns the figure."""
    if len(arguments) != 2:
        print(f"usage: python3 -m sisal.plots {usage} OUT_PNG", file=sys.stderr)
        return 2
    folder, out = Path(arguments[0]), Path(arguments[1])
    try:
        figure = draw(folder)
    except PlotError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    save(figure, out, colors=colors)
    return 0


def phase_noise_main(arguments):
    def draw(folder):
        offsets, columns = read_phase_noise(folder / "phase_noise.csv")
        return phase_noise(offsets, columns, folder.resolve().name)
    return single_plot(arguments, "phase-noise JITTER_RUN_FOLDER", draw)


def read_layout_image(folder):
    """The routed logic as OpenROAD draws it at the end of the flow (an RGB or RGBA array)."""
    path = Path(folder) / LAYOUT_IMAGE
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    if not path.read_bytes().startswith(b"\x89PNG\r\n\x1a\n"):
        raise PlotError(f"{path} is not a PNG image")
    image = plt.imread(path)
    if image.ndim != 3 or image.shape[0] < 100 or image.shape[1] < 100:
        raise PlotError(f"{path} is not a whole picture of the layout")
    return image


def logic_layout(image, title):
    figure, axes = plt.subplots(figsize=(4, 4.2))
    # Every fourth pixel is enough for a picture of the placement and routing density.
    axes.imshow(image[::4, ::4, :3], interpolation="antialiased")
    axes.set_axis_off()
    axes.set_title(title, fontsize=10)
    caption(figure)
    figure.tight_layout()
    return figure


def layout_main(arguments):
    def draw(folder):
        return logic_layout(read_layout_image(folder), "sisal_logic routed on asap7, stock OpenROAD flow")
    return single_plot(arguments, "layout FLOW_RUN_FOLDER", draw, colors=32)


def cold_start_main(arguments):
    def draw(folder):
        return cold_start(read_cold_starts(folder), folder.resolve().name)
    return single_plot(arguments, "cold-start MODEL_RUN_FOLDER", draw)


def main(arguments):
    if arguments[:1] == ["phase-noise"]:
        return phase_noise_main(arguments[1:])
    if arguments[:1] == ["cold-start"]:
        return cold_start_main(arguments[1:])
    if arguments[:1] == ["layout"]:
        return layout_main(arguments[1:])
    if len(arguments) != 3:
        print("usage: python3 -m sisal.plots LOOP_RUN_FOLDER RING_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    loop, ring, out = (Path(argument) for argument in arguments)

    # All inputs checked before any plot is written
    try:
        params = loop_report.read_params(loop / "loop.params")
        time, error = read_phase_errors(loop / "phase_error.csv")
        frequencies = read_bands(ring / "run.log")
    except (PlotError, loop_report.ReportError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    save(lock_transient(time, error, params["t_step"], params["n"], loop.resolve().name),
         out / "lock_transient.png")
    save(tuning_curves(frequencies, ring.resolve().name), out / "tuning_curves.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
