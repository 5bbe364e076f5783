"""Waveform measurements for the SISAL loop benches."""

import math

import numpy as np

LOCK_CYCLES = 16


class MeasurementError(ValueError):
    """A waveform or a parameter that cannot give a figure."""


def _array(data, name):
    if data is None:
        raise MeasurementError(f"{name} is missing")
    try:
        values = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {values.shape}")
    if values.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return values


def _number(value, name, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise MeasurementError(f"{name} must be positive, not {number}")
    return number


def _count(value, name, least=1):
    number = _number(value, name)
    if not number.is_integer() or number < least:
        raise MeasurementError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(number)


def waveform(time, values, name="waveform"):
    """Checked copies of a sampled waveform's time and value arrays."""
    t = _array(time, f"time of {name}")
    v = _array(values, name)
    if t.size != v.size:
        raise MeasurementError(f"{name} has {v.size} values for {t.size} time points")
    if t.size < 2:
        raise MeasurementError(f"{name} has fewer than two samples")

    # Repeated time points are allowed, because ngspice prints nine digits and two close steps can print alike.
    if np.any(np.diff(t) < 0):
        raise MeasurementError(f"time of {name} is not monotonic")
    if t[-1] <= t[0]:
        raise MeasurementError(f"{name} spans no time")
    return t, v


def crossing_times(time, values, level, edge="rising", hysteresis=0.0, name="waveform"):
    """Times at which a waveform crosses a level, by linear interpolation.

    With a hysteresis band, an edge counts only once the waveform has left the
    band on the far side, and its time is the last crossing of the level before that.
    """
    t, v = waveform(time, values, name)
    level = _number(level, f"level of {name}", positive=False)
    hysteresis = _number(hysteresis, "hysteresis", positive=False)
    if hysteresis < 0:
        raise MeasurementError(f"hysteresis must not be negative, not {hysteresis}")
    if edge == "falling":
        v, level = -v, -level
    elif edge != "rising":
        raise MeasurementError(f"edge must be 'rising' or 'falling', not {edge!r}")

    # Band exits
    side = np.where(v > level + hysteresis, 1, np.where(v < level - hysteresis, -1, 0))
    known = np.flatnonzero(side)
    states = side[known]
    arrivals = known[1:][(states[1:] == 1) & (states[:-1] == -1)]

    # Last level crossing before each exit
    upward = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    i = upward[np.searchsorted(upward, arrivals, side="left") - 1]
    fraction = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + fraction * (t[i + 1] - t[i])


def wrap(delays, period):
    """Delays folded into [-period/2, period/2)."""
    period = _number(period, "period")
    delays = np.asarray(delays, dtype=float)
    return np.mod(delays + period / 2, period) - period / 2


def fitted_crossings(time, values, level, rough, half_window, name="waveform"):
    """Crossings of straight lines fitted to the waveform around each rough crossing.

    The fit runs over a uniform grid of 201 points spanning half_window either
    side, so a short kick near the crossing moves it by its area over the window
    rather than by its height over the slope.
    """
    t, v = waveform(time, values, name)
    rough = _array(rough, f"{name} crossings")
    half_window = _number(half_window, "half_window")
    fitted = []
    for centre in rough:
        if centre - half_window < t[0] or centre + half_window > t[-1]:
            raise MeasurementError(f"{name}: the fit window at {centre:.6g} s runs past the record")
        grid = np.linspace(centre - half_window, centre + half_window, 201)
        slope, intercept = np.polyfit(grid - centre, np.interp(grid, t, v), 1)
        if slope == 0:
            raise MeasurementError(f"{name}: flat fit at {centre:.6g} s")
        fitted.append(centre + (level - intercept) / slope)
    return np.array(fitted)


def phase_errors(time, ref, gate, period, ref_level, gate_level,
                 ref_hysteresis=0.02, gate_hysteresis=0.05, ref_fit=150e-12, reach=0.0):
    """Sampling instants and their phase errors against REF, in seconds.

    Each instant is a falling crossing of the sampler's gate through gate_level.
    Its error is the time from the nearest rising crossing of REF through
    ref_level, positive when the sample comes after the crossing. REF's crossing
    is that of a line fitted over ref_fit either side of it. Instants more than
    reach outside the span of REF's crossings are left out.
    """
    period = _number(period, "period")

    # In lock the sampler switches right at REF's crossing and kicks the pin by a few mV.
    # The hysteresis keeps the kick from counting as an extra crossing, and the line fit
    # keeps it from moving the crossing by several ps from one cycle to the next.
    zeros = crossing_times(time, ref, ref_level, "rising", ref_hysteresis, "REF")
    t = np.asarray(time, dtype=float)
    zeros = zeros[(zeros - ref_fit >= t[0]) & (zeros + ref_fit <= t[-1])]
    zeros = fitted_crossings(time, ref, ref_level, zeros, ref_fit, "REF")
    instants = crossing_times(time, gate, gate_level, "falling", gate_hysteresis, "gate")
    if zeros.size < 2:
        raise MeasurementError(f"REF crosses {ref_level} V rising fewer than two times")
    spacing = np.median(np.diff(zeros))
    if abs(spacing - period) > 0.1 * period:
        raise MeasurementError(
            f"REF's rising crossings are {spacing * 1e9:.4g} ns apart, "
            f"not the reference period of {period * 1e9:.4g} ns")
    if instants.size == 0:
        raise MeasurementError(f"the gate never falls through {gate_level} V")

    # Nearest REF crossing
    if not 0 <= reach <= period / 2:
        raise MeasurementError(f"reach must be 0 to half the period, not {reach:.4g} s")
    instants = instants[(instants >= zeros[0] - reach) & (instants <= zeros[-1] + reach)]
    if instants.size == 0:
        raise MeasurementError("no sampling instant falls within REF's crossings")
    later = np.clip(np.searchsorted(zeros, instants, side="left"), 1, zeros.size - 1)
    after, before = zeros[later], zeros[later - 1]
    nearest = np.where(instants - before <= after - instants, before, after)
    return instants, wrap(instants - nearest, period)


def last_cycles(errors, cycles=LOCK_CYCLES):
    """The last phase errors of a sequence, one a reference cycle."""
    errors = _array(errors, "phase error")
    cycles = _count(cycles, "cycles")
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} phase errors, fewer than the {cycles} cycles needed")
    return errors[-cycles:]


