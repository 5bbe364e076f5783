"""Block measurements behind the model's parameters, on the corner's transistors."""

import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from sisal import measure
from sisal.model import BAND_CODES, TRIM_CODES, LoopParams

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
F_REF = 250e6
PERIOD = 1 / F_REF
REF_PEAK = 0.3
REF_CM = 0.35
EDGE = 20e-12
GAIN_CODES = (0, 16, 32, 48, 63)
# The loop and jitter benches run the middle codes alone, which hold the trims they use
MIDDLE_CODES = (16, 32, 48)
STEP_PHASE = math.radians(20)
# Cycles of one sign at each code, and the cycles that the fit leaves out after each change of trim,
# whose first updates carry the trim switches' kicks
SIGN_CYCLES = 3
FIT_SKIP = 2
ZERO_CYCLES = 4
PHASE_RAMP = 200e-12
DECAYS = np.linspace(0.0, 0.9, 91)
# XP is stepped by 20 mV, the size of the loop's own samples at the proportional hold, since the
# weak-inversion pair bends within 50 mV
XP_STEP = 0.02
# An XP step moves the ring by about 1%, so its points count twice as long and read the mean over
# their last six periods, where one pair of periods would carry a few percent of the step
XP_COUNT = 2
XP_PERIODS = 6
# Each band's curve at the presets and two levels between each pair
CURVE_THIRDS = 3
CURVE_EVERY = 3
RING_STEP = 4e-12
RING_SETTLE = 0.15e-9
SETTLED = 2e-4
MAX_RATIO = 0.8
BAND_TOLERANCE = 0.003

# The same lines that make sign-off void a run
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                    r"^Too (few|many) parameters for subcircuit", re.I | re.M)


class BenchError(RuntimeError):
    """A simulation or a measurement that gives no usable figure."""


# ngspice runs

class Runner:
    """Runs the model bench's decks one at a time in folders of their own, with the corner's header."""

    def __init__(self, folder, header, netlist, vdd, decks=DECKS):
        self.decks = Path(decks)
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.cpu = {}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    def run(self, deck, stimulus, minutes=20, template=None):
        """Runs TEMPLATE.sp (DECK.sp by default) of the runner's deck folder with the stimulus and
        returns its run folder."""
        template = template or deck
        work = self.folder / deck
        if work.exists():
            shutil.rmtree(work)
        work.mkdir()
        shutil.copy(self.header, work / "header.spice")
        shutil.copy(self.netlist, work / "cells.spice")
        shutil.copy(ROOT / "spice" / "integrator.sp", work / "integrator.spice")
        (work / "stimulus.spice").write_text(stimulus)
        shutil.copy(self.decks / f"{template}.sp", work / f"{deck}.sp")

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        try:
            done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=work, env=environment,
                                  capture_output=True, text=True, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck}: ngspice ran past {minutes} minutes") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[deck] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

        log = done.stdout + done.stderr
        (work / f"{deck}.log").write_text(log)
        found = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
        if found or done.returncode != 0:
            reason = "; ".join(found[:2]) or f"exit code {done.returncode}"
            raise BenchError(f"{deck}: ngspice failed: {reason}; see {work / (deck + '.log')}")
        return work


def read_columns(path, names):
    """Columns of a wrdata file written with one time scale and vector names."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} is missing or empty")
    with open(path) as handle:
        header = handle.readline().split()
    expected = ["time"] + list(names)
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise BenchError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds too few rows or values that are not finite")
    return {name: data[:, index] for index, name in enumerate(["time"] + [n.lower() for n in names])}


# Stimulus

def steps(changes, edge=EDGE):
    """PWL text of a level that takes each (time, value) from that time on; the first holds from 0."""
    (_, first), rest = changes[0], changes[1:]
    points = [f"0 {first:.6g}"]
    level = first
    for time, value in rest:
        if value == level:
            continue
        points += [f"{time - edge / 2:.9g} {level:.6g}", f"{time + edge / 2:.9g} {value:.6g}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def code_sources(prefix, width, changes, vdd):
    """Inverted sources for code bits driven through the deck's inverters (n<prefix><bit>)."""
    lines = []
    for bit in range(width):
        levels = [(time, vdd * (1 - ((code >> bit) & 1))) for time, code in changes]
        lines.append(f"Vn{prefix}{bit} n{prefix}{bit} 0 {steps(levels)}")
    return lines


def rising(time, values, level):
    return measure.crossing_times(time, values, level, "rising")


def falling(time, values, level):
    return measure.crossing_times(time, values, level, "falling")


# Counter phases

def counter_stimulus(vdd, f_ring=6e9, stop=9.8e-9):
    period = 1 / f_ring
    return "\n".join([
        f"Vck ck0 0 pulse(0 {vdd} 0 {0.2 * period:.6g} {0.2 * period:.6g} {0.3 * period:.6g} {period:.6g})",
        f".tran 3p {stop:.6g} 0 3p uic", ""])


