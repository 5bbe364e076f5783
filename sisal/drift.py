"""Drift bench: the ring with BAND fixed over supply and temperature, judged at the model's lock point."""

import concurrent.futures
import copy
import math
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sisal import blocks
from sisal.model import BAND_CODES, LoopParams, ModelError, lock_point

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "drift_ring.sp"
F_REF = 250e6
N = 24
TARGET = N * F_REF
TRIM = 32
REF_CM = 0.35

SUPPLY_RANGE = (0.665, 0.735)
TEMPERATURE_RANGE = (-40.0, 125.0)
SUPPLY_POINTS = (0.665, 0.6825, 0.70, 0.7175, 0.735)
TEMPERATURE_POINTS = (-40.0, 0.0, 25.0, 75.0, 125.0)

# The window is where the OTA keeps half its gain. The margin puts the held VCTRL inside the
# trim's own presets (0.22 and 0.43 V), where the ring's gain was measured.
WINDOW = (0.20, 0.45)
MARGIN = 0.02
MAX_PHASE_DEG = 45.0
# The ring is read at the margin's edges, where a drifted lock point leaves the held range.
CURVE_VCTRL = (0.22, 0.43)
LADDER = {"low": 0.22, "mid": 0.325, "high": 0.43}
LADDER_VDD = 0.70

FIRST_BANDS = (16, 24)
SEARCH_RUNS = 3
STEP = 3e-12
START = 1.0e-9
# A drifted ring runs up to a fifth below its middle-preset frequency at calibration, and each
# window must still hold four edges.
SLOWEST = 0.85
WORKERS = 2
MINUTES = 10
VDD_TOLERANCE = 1e-3
TEMPERATURE_TOLERANCE = 0.01


class DriftError(RuntimeError):
    """A run, a reading or an input that gives no drift figure."""


@dataclass(frozen=True)
class Condition:
    vdd: float
    temp: float

    @property
    def name(self):
        return f"vdd{self.vdd * 1e3:.1f}_t{self.temp:+.0f}".replace(".", "p").replace("+", "p").replace("-", "m")


# Runs

def condition_text(condition):
    return f".temp {condition.temp:g}\n.param vdd={condition.vdd:g}\n"


def run_deck(folder, header, netlist, condition, stimulus, ngspice="ngspice"):
    """One ngspice run of the drift deck in its own folder, which it returns."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(header, folder / "header.spice")
    shutil.copy(netlist, folder / "cells.spice")
    (folder / "condition.spice").write_text(condition_text(condition))
    (folder / "stimulus.spice").write_text(stimulus)
    shutil.copy(DECK, folder / "drift_ring.sp")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent))
    try:
        done = subprocess.run([ngspice, "-b", "drift_ring.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise DriftError(f"{folder.name}: ngspice ran past {MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / "drift_ring.log").write_text(log)
    found = [line.strip() for line in log.splitlines() if blocks._ERROR.search(line)]
    if found or done.returncode != 0:
        reason = "; ".join(found[:2]) or f"exit code {done.returncode}"
        raise DriftError(f"{folder.name}: ngspice failed: {reason}; see {folder / 'drift_ring.log'}")
    return folder


def read_run(folder, condition, windows):
    """Ring frequencies of each window, after checking that the run saw the condition's supply and
    temperature; also returns the probe device's current."""
    try:
        data = blocks.read_columns(Path(folder) / "ring.dat", ["v(clk)", "v(vdd)", "v(ptemp)", "v(pcurrent)"])
    except blocks.BenchError as error:
        raise DriftError(str(error)) from None
    supply = float(data["v(vdd)"][-1])
    temperature = float(np.median(data["v(ptemp)"]))
    if abs(supply - condition.vdd) > VDD_TOLERANCE:
        raise DriftError(f"{Path(folder).name}: the supply ran at {supply:.4f} V, not {condition.vdd:.4f} V")
    if abs(temperature - condition.temp) > TEMPERATURE_TOLERANCE:
        raise DriftError(f"{Path(folder).name}: the run saw {temperature:.2f} C, not {condition.temp:.2f} C")
    try:
        frequencies = blocks.ring_frequencies(data, condition.vdd, windows)
    except blocks.BenchError as error:
        raise DriftError(f"{Path(folder).name}: {error}") from None
    return frequencies, float(data["v(pcurrent)"][-1]) * 1e-6


