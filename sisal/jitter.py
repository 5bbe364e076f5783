"""Random jitter estimate of CLKOUT at 6 GHz, from the ring's impulse sensitivity and device noise."""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from sisal import blocks, measure
from sisal.bench import cpu_seconds, environment, figure, say
from sisal.model import ModelError, lock_point, loop_path_polynomials

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "jitter"
BOLTZMANN = 1.380649e-23
N = 24
F_OUT = N * blocks.F_REF
LOW_OFFSET, HIGH_OFFSET = 100e3, 100e6
TRIM = 32

# Kicks
KICK_NODES = ("n1", "n2", "n3", "vp", "iprop")
KICK_CHARGE = 0.25e-15
KICKS_PER_NODE = 20
KICK_GAP = 1.0
KICK_HALF_WIDTH = 2e-12
STEPS_PER_CYCLE = 200
RING_SETTLE = 1.2e-9
RING_BEGIN = 0.8e-9
SHIFT_SETTLE = 0.5
SWEEP_BANDS = (0, 8, 16, 24, 31)

# Noise at instants of the cycle
INSTANTS = 24
HELD_NODES = ("n1", "n2", "n3", "vp", "s1", "iprop")
WEIGHTS = {"n1": 1.0, "n2": 2.0, "n3": 4.0, "vp": 8.0, "s1": 32.0, "iprop": 16.0}
RAILS = ("vdd", "vss")
NOISE_FREQUENCIES = (1e5, 1e6, 1e7)

# BSIM-CMG's generators between drain and source; the gate's own generators reach the held gates
# as well, and are left out with the devices that touch no held node.
CHANNEL_GENERATORS = ("id", "1overf", "rd", "rs")

# Edge noise of the divider and the sampler's clock: about ten stages from the ring's output
# inverter through the prescaler, the counter's flop and decode to TRACKB, each taken as a 1 fF
# node, which is below every real node and so reads high.
EDGE_STAGES = 10
EDGE_NODE = 1e-15

SOURCES = ("ring", "prop", "bias", "vctrl", "hold", "integral", "ota", "xp", "edge")


class JitterError(RuntimeError):
    """A run or a reading that gives no usable jitter figure."""


# Band at 6 GHz

def sweep_stimulus(vdd, bands, level):
    return blocks.ring_stimulus(vdd, [(band, level, blocks.REF_CM, TRIM) for band in bands])


def band_for(swept, target=F_OUT):
    """The band that the logic's search keeps for the target, with every band's frequency at the
    middle preset interpolated geometrically between the swept ones."""
    bands = sorted(swept)
    if len(bands) < 2:
        raise JitterError("fewer than two bands swept")
    frequencies = [swept[band] for band in bands]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise JitterError("the swept bands do not rise with the code")
    every = np.exp(np.interp(np.arange(32), bands, np.log(frequencies)))
    return blocks.search_band(list(every), target)


def logic_trim(params, band, numerator, n=N):
    """The trim that the logic's count difference gives: D = 512 (f_high - f_low) / (N f_ref)."""
    curve = params.curve(band)
    difference = 512 * (curve(params.presets["high"]) - curve(params.presets["low"])) / (n * params.f_ref)
    if difference <= 0:
        raise JitterError(f"band {band} gives a count difference of {difference:.3g}")
    return int(min(max(round(numerator / difference) - 20, 0), 63)), difference


# Kick schedule and the ISF deck

def kick_plan(period, start, nodes=KICK_NODES, per_node=KICKS_PER_NODE, charge=KICK_CHARGE, gap=KICK_GAP):
    """(time, node, charge) of every kick. The j-th kick falls (j + 1/2)/count of a period after a
    whole number of periods from the start, at least gap periods after the kick before it, and
    goes to the nodes in turn, so each node's kicks step evenly through the cycle."""
    count = per_node * len(nodes)
    plan, last = [], None
    for j in range(count):
        phase = (j + 0.5) / count
        cycles = 0 if last is None else math.ceil((last - start) / period + gap - phase - 1e-9)
        time = start + (cycles + phase) * period
        plan.append((time, nodes[j % len(nodes)], charge))
        last = time
    return plan