def counter_timing(data, vdd, n=24, f_ring=6e9):
    """Phase instants after the sampling instant (TRACK's fall), from the last whole count."""
    half = vdd / 2
    time = data["time"]
    falls = falling(time, data["v(track)"], half)
    period = n / f_ring
    falls = falls[falls > 2 * period / 3]
    if falls.size < 2:
        raise BenchError(f"the counter gave {falls.size} sampling instants after its start, fewer than two")
    spacing = np.diff(falls)
    if np.any(np.abs(spacing - period) > 0.02 * period):
        raise BenchError(f"the counter's sampling instants are {spacing * 1e9} ns apart, not {period * 1e9:.4g} ns")
    mark = falls[-2]

    def after(edges, name):
        later = edges[(edges > mark) & (edges < mark + period)]
        if later.size == 0:
            raise BenchError(f"no {name} within a count after the sampling instant at {mark * 1e9:.4g} ns")
        return float(later[0] - mark)

    ph1, ph2 = data["v(ph1)"], data["v(ph2)"]
    timing = {
        "ph1_rise": after(rising(time, ph1, half), "PH1 rise"),
        "ph1_fall": after(falling(time, ph1, half), "PH1 fall"),
        "ph2_rise": after(rising(time, ph2, half), "PH2 rise"),
        "ph2_fall": after(falling(time, ph2, half), "PH2 fall"),
        "track_rise": after(rising(time, data["v(track)"], half), "TRACK rise"),
    }
    divclk = rising(time, data["v(divclk)"], half)
    if divclk.size == 0:
        raise BenchError("DIVCLK never rises")
    nearest = divclk[np.argmin(np.abs(divclk - mark))]
    timing["divclk"] = float(measure.wrap(nearest - mark, period))
    if not timing["ph1_rise"] < timing["ph1_fall"] < timing["ph2_rise"] < timing["ph2_fall"] < timing["track_rise"]:
        raise BenchError(f"the counter's phases are out of order: {timing}")
    return timing


# OTA limits

def ota_stimulus(start=3e-9, stop=23e-9):
    return "\n".join([
        f"Vinn inn 0 pwl(0 0.40 {start:.6g} 0.40 {stop:.6g} 0.30)",
        f".tran 5p {stop:.6g} 0 20p uic", ""])


def ota_window(data, start=3e-9, stop=23e-9):
    """Output range over which the OTA keeps at least half its peak gain, from a slow input ramp.

    The output reaches nearly to the rails, but the integrator leaks and slows past this window,
    so the model clamps VCTRL at its edges.
    """
    time = data["time"]
    inside = (time > start + 0.5e-9) & (time < stop)
    inn, out = data["v(inn)"][inside], data["v(out)"][inside]
    grid = np.linspace(inn.max(), inn.min(), 401)
    order = np.argsort(inn)
    level = np.interp(grid, inn[order], out[order])
    gain = -np.gradient(level, grid)
    peak = gain.max()
    if not peak > 2:
        raise BenchError(f"the OTA's peak gain is {peak:.3g}, too low to be read as a loop filter")
    held = np.flatnonzero(gain >= 0.5 * peak)
    low, high = level[held[0]], level[held[-1]]
    return float(min(low, high)), float(max(low, high)), float(peak)


# Sampler, integral path and proportional hold

def paths_plan(leak=True, codes=GAIN_CODES):
    """Settings of each cycle: preset select (None when released), REF phase, trim and role.

    Each code runs SIGN_CYCLES cycles of a positive sample and as many of a negative one, since
    samples that alternate every cycle give only the difference of a gain and its memory. Zero
    phase follows the last code. Without leak, the drifts at the high and low presets, which give
    only the leak, are left out."""
    hold = lambda psel, role: dict(psel=psel, phase=0.0, trim=32, role=role)
    plan = [hold(0, "preset")] * 3 + [hold(None, "release")]
    for code in codes:
        plan += [dict(psel=None, phase=STEP_PHASE, trim=code, role=f"gain_plus_{code}")] * SIGN_CYCLES
        plan += [dict(psel=None, phase=-STEP_PHASE, trim=code, role=f"gain_minus_{code}")] * SIGN_CYCLES
    plan += [hold(None, "drift_mid")] * ZERO_CYCLES
    for name, psel in (("high", 2), ("low", 1)) if leak else ():
        plan += [hold(psel, "preset")] * 2 + [hold(None, "release")] + [hold(None, f"drift_{name}")] * 2
    return plan


def ramp_centre(old, new, f_ref=F_REF):
    """Time after a sampling instant at which REF's phase moves from old to new (radians).

    The old and the new sinusoid have the same slope where their mean angle is pi, on REF's
    falling side, and there their running integrals are equal, so REF's mean holds across the
    change and VCMR, which filters REF, moves only with the circuits' own charge.
    """
    return (math.pi - 0.5 * (old + new)) / (2 * math.pi * f_ref)