def check_probes(currents):
    """The probe's current must rise with temperature at one supply, or the models did not see .temp."""
    temperatures = sorted(currents)
    if len(temperatures) < 2:
        raise DriftError("fewer than two temperatures to check the probe against")
    values = [currents[t] for t in temperatures]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise DriftError(f"the probe's currents are not all positive: {values}")
    if any(b <= a for a, b in zip(values, values[1:])):
        pairs = ", ".join(f"{t:g} C {c * 1e9:.4g} nA" for t, c in zip(temperatures, values))
        raise DriftError(f"the probe's current does not rise with temperature ({pairs})")


def curve_points(band, estimate=None):
    return [(band, vctrl, REF_CM, TRIM) for vctrl in CURVE_VCTRL], ({band: estimate} if estimate else None)


def mid_preset(vdd):
    return LADDER["mid"] * vdd / LADDER_VDD


# Band search at the calibration point

def estimate_band(mid, target=TARGET):
    """Band whose middle-preset frequency is nearest the target on a geometric fit of those measured."""
    bands = sorted(mid)
    if len(bands) < 2:
        raise DriftError("fewer than two bands to estimate the target's band from")
    slope, intercept = np.polyfit(bands, np.log([mid[b] for b in bands]), 1)
    if not slope > 0:
        raise DriftError("the measured bands do not rise with the code")
    return int(min(max(round((math.log(target) - intercept) / slope), 0), BAND_CODES - 1))


def choose_band(mid, target=TARGET):
    """The band that the logic's search keeps: the highest band at or below the target, or the next
    one up where that is nearer, the lower on a tie. Raises if the measured bands do not decide it."""
    bands = sorted(mid)
    if any(mid[b] <= mid[a] for a, b in zip(bands, bands[1:])):
        raise DriftError("the measured bands do not rise with the code")
    below = [b for b in bands if mid[b] <= target]
    code = below[-1] if below else 0
    if code not in mid:
        raise DriftError("band 0 is not measured and every measured band runs above the target")
    if code + 1 >= BAND_CODES:
        return code
    if code + 1 not in mid:
        raise DriftError(f"band {code + 1} is not measured, so band {code} may not be the highest below the target")
    return code + 1 if abs(mid[code + 1] - target) < abs(mid[code] - target) else code


# Model

def loop_params(band, vctrl, frequencies, vdd):
    """The model with the ring's measured curve of one band at one condition. The paths keep the
    design's values; with no leak or offset they move only the phase error, not VCTRL."""
    data = LoopParams.nominal().to_dict()
    data.update(bands={str(band): [list(vctrl), list(frequencies)]},
                presets={name: level * vdd / LADDER_VDD for name, level in LADDER.items()},
                clamp=list(WINDOW), kp_reference=None, kp_bands={},
                generated_by="python3 -m sisal.drift (benches/drift_ring.sp)")
    return LoopParams(**data)


def lock_residual(params, band, vctrl, n=N, trim=TRIM):
    """Ring frequency less N·f_ref with the integral path at vctrl and the sample that holds it
    there against the leak, as the model's lock point balances them."""
    gi = params.gain_i(trim)
    sample = params.leak * (vctrl - params.leak_rest) / (gi + params.gi_memory)
    ring = vctrl + params.common_mode(sample)
    share = params.prop_share(n)
    return params.ring_frequency(band, ring) + params.gain_p(trim, band, ring) * share * sample - n * params.f_ref