def kick_sources(plan, half_width=KICK_HALF_WIDTH):
    """One PWL current source a node, each kick a triangle of the given charge."""
    lines = []
    for node in sorted({node for _, node, _ in plan}):
        points = ["0 0"]
        for time, kicked, charge in plan:
            if kicked != node:
                continue
            peak = charge / half_width
            points += [f"{time - half_width:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + half_width:.6e} 0"]
        target = "iprop" if node == "iprop" else f"xring.{node}"
        lines.append(f"Ikick_{node} 0 {target} pwl({' '.join(points)})")
    return lines


def code_nets(width, code):
    return " ".join("one" if (code >> bit) & 1 else "zero" for bit in reversed(range(width)))


def isf_stimulus(band, trim, vctrl, plan, period, stop):
    step = period / STEPS_PER_CYCLE
    lines = [
        f"Xring vdd 0 en vctrl iprop {code_nets(5, band)} clk ring",
        f"Xprop vdd 0 xp vcmr zero {code_nets(6, trim)} ibprop iprop prop",
        f"Vctrl vctrl 0 {vctrl:.6g}",
        *kick_sources(plan),
        f".tran {step:.6e} {stop:.6e} 0 {step:.6e} uic",
    ]
    return "\n".join(lines) + "\n"


# Reading the kicks

def ring_crossings(data, vdd):
    """Rising and falling crossings of vdd/2 on each stage node.

    A kick that lands on a slow edge can carry the node back over the level for a few ps, so an
    edge counts only once the node has left a band of a tenth of the supply about the level.
    """
    crossings = {}
    for node in ("n1", "n2", "n3"):
        values = data[f"v(xring.{node})"]
        for edge in ("rising", "falling"):
            crossings[f"{node}_{edge}"] = measure.crossing_times(data["time"], values, vdd / 2, edge, 0.05 * vdd,
                                                                 name=f"v(xring.{node})")
    return crossings


def kick_shifts(crossings, kicks, period, begin, settle=SHIFT_SETTLE, guard=KICK_HALF_WIDTH,
                reference="n1_rising"):
    """Time shift of the ring's crossings at each kick, the ring's period and each kick's phase.

    Every crossing of one kind c after begin, the m-th of its kind, in the span after kick j - 1
    is modelled as o_c + m·T + m²·D + tau_j, with tau_0 = 0 before the first kick, and all are
    solved together by least squares. D takes up the bias's last slow settling. Crossings within
    settle periods after a kick are left out, since the ring's amplitude is still returning then.
    A kick that advances the ring moves its crossings earlier, so its phase shift is
    -2π·(tau_(j+1) - tau_j)/T.
    """
    kicks = measure._array(kicks, "kick times")
    if np.any(np.diff(kicks) <= 0):
        raise JitterError("the kick times do not rise")
    period = measure._number(period, "period")
    if reference not in crossings:
        raise JitterError(f"no {reference} crossings")
    spans = np.concatenate([[-np.inf], kicks, [np.inf]])
    starts = np.concatenate([[begin], kicks + settle * period])
    kinds = sorted(crossings)
    columns = 2 + len(kinds) + len(kicks)
    rows, targets, origins = [], [], {}
    used = np.zeros(len(kicks) + 1, dtype=int)
    for index, kind in enumerate(kinds):
        times = measure._array(crossings[kind], f"{kind} crossings")
        times = times[times >= begin]
        if times.size < 2:
            raise JitterError(f"fewer than two {kind} crossings after {begin * 1e9:.4g} ns")
        gaps = np.diff(times)
        if np.any(np.abs(gaps - period) > 0.25 * period):
            raise JitterError(f"{kind} crossings are not one a period; the ring missed or added an edge")
        span = np.searchsorted(spans, times, side="right") - 1
        keep = (times >= starts[span]) & (times <= spans[span + 1] - guard)
        origins[kind] = times[0]
        for cycle in np.flatnonzero(keep):
            row = np.zeros(columns)
            row[0], row[1] = cycle, cycle ** 2
            row[2 + index] = 1.0
            if span[cycle] > 0:
                row[1 + len(kinds) + span[cycle]] = 1.0
            rows.append(row)
            targets.append(times[cycle] - origins[kind])
            used[span[cycle]] += 1
    if np.any(used < 2):
        empty = [int(j) for j in np.flatnonzero(used < 2)]
        raise JitterError(f"the spans after kicks {empty} hold fewer than two settled crossings")
    matrix = np.array(rows)
    solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    fitted_period = float(solution[0])
    residual = np.array(targets) - matrix @ solution
    taus = np.concatenate([[0.0], solution[2 + len(kinds):]])
    shifts = -2 * math.pi * np.diff(taus) / fitted_period

    origin = origins[reference] + solution[2 + kinds.index(reference)]
    cycles = (kicks - origin) / fitted_period
    drift = solution[1] * cycles ** 2
    phases = 2 * math.pi * np.mod((kicks - origin - taus[:-1] - drift) / fitted_period, 1.0)
    return {"period": fitted_period, "shifts": shifts, "phases": phases,
            "residual": float(np.sqrt(np.mean(residual ** 2)))}