def paths_stimulus(vdd, timing, plan, mark=1e-9):
    """Phases as the counter makes them, and per-cycle codes and REF phase changed after PH2."""
    T = PERIOD
    width = lambda start, stop: stop - start - EDGE
    lines = [
        f".param tmark={mark:.6g}",
        f"Vtrack ntrack 0 pulse({vdd} 0 {mark + timing['track_rise'] - T:.6g} {EDGE} {EDGE} "
        f"{width(timing['track_rise'] - T, 0):.6g} {T:.6g})",
        f"Vph1 nph1 0 pulse({vdd} 0 {mark + timing['ph1_rise']:.6g} {EDGE} {EDGE} "
        f"{width(timing['ph1_rise'], timing['ph1_fall']):.6g} {T:.6g})",
        f"Vph2 nph2 0 pulse({vdd} 0 {mark + timing['ph2_rise']:.6g} {EDGE} {EDGE} "
        f"{width(timing['ph2_rise'], timing['ph2_fall']):.6g} {T:.6g})",
    ]

    # each cycle's codes apply from the change point after the previous PH2
    change = 0.5 * (timing["ph2_fall"] + timing["track_rise"])
    starts = [0.0] + [mark + (k - 1) * T + change for k in range(1, len(plan))]
    # REF's phase moves in a slow ramp while the sampler holds, since a sharp jump stalls the time
    # step, centred where the old and the new sinusoid have the same slope.
    ramps = [(0.0, plan[0]["phase"])]
    for k in range(1, len(plan)):
        old, new = plan[k - 1]["phase"], plan[k]["phase"]
        centre = ramp_centre(old, new)
        if new != old and not timing["ph1_fall"] < centre - PHASE_RAMP / 2 < centre + PHASE_RAMP / 2 < timing["track_rise"]:
            raise BenchError(f"REF's phase ramp at {centre * 1e12:.0f} ps after the sample leaves the hold "
                             f"between PH1's fall and TRACK's rise")
        ramps.append((mark + (k - 1) * T + centre, new))
    lines.append(f"Vphase phase 0 {steps(ramps, PHASE_RAMP)}")
    lines.append(f"Vpreset npreset 0 {steps([(t, 0 if c['psel'] is not None else vdd) for t, c in zip(starts, plan)])}")
    psel = [(t, c["psel"] if c["psel"] is not None else 0) for t, c in zip(starts, plan)]
    lines.append(f"Vpsel1 npsel1 0 {steps([(t, vdd * (1 - (p >> 1 & 1))) for t, p in psel])}")
    lines.append(f"Vpsel0 npsel0 0 {steps([(t, vdd * (1 - (p & 1))) for t, p in psel])}")
    lines += code_sources("trim", 6, [(t, c["trim"]) for t, c in zip(starts, plan)], vdd)
    # past the REF crossing after the last sample, which its phase error needs
    stop = mark + len(plan) * T + 0.2e-9
    lines.append(f".tran 2p {stop:.6g} 0 5p uic")
    return "\n".join(lines) + "\n"


def memory_columns(sample, codes, used, k, decay):
    """Regressors of each code's memory at cycle k: the samples taken at that code before k, the
    last one whole and each earlier one by a further factor of decay."""
    row = np.zeros(len(used))
    for j in range(1, k + 1):
        if sample[k - j] == 0:
            continue
        if codes[k - j] not in used:
            raise BenchError(f"cycle {k - j} carries a sample at trim {codes[k - j]}, which no fitted cycle uses")
        row[used.index(codes[k - j])] += decay ** (j - 1) * sample[k - j]
    return row


def fit_integral(sample, level, codes, rows, decays=DECAYS):
    """Integral gain and memory at each code, with one decay for all, from VCTRL's level against
    VCMR after each update:

        level(k) - level(k-1) = g(c_k)·x(k) + sum over j >= 1 of m(c_{k-j})·r^(j-1)·x(k-j) + drift

    where c is the trim of each cycle and x its sample (zero in a cycle held at a preset), by least
    squares over the given cycles, with r the best of the decays and then refined about it. The
    step of a steady sample at code c is g(c) + m(c)/(1 - r)."""
    sample = np.asarray(sample, dtype=float)
    level = np.asarray(level, dtype=float)
    rows = sorted(rows)
    if not rows or rows[0] < 1 or rows[-1] >= level.size or sample.size != level.size or len(codes) != level.size:
        raise BenchError("the paths run's fit names cycles outside the run")
    if not np.all(np.isfinite(sample)) or not all(np.isfinite(level[[k - 1, k]]).all() for k in rows):
        raise BenchError("the paths run gave a sample or a level that is not a number")
    used = sorted({codes[k] for k in rows})
    for code in used:
        signs = [sample[k] for k in rows if codes[k] == code]
        if not (max(signs) > 0 > min(signs)):
            raise BenchError(f"trim {code} has fitted cycles of one sign alone, which cannot separate its gain from "
                             f"its memory")
    steps_v = np.array([level[k] - level[k - 1] for k in rows])

    def solve(decay):
        matrix = np.zeros((len(rows), 2 * len(used) + 1))
        for row, k in enumerate(rows):
            matrix[row, used.index(codes[k])] = sample[k]
            matrix[row, len(used):-1] = memory_columns(sample, codes, used, k, decay)
            matrix[row, -1] = 1.0
        if len(rows) <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise BenchError("the paths run's cycles cannot separate the integral gains from their memories")
        solution, *_ = np.linalg.lstsq(matrix, steps_v, rcond=None)
        return float(np.sum((matrix @ solution - steps_v) ** 2)), solution

    scores = [solve(decay)[0] for decay in decays]
    best = int(np.argmin(scores))
    spacing = decays[1] - decays[0] if len(decays) > 1 else 0.0
    fine = np.linspace(max(decays[0], decays[best] - spacing), min(decays[-1], decays[best] + spacing), 41)
    decay = float(fine[int(np.argmin([solve(value)[0] for value in fine]))])
    residual, solution = solve(decay)
    return {"gain": {code: float(solution[i]) for i, code in enumerate(used)},
            "memory": {code: float(solution[len(used) + i]) for i, code in enumerate(used)},
            "decay": decay, "drift": float(solution[-1]), "rms": math.sqrt(residual / len(rows))}