def lock_state(params, band, n=N, trim=TRIM, window=WINDOW, margin=MARGIN):
    """VCTRL, phase error (degrees) and the frequency slack at the lock point. The slack is how far
    the loop's frequency at the margin's edges lies either side of N·f_ref, as a share of it, so it
    is positive while the lock point is inside the margin and moves in step with the drift. The
    clamp is opened so that a lock point outside the window still gives its VCTRL from the curve's
    straight ends."""
    opened = copy.copy(params)
    opened.clamp = (-1.0, 2.0)
    point = lock_point(opened, n, band, trim)
    below = -lock_residual(opened, band, window[0] + margin, n, trim)
    above = lock_residual(opened, band, window[1] - margin, n, trim)
    return point["vctrl"], math.degrees(point["theta"]), min(below, above) / (n * params.f_ref)


def slack(state, max_phase=MAX_PHASE_DEG):
    """Frequency slack and phase slack (degrees) of a lock state, each held at zero or above."""
    _, phase_deg, frequency_slack = state
    return frequency_slack, max_phase - abs(phase_deg)


def held_distance(distances, values):
    """Largest drift from the calibration point (distance 0) over which a slack stays at or above
    zero, interpolated between points; the last distance where it never falls below zero."""
    try:
        d = np.asarray(distances, dtype=float)
        s = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DriftError("distances and slacks must be numbers") from None
    if d.ndim != 1 or d.shape != s.shape or d.size == 0:
        raise DriftError("distances and slacks must be two lists of the same length")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(s))):
        raise DriftError("a distance or a slack is not finite")
    if d[0] != 0 or np.any(np.diff(d) <= 0):
        raise DriftError("distances must start at the calibration point and rise")
    if s[0] < 0:
        return 0.0
    for k in range(1, d.size):
        if s[k] < 0:
            return float(d[k - 1] + (d[k] - d[k - 1]) * s[k - 1] / (s[k - 1] - s[k]))
    return float(d[-1])


def direction(points, calibration, key, sign):
    """Distances and lock states from the calibration point one way along one drift."""
    centre = getattr(calibration, key)
    chosen = [(abs(getattr(c, key) - centre), state) for c, state in points.items()
              if getattr(c, key) == centre or sign * (getattr(c, key) - centre) > 0]
    return sorted(chosen, key=lambda item: item[0])


def held_along(points, calibration, key, sign):
    line = direction(points, calibration, key, sign)
    distances = [d for d, _ in line]
    window_held = held_distance(distances, [slack(state)[0] for _, state in line])
    phase_held = held_distance(distances, [slack(state)[1] for _, state in line])
    return min(window_held, phase_held)


def smallest_share(held, ranges):
    """Least share of the range held over the directions that have a range."""
    shares = [h / r for h, r in zip(held, ranges) if r > 0]
    if not shares:
        raise DriftError("no direction has a range to hold")
    if any(not math.isfinite(s) or s < 0 for s in shares):
        raise DriftError(f"a held share is not a positive number: {shares}")
    return min(shares)


# Bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DriftError(f"{', '.join(missing)} not set; run the bench through signoff")
    return {name: os.environ[name] for name in names}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def say(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise DriftError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def drift_bench():
    env = environment()
    start = cpu_seconds()
    folder = Path(env["SIGNOFF_DIR"]) / "drift"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise DriftError(f"{path} is missing")
    calibration = Condition(round(float(env["SIGNOFF_VDD"]), 4), float(env["SIGNOFF_TEMP"]))

    def ring(name, condition, points, estimates=None):
        stimulus, windows = blocks.ring_stimulus(condition.vdd, points, start=START, estimates=estimates, step=STEP)
        work = run_deck(folder / name, header, netlist, condition, stimulus)
        return read_run(work, condition, windows)

    # band search at the calibration point, middle preset
    level = mid_preset(calibration.vdd)
    mid = {}
    todo = list(FIRST_BANDS)
    band = None
    for attempt in range(SEARCH_RUNS):
        points = [(b, level, REF_CM, TRIM) for b in todo]
        frequencies, _ = ring(f"search{attempt}", calibration, points)
        mid.update(zip(todo, frequencies))
        say("search: " + ", ".join(f"band {b} {f / 1e9:.4f} GHz" for b, f in zip(todo, frequencies)))
        try:
            band = choose_band(mid)
            break
        except DriftError:
            guess = estimate_band(mid)
            todo = [b for b in range(guess - 1, guess + 2) if 0 <= b < BAND_CODES and b not in mid]
            if not todo:
                raise
    if band is None:
        raise DriftError(f"the band search did not settle in {SEARCH_RUNS} runs")

    # the band's curve at each condition
    conditions = sorted({calibration}
                        | {Condition(v, calibration.temp) for v in SUPPLY_POINTS}
                        | {Condition(calibration.vdd, t) for t in TEMPERATURE_POINTS},
                        key=lambda c: (c.vdd, c.temp))
    points, estimates = curve_points(band, SLOWEST * mid[band])
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {c: pool.submit(ring, c.name, c, points, estimates) for c in conditions}
        readings = {c: future.result() for c, future in futures.items()}
    check_probes({c.temp: current for c, (_, current) in readings.items() if c.vdd == calibration.vdd})

    # The calibration's curve also takes the search's point at the middle preset.
    curves = {c: (list(CURVE_VCTRL), list(frequencies)) for c, (frequencies, _) in readings.items()}
    low, high = readings[calibration][0]
    curves[calibration] = ([CURVE_VCTRL[0], level, CURVE_VCTRL[1]], [low, mid[band], high])

    # lock point of each condition
    models = {c: loop_params(band, *curves[c], c.vdd) for c in conditions}
    states = {}
    for condition, params in models.items():
        try:
            states[condition] = lock_state(params, band)
        except ModelError as error:
            raise DriftError(f"{condition.name}: {error}") from None
    v_cal = states[calibration][0]

    def change_at(condition):
        return 100 * float(np.mean(np.divide(readings[condition][0], readings[calibration][0])) - 1)

    for condition in conditions:
        vctrl, phase, margin = states[condition]
        say(f"{condition.vdd:.4f} V, {condition.temp:g} C: "
            + ", ".join(f"{f / 1e9:.4f} GHz at {v:.4g} V" for v, f in zip(*curves[condition]))
            + f", {change_at(condition):+.2f}% from the calibration's, lock at {vctrl:.4f} V with {phase:.2f} "
            f"degrees, {100 * margin:+.2f}% inside the margin")

    supply = {c: s for c, s in states.items() if c.temp == calibration.temp}
    temperature = {c: s for c, s in states.items() if c.vdd == calibration.vdd}
    held = {
        "supply_down_mv": 1e3 * held_along(supply, calibration, "vdd", -1),
        "supply_up_mv": 1e3 * held_along(supply, calibration, "vdd", 1),
        "temp_down_c": held_along(temperature, calibration, "temp", -1),
        "temp_up_c": held_along(temperature, calibration, "temp", 1),
    }
    ranges = {
        "supply_down_mv": 1e3 * (calibration.vdd - SUPPLY_RANGE[0]),
        "supply_up_mv": 1e3 * (SUPPLY_RANGE[1] - calibration.vdd),
        "temp_down_c": calibration.temp - TEMPERATURE_RANGE[0],
        "temp_up_c": TEMPERATURE_RANGE[1] - calibration.temp,
    }
    share = smallest_share([held[k] for k in held], [ranges[k] for k in held])

    figure("band", band)
    figure("vctrl_cal_v", v_cal)
    figure("f_mid_cal_ghz", mid[band] / 1e9)
    for name, value in held.items():
        figure(name, value)
    figure("held_share_pct", 100 * share)
    figure("f_vdd_low_pct", change_at(Condition(SUPPLY_RANGE[0], calibration.temp)))
    figure("f_vdd_high_pct", change_at(Condition(SUPPLY_RANGE[1], calibration.temp)))
    figure("f_cold_pct", change_at(Condition(calibration.vdd, TEMPERATURE_RANGE[0])))
    figure("f_hot_pct", change_at(Condition(calibration.vdd, TEMPERATURE_RANGE[1])))
    figure("cpu_s", cpu_seconds() - start)
    return 0


def main():
    try:
        return drift_bench()
    except (DriftError, ModelError, blocks.BenchError, OSError, ValueError, KeyError) as error:
        print(f"sisal.drift: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