def isf_table(plan, kicks):
    """ISF in rad/C at each kick's phase, by node, with each kick's charge."""
    table = {}
    for (time, node, charge), shift, phase in zip(plan, kicks["shifts"], kicks["phases"]):
        table.setdefault(node, []).append((float(phase), float(shift / charge), charge))
    return {node: np.array(sorted(rows)) for node, rows in table.items()}


def periodic(phases, values, at):
    """Linear interpolation of a function of phase with period 2π."""
    order = np.argsort(phases)
    return np.interp(at, np.asarray(phases)[order], np.asarray(values)[order], period=2 * math.pi)


def snapshot(data, vdd, period, before, instants=INSTANTS):
    """Ring node voltages at evenly spaced instants of the last whole cycle before the first kick,
    the instant 0 at n1's rising crossing."""
    rising = measure.crossing_times(data["time"], data["v(xring.n1)"], vdd / 2, "rising")
    whole = rising[rising + period < before - KICK_HALF_WIDTH]
    if whole.size < 2:
        raise JitterError("no whole cycle of the ring before the first kick")
    start = whole[-1]
    times = start + np.arange(instants) / instants * period
    traces = {"n1": "v(xring.n1)", "n2": "v(xring.n2)", "n3": "v(xring.n3)", "vp": "v(xring.vp)",
              "s1": "v(xring.s1)", "iprop": "v(iprop)"}
    return {node: np.interp(times, data["time"], data[trace]) for node, trace in traces.items()}


# Noise deck