def integral_steps(fit, sample, codes, cycles):
    """Steps of VCTRL that the fitted gains and memories give at the cycles, without the drift."""
    used = sorted(fit["gain"])
    memories = np.array([fit["memory"][code] for code in used])
    return np.array([fit["gain"][codes[k]] * sample[k]
                     + memory_columns(sample, codes, used, k, fit["decay"]) @ memories for k in cycles])


def fit_cycles(roles, codes, needed, skip=FIT_SKIP):
    """Cycles whose own update and the `skip` before it were released at the same trim, so that
    neither a release nor a change of trim kicks the step that the fit reads."""
    needed = set(needed)
    return [k for k in range(skip, len(roles))
            if all(k - j in needed and codes[k - j] == codes[k] and not roles[k - j].startswith(("release", "preset"))
                   for j in range(1, skip + 1)) and k in needed]


def fit_common(sample, common, rows):
    """VCMR's motion as dv(k) = g·x(k) - c·(v(k-1) - rest); returns g and c."""
    matrix = np.column_stack([[sample[k] for k in rows], [common[k - 1] for k in rows], np.ones(len(rows))])
    if np.linalg.matrix_rank(matrix) < 3:
        raise BenchError("the paths run's cycles cannot separate VCMR's gain from its leak")
    steps_v = np.array([common[k] - common[k - 1] for k in rows])
    (gain, slope, _), *_ = np.linalg.lstsq(matrix, steps_v, rcond=None)
    return float(gain), float(-slope)