def lock_ps(errors, cycles=LOCK_CYCLES):
    """Peak-to-peak phase error over the last cycles, in ps."""
    tail = last_cycles(errors, cycles)
    return float(np.ptp(tail)) * 1e12


def mean_ps(errors, cycles=LOCK_CYCLES):
    """Mean phase error over the last cycles, in ps."""
    return float(np.mean(last_cycles(errors, cycles))) * 1e12


def _last_window(t, f_ref, cycles):
    f_ref = _number(f_ref, "f_ref")
    cycles = _count(cycles, "cycles")
    span = cycles / f_ref
    start = t[-1] - span
    if start < t[0]:
        raise MeasurementError(
            f"the record spans {(t[-1] - t[0]) * 1e9:.4g} ns, "
            f"shorter than {cycles} reference cycles ({span * 1e9:.4g} ns)")
    return start, span, cycles


def power_mw(time, current, vdd, f_ref, cycles=LOCK_CYCLES):
    """Supply power averaged over the last whole reference cycles, in mW.

    The current is the supply source's own, as ngspice gives it: negative
    while the source delivers power.
    """
    t, i = waveform(time, current, "supply current")
    vdd = _number(vdd, "vdd")
    start, span, _ = _last_window(t, f_ref, cycles)

    # Trapezoidal charge over the window
    inside = t > start
    times = np.concatenate(([start], t[inside]))
    currents = np.concatenate(([np.interp(start, t, i)], i[inside]))
    charge = np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2)

    power = -vdd * charge / span * 1e3
    if power <= 0:
        raise MeasurementError(
            f"the supply takes in {-power:.4g} mW rather than delivering it; "
            "check which source's current was written")
    return float(power)


def spur_dbc(time, clock, f_ref, n, cycles=LOCK_CYCLES, points_per_period=64):
    """Larger reference sideband of the output clock, in dB below the carrier.

    The last whole reference cycles are resampled uniformly, so the carrier at
    n*f_ref and the sidebands at +-f_ref fall exactly on FFT bins and need no window.
    """
    t, v = waveform(time, clock, "output clock")
    n = _count(n, "division ratio n")
    points_per_period = _count(points_per_period, "points per output period", least=4)
    start, span, cycles = _last_window(t, f_ref, cycles)

    # Uniform resampling
    count = cycles * n * points_per_period
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))

    # Carrier and sidebands
    carrier = cycles * n
    strongest = int(np.argmax(spectrum[1:])) + 1
    if strongest != carrier:
        raise MeasurementError(
            f"the output's strongest tone is at {strongest / span / 1e9:.4g} GHz, "
            f"not at n*f_ref = {carrier / span / 1e9:.4g} GHz")
    sideband = max(spectrum[carrier - cycles], spectrum[carrier + cycles])
    if sideband <= 0:
        raise MeasurementError("the output has no energy at either sideband")
    return float(20 * np.log10(sideband / spectrum[carrier]))