def noise_stimulus(band, trim, vctrl, levels):
    """Ring and transconductor with every ring node held, the weighted sum of the held currents
    as the output, and one .noise a set of held levels."""
    count = len(next(iter(levels.values())))
    lines = [
        f"Xring vdd 0 en vctrl iprop {code_nets(5, band)} clk ring",
        f"Xprop vdd 0 xp vcmr zero {code_nets(6, trim)} ibprop iprop prop",
        f"Vctrl vctrl 0 {vctrl:.6g}",
    ]
    for node in HELD_NODES:
        target = "iprop" if node == "iprop" else f"xring.{node}"
        lines.append(f"Vh_{node} {target} 0 dc {levels[node][0]:.6g}")
    previous = "0"
    for index, node in enumerate(HELD_NODES):
        following = "sense" if index == len(HELD_NODES) - 1 else f"sum{index}"
        lines.append(f"Hs_{node} {following} {previous} Vh_{node} {WEIGHTS[node]:g}")
        previous = following
    lines.append("Iin 0 xring.n1 dc 0 ac 1")
    # A 1 Gohm shunt on every node lets the operating point converge at ff and -40 C, where
    # 1 Tohm left the varactors' inner nodes singular; its own noise is some 1e-29 A²/Hz.
    lines += [".option rshunt=1e9 sparse", ".control", "set filetype=ascii"]
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    if round(math.log10(high / low)) != len(NOISE_FREQUENCIES) - 1:
        raise JitterError("the noise frequencies must be one a decade")
    for m in range(count):
        for node in HELD_NODES:
            lines.append(f"alter Vh_{node} dc = {levels[node][m]:.6g}")
        lines.append(f"noise v(sense) Iin dec 1 {low:g} {high:g} 1")
        lines.append(f"setplot noise{2 * m + 1}")
        lines.append(f"write noise_{m}.raw")
    lines += ["echo noise deck finished", ".endc"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Real vectors of an ASCII ngspice raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise JitterError(f"{path} is not an ASCII raw file: {error}") from None
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1].split(",")[0]))
        except ValueError:
            raise JitterError(f"{path}: garbled value line {line.strip()!r}") from None
    if len(numbers) != count * points:
        raise JitterError(f"{path} holds {len(numbers)} values, not {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path} holds values that are not finite")
    return {name.lower(): table[:, k] for k, name in enumerate(names)}