def paths_figures(data, vdd, timing, plan, mark=1e-9):
    """Amplitude, gains, hold memory, update instants, presets, offset and leak from the paths run."""
    time = data["time"]
    half = vdd / 2
    T = PERIOD
    instants, errors = measure.phase_errors(time, data["v(ref)"], data["v(track)"], T,
                                            ref_level=REF_CM, gate_level=half)
    nominal = mark + np.arange(len(plan)) * T
    found = np.full(len(plan), np.nan)
    error = np.full(len(plan), np.nan)
    for k, expected in enumerate(nominal):
        close = np.flatnonzero(np.abs(instants - expected) < 0.25 * T)
        if close.size == 1:
            found[k], error[k] = instants[close[0]], errors[close[0]]
    roles = [c["role"] for c in plan]
    needed = [k for k, role in enumerate(roles) if not role.startswith("preset")]
    if np.any(np.isnan(found[needed])):
        raise BenchError("a released cycle of the paths run has no sampling instant")

    vcmr = data["v(vcmr)"]
    ph1 = rising(time, data["v(ph1)"], half)
    ph2 = rising(time, data["v(ph2)"], half)

    def next_edge(edges, after):
        later = edges[edges > after]
        if later.size == 0:
            raise BenchError(f"no phase edge after {after * 1e9:.4g} ns")
        return later[0]

    # held sample, proportional hold and VCTRL after each update
    # VCTRL is read against VCMR where the hold opens, since the OTA's output follows VCMR and VCMR
    # itself moves with the reset charge of every cycle; that motion is measured apart below.
    hold, xp, after, common, t_p, t_i = (np.full(len(plan), np.nan) for _ in range(6))
    for k in needed:
        s = found[k]
        p1, p2 = next_edge(ph1, s), next_edge(ph2, s)
        opened = s + timing["ph2_fall"]
        settled = opened + 0.35e-9
        hold[k] = np.interp(p1 - 3e-12, time, data["v(xsampler.hold)"] - vcmr)
        xp[k] = np.interp(p2, time, data["v(xp)"] - vcmr)
        common[k] = np.interp(opened, time, vcmr)
        after[k] = np.interp(settled, time, data["v(vctrl)"]) - common[k]

        # 50% points of the XP and VCTRL steps
        for trace, start, stop, store in (("v(xp)", p1 - 3e-12, p2, t_p), ("v(vctrl)", p2 - 5e-12, opened, t_i)):
            a, b = np.interp(start, time, data[trace]), np.interp(stop, time, data[trace])
            if abs(b - a) < 0.2e-3:
                continue
            inside = (time >= start) & (time <= stop)
            crossings = measure.crossing_times(time[inside], data[trace][inside] * np.sign(b - a),
                                               0.5 * (a + b) * np.sign(b - a))
            if crossings.size:
                store[k] = crossings[0] - s

    gain_cycles = [k for k, role in enumerate(roles) if role.startswith("gain_")]
    sines = np.sin(2 * math.pi * F_REF * error)

    # amplitude at the hold
    fit = np.polyfit(sines[gain_cycles], hold[gain_cycles], 1)
    amplitude, hold_offset = float(fit[0]), float(fit[1])

    # proportional hold: XP(k) = a·x(k) + b·XP(k-1)
    rows = [k for k in gain_cycles if k - 1 in needed]
    matrix = np.column_stack([hold[rows], xp[[k - 1 for k in rows]], np.ones(len(rows))])
    (share, memory, _), *_ = np.linalg.lstsq(matrix, xp[rows], rcond=None)

    # Integral path: each code's gain and memory with one decay, from the cycles that no release or
    # change of trim kicks. The model carries one memory of one cycle, so it takes trim 32's whole
    # memory m/(1 - r) as that, and each code's gain is its steady step less that memory.
    trims = [plan[k]["trim"] for k in range(len(plan))]
    charge = np.where(np.isin(np.arange(len(plan)), needed), hold, 0.0)
    clean = fit_cycles(roles, trims, needed)
    rows = [k for k in clean if roles[k].startswith(("gain_", "drift_mid"))]
    fit = fit_integral(charge, after, trims, rows)
    steady = {code: fit["gain"][code] + fit["memory"][code] / (1 - fit["decay"]) for code in fit["gain"]}
    gi_memory = steady[32] - fit["gain"][32] if 32 in steady else None
    if gi_memory is None:
        raise BenchError("the paths run's fit has no trim 32")
    gi = {code: value - gi_memory for code, value in steady.items()}
    rows = [k for k in needed if k - 1 in needed and not roles[k - 1].startswith("release")]
    cm_gain, cm_leak = fit_common(hold, common, rows)

    # Drift with the reference at zero phase, at three VCTRL levels or at the middle one alone,
    # from the cycles that no release or change of trim kicks: what remains of each step once the
    # fitted path has taken its share of the ideal sample A·sin, so that the offset holds the hold's
    # own offset as well.
    ideal = np.where(np.isin(np.arange(len(plan)), needed), amplitude * np.nan_to_num(sines), 0.0)
    drifts, levels = [], []
    names = [name for name in ("mid", "high", "low") if f"drift_{name}" in roles]
    unkicked = set(fit_cycles(roles, trims, needed, 1))
    for name in names:
        cycles = [k for k, role in enumerate(roles) if role == f"drift_{name}" and k in unkicked]
        if not cycles:
            raise BenchError(f"the paths run has no drift cycle at the {name} preset clear of a release")
        steps_v = np.array([after[k] - after[k - 1] for k in cycles])
        drifts.append(float(np.mean(steps_v - integral_steps(fit, ideal, trims, cycles))))
        levels.append(float(np.mean(after[cycles] + common[cycles])))
    slope = np.polyfit(levels, drifts, 1)[0] if len(levels) > 1 else 0.0
    leak = max(0.0, float(-slope))
    rest = levels[0]
    offset = drifts[0] / steady[32]

    # preset levels, the ladder's taps that VCTRL settles to
    settled = time > mark + 2 * T
    presets = {name: float(np.mean(data[f"v({tap})"][settled]))
               for name, tap in (("low", "vpl"), ("mid", "vpm"), ("high", "vph"))}

    update_p = float(np.nanmedian(t_p[gain_cycles]))
    update_i = float(np.nanmedian(t_i[gain_cycles]))
    if not (np.isfinite(update_p) and np.isfinite(update_i)):
        raise BenchError("the update instants could not be read from the paths run")

    refclk = rising(time, data["v(refclk)"], half)
    zeros = rising(time, data["v(ref)"], REF_CM)
    late = refclk[refclk > 20e-9]
    delays = [measure.wrap(edge - zeros[np.argmin(np.abs(zeros - edge))], T) for edge in late]
    if not delays:
        raise BenchError("REFCLK never rises after the coupling has settled")

    return {
        "amplitude": amplitude, "hold_offset_v": hold_offset, "offset": float(offset),
        "xp_share": float(share), "prop_memory": float(memory), "gi_codes": gi,
        "cm_gain": float(cm_gain), "cm_leak": cm_leak, "gi_memory": float(gi_memory),
        "gi_fit": fit, "gi_steady": steady,
        "leak": leak, "leak_rest": rest, "drift_v": dict(zip(names, drifts)),
        "drift_levels": dict(zip(names, levels)),
        "presets": presets, "update_p": update_p, "update_i": update_i,
        "refclk_delay": float(np.median(delays)),
    }


# Ring table

def band_window(band, scale=1.0, estimate=None):
    """Settling and counting time of one ring point: before any frequency is known, 2.6 cycles of
    a curve that the slow corner's ring beats by about a quarter; after, five cycles at 95% of the
    band's measured frequency, so that five rising edges fall inside."""
    if estimate is None:
        return RING_SETTLE, 2.6 / (1.5e9 * 1.037 ** band) * scale
    return RING_SETTLE, 4.8 / (0.95 * estimate) * scale


def ring_stimulus(vdd, points, start=3e-9, estimates=None, step=RING_STEP):
    """Points of (band, vctrl, xp, trim), each held for its settling and counting windows."""
    changes, windows = [], []
    end = start
    for band, vctrl, xp, trim in points:
        estimate = estimates[band] if estimates else None
        settle, count = band_window(band, 1.2 if vctrl < 0.3 else 1.0, estimate)
        if xp != REF_CM:
            count *= XP_COUNT
        if changes:
            # A carry through several code bits kicks the ring by up to 7% (band 15 to 16, tt), so
            # each bit that changes adds its own settling time.
            flips = bin(band ^ changes[-1][1]).count("1") + bin(trim ^ changes[-1][4]).count("1")
            changes.append((end + EDGE / 2, band, vctrl, xp, trim))
            begin = end + settle * max(1, flips)
        else:
            changes.append((0.0, band, vctrl, xp, trim))
            begin = start
        windows.append((begin, begin + count))
        end = begin + count
    lines = code_sources("band", 5, [(c[0], c[1]) for c in changes], vdd)
    lines += code_sources("trim", 6, [(c[0], c[4]) for c in changes], vdd)
    lines.append(f"Vctrl vctrl 0 {steps([(c[0], c[2]) for c in changes], 10e-12)}")
    lines.append(f"Vxp xp 0 {steps([(c[0], c[3]) for c in changes], 10e-12)}")
    stop = windows[-1][1] + 20e-12
    lines.append(f".tran {step:.3g} {stop:.6g} 0 {step:.3g} uic")
    return "\n".join(lines) + "\n", windows


def settled_frequency(edges):
    """Frequency over the last two periods of a window, carried on to where the ring settles.

    The prescaler loads the ring unequally on alternate cycles, so its periods alternate by about
    0.4% and only pairs of periods are read. After a step the pairs approach their end value
    geometrically, and three overlapping pairs that shrink by a steady ratio give it (Aitken's
    extrapolation); pairs that do not shrink that way are taken as they are.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise BenchError(f"{edges.size} rising edges, fewer than the three of a prescaler cycle")
    pairs = 2 / (edges[2:] - edges[:-2])
    if not np.all(np.isfinite(pairs) & (pairs > 0)):
        raise BenchError("the ring's edges are not in time order")
    last = float(pairs[-1])
    if pairs.size < 3:
        return last
    first, second = pairs[-2] - pairs[-3], pairs[-1] - pairs[-2]
    if abs(first) < SETTLED * last or not 0 < second / first <= MAX_RATIO:
        return last
    return last - second * second / (second - first)


def mean_frequency(edges, periods=XP_PERIODS):
    """Mean frequency over the last whole periods of a window, an even number of them, leaving at
    least two for the ring to settle."""
    edges = np.asarray(edges, dtype=float)
    count = min(periods, 2 * ((edges.size - 3) // 2))
    if count < 2:
        return settled_frequency(edges)
    span = edges[-1] - edges[-1 - count]
    if not span > 0:
        raise BenchError("the ring's edges are not in time order")
    return float(count / span)


def ring_frequencies(data, vdd, windows, averaged=()):
    """Each window's frequency; the windows numbered in averaged take the mean over their last
    periods instead of the last pair carried on to where the ring settles."""
    time, clock = data["time"], data["v(clk)"]
    edges = rising(time, clock, vdd / 2)
    result = []
    for index, (low, high) in enumerate(windows):
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < 3:
            raise BenchError(f"the ring gave {inside.size} edges between {low * 1e9:.4g} and {high * 1e9:.4g} ns")
        result.append(mean_frequency(inside) if index in averaged else settled_frequency(inside))
    return result


def search_band(mid, target):
    """The band that the logic's search keeps: binary over the bits at the middle preset, then the
    nearer of the result and the next band up, the lower on a tie."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if mid[code + bit] <= target:
            code += bit
    if code + 1 < BAND_CODES and abs(mid[code + 1] - target) < abs(mid[code] - target):
        code += 1
    return code


def search_candidates(mid, target, window=64):
    """Bands that the logic's search may keep, given that each of its counts may read either whole
    number next to the true ratio.

    The search ends on the highest band at or below the target or on the next one up, keeping the
    one whose count is nearer the window and the lower on a tie.
    """
    lower = max([band for band in range(BAND_CODES) if mid[band] <= target], default=0)
    if lower + 1 >= BAND_CODES:
        return [lower]
    below = window * mid[lower] / target
    above = window * mid[lower + 1] / target
    kept = set()
    for low in {math.floor(below), math.ceil(below)}:
        for high in {math.floor(above), math.ceil(above)}:
            kept.add(lower + 1 if abs(high - window) < abs(low - window) else lower)
    return sorted(kept)


# Whole measurement

def every_nth(bands, keep, step=2):
    """Every step-th band of a sorted list, with both ends and the band to keep."""
    if not bands:
        raise BenchError("no ring bands to measure")
    return sorted(set(bands[::step]) | {bands[0], bands[-1], keep})


def xp_gain(table, band, level, code=32, step=XP_STEP):
    """Ring frequency change per volt of XP from the points at XP = VCMR ± step, in Hz/V."""
    try:
        high, low = table[(band, level, REF_CM + step, code)], table[(band, level, REF_CM - step, code)]
    except KeyError as missing:
        raise BenchError(f"the ring run has no point {missing}") from None
    gain = (high - low) / (2 * step)
    if not (math.isfinite(gain) and gain > 0):
        raise BenchError(f"band {band} at {level:.4f} V reads an XP gain of {gain:.4g} Hz/V")
    return gain


def curve_levels(presets, thirds=CURVE_THIRDS):
    """VCTRL levels of a band's curve: the three presets and thirds - 1 levels between each pair."""
    low, middle, high = presets["low"], presets["mid"], presets["high"]
    below = [low + (middle - low) * i / thirds for i in range(thirds)]
    above = [middle + (high - middle) * i / thirds for i in range(thirds)]
    return below + above + [high]