def device_sources(vectors, tolerance=0.02):
    """Per-device, per-generator output densities (V²/Hz) of a noise run, keyed by
    (device, generator); the device is the flattened instance name. ngspice lists each as its
    square root, and the squares must add up to the output's own density."""
    found = {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name.startswith(("onoise_total", "onoise_spectrum")):
            continue
        rest = name[len("onoise_"):]
        cut = rest.find("_", rest.rfind("."))
        if cut < 0:
            continue
        found[(rest[:cut], rest[cut + 1:])] = values ** 2
    if not found:
        raise JitterError("the noise run lists no device's noise")
    if "onoise_spectrum" not in vectors:
        raise JitterError("the noise run gives no onoise_spectrum")
    total = vectors["onoise_spectrum"] ** 2
    listed = sum(found.values())
    if np.any(np.abs(listed - total) > tolerance * total):
        raise JitterError(f"the generators add up to {listed} V²/Hz against the output's {total}")
    return found


def terminals(netlist, cell="ring"):
    """Drain and source net of each device of a subcircuit, by its local name in lower case."""
    text = Path(netlist).read_text()
    inside, found = False, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == cell
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("n") and len(fields) >= 5:
            found[word] = (fields[1].lower(), fields[3].lower())
    if not found:
        raise JitterError(f"{netlist} holds no devices of {cell}")
    return found


def block_of(device):
    parts = device.split(".")
    for part in parts:
        if part in ("xring", "xprop", "xbias"):
            return part[1:]
    return None


# Ring phase noise

def split_flicker(frequencies, densities):
    """Flicker coefficient A (at 1 Hz) and white level B of densities S = A/f + B given at the
    frequencies, by least squares, one row of densities an instant; neither may be negative."""
    frequencies = np.asarray(frequencies, dtype=float)
    basis = np.column_stack([1 / frequencies, np.ones(frequencies.size)])
    solution, *_ = np.linalg.lstsq(basis, np.asarray(densities, dtype=float).T, rcond=None)
    return np.clip(solution[0], 0, None), np.clip(solution[1], 0, None)


class RingNoise:
    """Phase noise of the free-running ring by block (ring, prop, bias), as the white and flicker
    rates of dφ/dt. The white rate is W²·B averaged over the cycle, and each generator's flicker
    goes through the cycle's mean of W·sqrt(A), W being the ISF difference across the device in
    rad/C, since one device's slow fluctuation is the same at every instant of the cycle."""

    def __init__(self, isf, runs, ring_terminals):
        self.white = {"ring": 0.0, "prop": 0.0, "bias": 0.0}
        self.flicker = {"ring": 0.0, "prop": 0.0, "bias": 0.0}
        self.skipped = 0.0
        self.assigned = 0.0
        count = len(runs)
        if count == 0:
            raise JitterError("no noise runs")
        frequencies = runs[0]["frequency"]
        if frequencies.size < 2:
            raise JitterError("the noise runs give fewer than two frequencies")
        sources = [device_sources(run) for run in runs]
        keys = sorted(sources[0])
        if any(sorted(found) != keys for found in sources):
            raise JitterError("the noise runs list different devices")
        for name, values in isf.items():
            if len(values) != count:
                raise JitterError(f"the ISF of {name} has {len(values)} instants, not {count}")

        gamma = dict(isf)
        gamma["s1"] = isf["iprop"]
        weight = lambda node: 0.0 if node in RAILS else WEIGHTS.get(node)
        isf_of = lambda node: np.zeros(count) if node in RAILS else gamma[node]
        for key in keys:
            device, generator = key
            block = block_of(device)
            densities = np.array([found[key] for found in sources])
            if block is None:
                self.skipped += float(np.mean(densities))
                continue
            local = device.split(".")[-1]
            if block == "ring":
                if local not in ring_terminals:
                    raise JitterError(f"device {device} is not in the ring's netlist")
                drain, source = ring_terminals[local]
                if (generator not in CHANNEL_GENERATORS or weight(drain) is None or weight(source) is None
                        or weight(drain) == weight(source)):
                    self.skipped += float(np.mean(densities))
                    continue
                factor = abs(weight(drain) - weight(source))
                w = isf_of(drain) - isf_of(source)
            else:
                factor = WEIGHTS["iprop"]
                w = gamma["iprop"]
            self.assigned += float(np.mean(densities))
            flicker, white = split_flicker(frequencies, densities / factor ** 2)
            self.white[block] += float(np.mean(w ** 2 * white))
            self.flicker[block] += float(np.mean(w * np.sqrt(flicker))) ** 2

    def phase(self, block, offsets):
        """Single-sided phase-noise density S_φ (rad²/Hz) of one block at the offsets."""
        offsets = np.asarray(offsets, dtype=float)
        return (self.white[block] + self.flicker[block] / offsets) / (2 * math.pi * offsets) ** 2


# Loop shaping

def transfers(params, point, offsets):
    """Transfers at the offsets (Hz) of the loop's linear model, on the unit circle:
    both paths, integral and proportional path alone (input referred to the phase error, in
    seconds), the high pass 1/(1 + L) of the ring's phase, and a per-period step of VCTRL (s/V)."""
    integral, proportional, den = loop_path_polynomials(params, point)
    z = np.exp(2j * math.pi * np.asarray(offsets, dtype=float) / params.f_ref)
    d = np.polyval(den, z)
    l_i, l_p = np.polyval(integral, z) / d, np.polyval(proportional, z) / d
    loop = l_i + l_p
    d_i = params.instant("update_i", point["n"])
    per_period = point["kv"] / point["f"] * ((params.period - d_i) + d_i / z)
    return {
        "both": np.abs(loop / (1 + loop)),
        "integral": np.abs(l_i / (1 + loop)),
        "proportional": np.abs(l_p / (1 + loop)),
        "high_pass": np.abs(1 / (1 + loop)),
        "vctrl": np.abs(per_period / ((z - 1) * (1 + loop))),
    }


def sampled_density(variance, gain, f_ref):
    """Single-sided density of a white sequence of one sample a reference period, through a gain."""
    return gain ** 2 * 2 * variance / f_ref


def rms_jitter(offsets, density):
    """rms of a single-sided density (s²/Hz) over the offsets, by the trapezoid rule."""
    offsets = measure._array(offsets, "offsets")
    density = measure._array(density, "density")
    if offsets.size != density.size or offsets.size < 2:
        raise JitterError("offsets and density differ in length or hold fewer than two points")
    if np.any(np.diff(offsets) <= 0) or np.any(density < 0):
        raise JitterError("offsets must rise and the density must not be negative")
    return float(math.sqrt(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(offsets))))