def interpolate_codes(measured):
    codes = sorted(measured)
    return [float(np.interp(code, codes, [measured[c] for c in codes])) for code in range(TRIM_CODES)]


def measure_blocks(runner, ndivs=range(12, 25), log=print, bands=None, leak=True, codes=GAIN_CODES):
    """Every parameter of the model at the runner's corner. With bands given, the sweep of every
    band at the middle preset is left out and only those bands are measured. Without leak, the
    paths run leaves out the drifts at the high and low presets and the leak is taken as zero.
    The trim's gains are measured at the codes given, and held beyond the outer ones."""
    if 32 not in codes or list(codes) != sorted(set(codes)):
        raise BenchError(f"the trim codes {codes} must rise and hold 32")
    vdd = runner.vdd

    # counter phases at N = 24
    work = runner.run("counter", counter_stimulus(vdd))
    timing = counter_timing(read_columns(work / "counter.dat", ["v(ck)", "v(track)", "v(ph1)", "v(ph2)", "v(divclk)"]), vdd)
    log(f"counter: {', '.join(f'{k} {v * 1e12:.1f} ps' for k, v in timing.items())}")

    # OTA limits
    work = runner.run("ota", ota_stimulus())
    *clamp, ota_gain = ota_window(read_columns(work / "ota.dat", ["v(out)", "v(inn)"]))
    log(f"ota: half-gain window {clamp[0]:.4f} to {clamp[1]:.4f} V, peak gain {ota_gain:.1f}")

    # sampler and both paths
    plan = paths_plan(leak=leak, codes=codes)
    work = runner.run("paths", paths_stimulus(vdd, timing, plan))
    names = ["v(ref)", "v(vcmr)", "v(track)", "v(ph1)", "v(ph2)", "v(xsampler.hold)", "v(xp)", "v(vctrl)",
             "v(refclk)", "v(vpl)", "v(vpm)", "v(vph)"]
    paths = paths_figures(read_columns(work / "paths.dat", names), vdd, timing, plan)
    log(f"paths: amplitude {paths['amplitude']:.4f} V, XP share {paths['xp_share']:.4f}, "
        f"memory {paths['prop_memory']:.4f}, gi {paths['gi_codes']}, leak {paths['leak']:.4g}, "
        f"VCMR gain {paths['cm_gain']:.4g} and leak {paths['cm_leak']:.4g}, integral memory {paths['gi_memory']:.4g}, "
        f"offset {paths['offset'] * 1e3:.3f} mV, updates {paths['update_p'] * 1e12:.0f} and "
        f"{paths['update_i'] * 1e12:.0f} ps, presets {paths['presets']}")
    presets = paths["presets"]

    # every band at the middle preset
    if bands is None:
        points = [(band, presets["mid"], REF_CM, 32) for band in range(BAND_CODES)]
        stimulus, windows = ring_stimulus(vdd, points)
        work = runner.run("ring_bands", stimulus, template="ring")
        mid = ring_frequencies(read_columns(work / "ring.dat", ["v(clk)"]), vdd, windows)
        log("ring bands: " + " ".join(f"{f / 1e9:.4f}" for f in mid))
        if any(b <= a for a, b in zip(mid, mid[1:])):
            raise BenchError("the ring's bands do not rise with the code at the middle preset")

        # The candidates also allow for the sweep's own error, a few hundredths of a percent.
        chosen = {n: search_band(mid, n * F_REF) for n in ndivs}
        bands = sorted({band for n in ndivs for scale in (1 - BAND_TOLERANCE, 1, 1 + BAND_TOLERANCE)
                        for band in search_candidates(mid, n * F_REF * scale)})
        reference = chosen[max(ndivs)]
    else:
        mid = None
        bands = sorted(bands)
        chosen = {n: bands[0] for n in ndivs}
        reference = bands[0]

    # Curves at every third band in use and the XP gain at every other of those, both ends and
    # the reference band always, the rest by interpolation over the band code; the shape and the
    # gain change by under 1% from one band to the next. Each band's run takes its XP steps first
    # and then its curve, since curve levels among the XP steps moved the XP gain by 8% through
    # the ring's settling. The XP gain is read at the middle preset, and in the reference band at
    # all three, for the gain's share by VCTRL. Every run starts where the last one ended, to keep
    # each step small.
    measured = every_nth(bands, reference, CURVE_EVERY)
    with_gain = every_nth(measured, reference)
    low, high = presets["low"], presets["high"]
    levels = curve_levels(presets)
    points = []
    last = levels[0]
    for band in measured:
        ended = last
        gain_levels = list(presets.values()) if band == reference else [presets["mid"]] if band in with_gain else []
        for level in sorted(gain_levels, key=lambda level: abs(level - last)):
            points += [(band, level, REF_CM - XP_STEP, 32), (band, level, REF_CM + XP_STEP, 32)]
            last = level
        # the curve starts at its end nearer the last point, or on a tie nearer the last curve's end
        start = min((levels[0], levels[-1]), key=lambda level: (abs(level - last), abs(level - ended)))
        points += [(band, level, REF_CM, 32) for level in (levels if start == levels[0] else levels[::-1])]
        last = points[-1][1]
    for code in codes[::-1]:
        if code != 32:
            points += [(reference, presets["mid"], REF_CM + XP_STEP, code),
                       (reference, presets["mid"], REF_CM - XP_STEP, code)]
    stimulus, windows = ring_stimulus(vdd, points, estimates=mid)
    work = runner.run("ring_curves", stimulus, template="ring")
    stepped = {index for index, point in enumerate(points) if point[2] != REF_CM}
    frequencies = ring_frequencies(read_columns(work / "ring.dat", ["v(clk)"]), vdd, windows, stepped)
    table = dict(zip(points, frequencies))

    def at(band, level, xp=REF_CM, code=32):
        return table[(band, level, xp, code)]

    def gain(band, code=32, level=presets["mid"]):
        return xp_gain(table, band, level, code)

    # Each measured band's curve as its shape against its own middle level; a band of the sweep is
    # scaled to the sweep's own reading there, which the logic's search counts.
    shape = {band: [at(band, level) / at(band, presets["mid"]) for level in levels] for band in measured}
    measured_gain = {band: gain(band) for band in with_gain}
    curves = {band: ([presets["mid"]], [mid[band]]) for band in range(BAND_CODES)} if mid else {}
    per_volt = {}
    for band in bands:
        centre = mid[band] if mid is not None else at(band, presets["mid"])
        ratios = [float(np.interp(band, measured, [shape[b][i] for b in measured])) for i in range(len(levels))]
        curves[band] = (list(levels), [ratio * centre for ratio in ratios])
        per_volt[band] = float(np.interp(band, with_gain, [measured_gain[b] for b in with_gain]))
    kp_share = {"vctrl": [low, presets["mid"], high],
                "share": [gain(reference, level=level) / gain(reference) for level in (low, presets["mid"], high)]}
    kp_codes = {code: gain(reference, code) * paths["xp_share"] for code in codes if code != 32}
    kp_codes[32] = per_volt[reference] * paths["xp_share"]
    log(f"ring curves: bands {bands}, measured {measured} at {len(levels)} levels, XP gain in {with_gain}, "
        f"XP gain at trim 32 {per_volt[reference] / 1e9:.4f} GHz/V in band {reference}, its share by VCTRL "
        + ", ".join(f"{share:.3f} at {level:.4f} V" for level, share in zip(kp_share["vctrl"], kp_share["share"])))
    for band in measured:
        grid, freq = curves[band]
        slopes = np.diff(freq) / np.diff(grid)
        chord = (freq[-1] - freq[0]) / (grid[-1] - grid[0])
        log(f"ring curve, band {band}: local gain over the chord " + " ".join(f"{value / chord:.3f}" for value in slopes))

    # The transconductor's rest current follows the trim, so the ring at rest moves with TRIM.
    at_rest = {code: 0.5 * (at(reference, presets["mid"], REF_CM + XP_STEP, code)
                            + at(reference, presets["mid"], REF_CM - XP_STEP, code)) for code in codes}
    shift = {code: f / at_rest[32] - 1 for code, f in sorted(at_rest.items())}
    log("ring at rest against trim 32, band " + str(reference) + ": "
        + ", ".join(f"trim {code} {100 * value:+.2f}%" for code, value in shift.items()))

    params = LoopParams(
        f_ref=F_REF, amplitude=paths["amplitude"], offset=paths["offset"],
        bands={str(b): [list(g), list(f)] for b, (g, f) in curves.items()},
        presets=presets, clamp=list(clamp),
        gi=interpolate_codes(paths["gi_codes"]), kp=interpolate_codes(kp_codes),
        kp_bands={str(b): per_volt[b] / per_volt[reference] for b in bands},
        kp_share=kp_share, kp_reference=None, update_p=paths["update_p"], update_i=paths["update_i"], reset_p=None,
        prop_memory=min(max(paths["prop_memory"], 0.0), 0.9),
        cm_gain=paths["cm_gain"], cm_leak=min(max(paths["cm_leak"], 0.0), 1.0), gi_memory=paths["gi_memory"],
        leak=paths["leak"], leak_rest=paths["leak_rest"],
        divclk_delay=timing["divclk"], refclk_delay=paths["refclk_delay"],
        generated_by="python3 -m sisal.bench model (sisal/blocks.py, benches/model/*.sp)",
        measured={"counter": timing, "xp_share": paths["xp_share"], "hold_offset_v": paths["hold_offset_v"],
                  "drift_v": paths["drift_v"], "drift_levels": paths["drift_levels"],
                  "gi_codes": {str(k): v for k, v in paths["gi_codes"].items()},
                  "gi_steady": {str(k): v for k, v in paths["gi_steady"].items()},
                  "gi_fit": {"gain": {str(k): v for k, v in paths["gi_fit"]["gain"].items()},
                             "memory": {str(k): v for k, v in paths["gi_fit"]["memory"].items()},
                             "decay": paths["gi_fit"]["decay"], "drift_v": paths["gi_fit"]["drift"],
                             "rms_v": paths["gi_fit"]["rms"]},
                  "kp_codes": {str(k): v for k, v in kp_codes.items()},
                  "xp_gain_hz_per_v": {str(b): v for b, v in per_volt.items()},
                  "search": {str(n): b for n, b in chosen.items()}, "kp_reference_band": reference,
                  "curve_bands_measured": measured, "xp_bands_measured": with_gain,
                  "rest_shift_by_trim": {str(k): v for k, v in shift.items()}})
    return params