def offset_grid(points=400):
    return np.geomspace(LOW_OFFSET, HIGH_OFFSET, points)


# In-band sources

def in_band(params, point, trim, kelvin, corner, ota_variance, vctrl_variance, edge_slew):
    """Per-sample variance and the path it takes, for each source on the sampled side, and the
    per-period variance of VCTRL, which the OTA's noise through the hold switch and the switch's
    own kT/C give."""
    kt = BOLTZMANN * kelvin
    cscale, cwire = corner["cscale"], corner["cwire"]
    kd = point["kd"]
    c_hold = 10e-15 * cscale + cwire
    c_in = (20 + trim) * 0.2e-15 * cscale
    c_int = 600e-15 * cscale
    to_hold = (c_in / c_int) / params.gain_i(trim)

    # XP's whole capacitance, its input pair and switches included, follows from how PH1 shares the
    # hold's charge with XP's last value: XP = share·hold + memory·XP.
    share = params.measured.get("xp_share")
    if not share or share <= 0 or params.prop_memory <= 0:
        raise JitterError("the parameters lack the proportional hold's share and memory")
    c_xp = c_hold * params.prop_memory / share
    say(f"capacitances: hold {c_hold * 1e15:.2f} fF, integral input {c_in * 1e15:.2f} fF, XP {c_xp * 1e15:.2f} fF")
    return {
        "hold": (kt / c_hold / kd ** 2, "both"),
        "integral": (2 * kt / c_in * to_hold ** 2 / kd ** 2, "integral"),
        "ota": (2 * ota_variance * to_hold ** 2 / kd ** 2, "integral"),
        "xp": (kt / c_xp / share ** 2 / kd ** 2, "proportional"),
        "edge": (EDGE_STAGES * kt / EDGE_NODE / edge_slew ** 2, "both"),
        "vctrl": (vctrl_variance, "vctrl"),
    }


def edge_slew(counter_data, vdd):
    """Slew (V/s) of TRACK's falling edge, between 80% and 20% of the supply."""
    time, track = counter_data["time"], counter_data["v(track)"]
    high = measure.crossing_times(time, track, 0.8 * vdd, "falling")
    low = measure.crossing_times(time, track, 0.2 * vdd, "falling")
    if high.size == 0 or low.size == 0:
        raise JitterError("TRACK never falls through 80% and 20% of the supply")
    later = low[np.searchsorted(low, high[-1])] if np.any(low > high[-1]) else None
    if later is None:
        raise JitterError("TRACK's last fall does not reach 20% of the supply")
    return 0.6 * vdd / (later - high[-1])


def ota_noise_stimulus(f_ref, trim):
    """Noise at the OTA's output and on the VCTRL hold, integrated from half the reference up,
    since correlated double sampling takes out what is slower. In PH2 the output drives Cint
    (600 fF) into the summing node, where Coff (20 fF) and the integral input at the trim hang."""
    summing = 20e-15 + (20 + trim) * 0.2e-15
    series = 600e-15 * summing / (600e-15 + summing)
    lines = [f"Cseries out 0 {{{series:.4e}*cscale}}", ".option sparse", ".control", "set filetype=ascii"]
    for index, node in enumerate(("out", "vctrl")):
        lines += [f"noise v({node}) Vinp dec 20 {f_ref / 2:g} 1e11", f"setplot noise{2 * index + 2}",
                  f"write ota_{node}.raw"]
    lines += ["echo noise deck finished", ".endc", ""]
    return "\n".join(lines)


def integrated_noise(vectors):
    """Integrated output noise (V²) of a noise run's totals."""
    for name in ("onoise_total", "v(onoise_total)"):
        if name in vectors:
            value = float(vectors[name][0])
            if not value > 0:
                raise JitterError(f"the integrated output noise is {value}")
            return value ** 2
    raise JitterError("the noise run gives no onoise_total")


# Results

def write_densities(path, offsets, densities, ring_free):
    columns = ["offset_hz"] + [f"{name}_dbc_hz" for name in densities] + ["ring_free_dbc_hz"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for k, offset in enumerate(offsets):
            row = [f"{offset:.6g}"]
            for values in list(densities.values()) + [ring_free]:
                row.append(f"{10 * math.log10(max(values[k] / 2, 1e-30)):.3f}")
            writer.writerow(row)


def corner_values():
    names = {"cscale": "SIGNOFF_CSCALE", "cwire": "SIGNOFF_CWIRE", "temp": "SIGNOFF_TEMP"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise JitterError(f"{', '.join(missing)} not set; run the bench through signoff")
    try:
        return {name: float(os.environ[variable]) for name, variable in names.items()}
    except ValueError as error:
        raise JitterError(f"a corner parameter is not a number: {error}") from None


def check_finished(work, deck):
    log = (Path(work) / f"{deck}.log").read_text(errors="replace")
    if "noise deck finished" not in log:
        raise JitterError(f"{deck}: the control block did not finish; see {Path(work) / (deck + '.log')}")


def run_bench():
    from sisal.cosim import rtl_parameter

    env = environment()
    corner = corner_values()
    folder = Path(env["SIGNOFF_DIR"])
    start = cpu_seconds()
    vdd = float(env["SIGNOFF_VDD"])
    runner = blocks.Runner(folder / "blocks", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd)
    kicker = blocks.Runner(folder / "jitter", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, decks=DECKS)

    # band at 6 GHz
    stimulus, windows = sweep_stimulus(vdd, SWEEP_BANDS, vdd * 0.325 / 0.7)
    work = runner.run("ring_bands", stimulus, template="ring")
    swept = dict(zip(SWEEP_BANDS, blocks.ring_frequencies(blocks.read_columns(work / "ring.dat", ["v(clk)"]),
                                                          vdd, windows)))
    band = band_for(swept)
    say("band sweep: " + ", ".join(f"{b} {f / 1e9:.4f}" for b, f in swept.items()) + f" GHz; band {band}")

    # loop parameters at the corner
    # The leak is left out, since its pole lies near 10 kHz, below the band that is integrated.
    params = blocks.measure_blocks(runner, [N], log=say, bands=[band], leak=False, codes=blocks.MIDDLE_CODES)
    params.generated_by = "python3 -m sisal.jitter at corner " + os.environ.get("SIGNOFF_CORNER", "unnamed")
    params.save(folder / "params.json")
    trim, difference = logic_trim(params, band, rtl_parameter("TRIM_NUMERATOR"))
    if not blocks.MIDDLE_CODES[0] <= trim <= blocks.MIDDLE_CODES[-1]:
        raise JitterError(f"the logic's trim {trim} lies outside the measured codes {blocks.MIDDLE_CODES}")
    point = lock_point(params, N, band, trim)
    vctrl = point["vctrl"]
    say("block runs: " + ", ".join(f"{deck} {cpu:.1f} s" for deck, cpu in runner.cpu.items()))
    say(f"lock point: band {band}, trim {trim} (D = {difference:.1f}), VCTRL {vctrl:.4f} V, "
        f"Kvco {point['kv'] / 1e9:.3f} GHz/V, Kd {point['kd'] * 1e-9:.4f} V/ns; {cpu_seconds() - start:.1f} s of CPU")

    # kicks on the free-running ring at the lock point
    period = 1 / point["f"]
    plan = kick_plan(period, RING_SETTLE)
    stop = plan[-1][0] + 1.5 * period
    work = kicker.run("isf", isf_stimulus(band, trim, vctrl, plan, period, stop))
    names = ["v(xring.n1)", "v(xring.n2)", "v(xring.n3)", "v(xring.vp)", "v(xring.s1)", "v(iprop)"]
    data = blocks.read_columns(work / "isf.dat", names)
    kicks = kick_shifts(ring_crossings(data, vdd), [time for time, _, _ in plan], period, RING_BEGIN)
    table = isf_table(plan, kicks)
    say(f"kicks: ring at {1 / kicks['period'] / 1e9:.4f} GHz, crossing residual {kicks['residual'] * 1e15:.2f} fs; "
        f"{cpu_seconds() - start:.1f} s of CPU")
    with open(folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "phase_rad", "isf_rad_per_coulomb", "charge_c"])
        for node, rows in table.items():
            for phase, value, charge in rows:
                writer.writerow([node, f"{phase:.5f}", f"{value:.6e}", f"{charge:.3e}"])

    # device noise at instants of the cycle
    levels = snapshot(data, vdd, kicks["period"], plan[0][0])
    at = 2 * math.pi * np.arange(INSTANTS) / INSTANTS
    isf = {node: periodic(rows[:, 0], rows[:, 1], at) for node, rows in table.items()}
    work = kicker.run("noise", noise_stimulus(band, trim, vctrl, levels))
    check_finished(work, "noise")
    runs = [read_raw(work / f"noise_{m}.raw") for m in range(INSTANTS)]
    ring = RingNoise(isf, runs, terminals(env["SIGNOFF_NETLIST"]))
    say(f"ring noise: white {ring.white} rad²/s² a Hz, flicker {ring.flicker} rad²/s², output density "
        f"{ring.assigned:.3g} V²/Hz assigned and {ring.skipped:.3g} left with no held node; "
        f"{cpu_seconds() - start:.1f} s of CPU")

    # OTA's sampled noise and the divider's edge
    work = kicker.run("ota_noise", ota_noise_stimulus(params.f_ref, trim))
    check_finished(work, "ota_noise")
    ota_variance = integrated_noise(read_raw(work / "ota_out.raw"))
    vctrl_variance = integrated_noise(read_raw(work / "ota_vctrl.raw"))
    say(f"OTA: {math.sqrt(ota_variance) * 1e3:.3f} mV rms at its output, {math.sqrt(vctrl_variance) * 1e3:.3f} mV "
        f"on the VCTRL hold, from {params.f_ref / 2e6:g} MHz up")
    counter = blocks.read_columns(runner.folder / "counter" / "counter.dat",
                                  ["v(ck)", "v(track)", "v(ph1)", "v(ph2)", "v(divclk)"])
    slew = edge_slew(counter, vdd)
    sampled = in_band(params, point, trim, corner["temp"] + 273.15, corner, ota_variance, vctrl_variance, slew)

    # everything at the output
    offsets = offset_grid()
    gains = transfers(params, point, offsets)
    omega = 2 * math.pi * F_OUT
    densities = {}
    for block in ("ring", "prop", "bias"):
        densities[block] = ring.phase(block, offsets) * gains["high_pass"] ** 2
    for name, (variance, path) in sampled.items():
        densities[name] = sampled_density(variance, gains[path], params.f_ref) * omega ** 2
    ring_free = sum(ring.phase(block, offsets) for block in ("ring", "prop", "bias"))
    write_densities(folder / "phase_noise.csv", offsets, {name: densities[name] for name in SOURCES}, ring_free)

    shares = {name: rms_jitter(offsets, densities[name] / omega ** 2) for name in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    dominant = max(shares, key=shares.get)
    say(f"dominant source: {dominant}. Every rj figure is an estimate from simulated sensitivities and "
        "BSIM-CMG's default noise parameters, since the kit's cards set none.")
    figure("rj_ps", total * 1e12)
    for name in SOURCES:
        figure(f"rj_{name}_ps", shares[name] * 1e12)
    figure("ring_free_dbc_1mhz", 10 * math.log10(ring.phase("ring", [1e6])[0] / 2))
    figure("band", band)
    figure("trim", trim)
    figure("vctrl_v", vctrl)
    figure("cpu_s", cpu_seconds() - start)
    return 0


def main():
    try:
        return run_bench()
    except (JitterError, blocks.BenchError, ModelError, measure.MeasurementError, ImportError, RuntimeError,
            KeyError, ValueError, OSError) as error:
        print(f"sisal.jitter: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
