"""Model and loop benches: block measurements, the logic against the model, and the step comparison."""

import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from sisal import blocks, measure
from sisal.model import LoopParams, ModelError, closed_loop, hold_in_range, phase_step_response

NDIVS = range(12, 25)
COLD_START_NDIVS = (12, 18, 24)
TARGET_BANDWIDTH = 10e6
LOOP_N = 24
LOOP_TRIM = 32
STEP_DEG = 10.0


class ComparisonError(ValueError):
    """Phase-error sequences that cannot be compared."""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise blocks.BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return {name: os.environ[name] for name in names}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def say(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise blocks.BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


# Bandwidth over N after trim

def bandwidths(params, choices, margins=True):
    """Bandwidth and peaking at each N for the (band, trim) that the logic chose there, with the
    target's distance to the nearer edge of the hold-in range as a share of it."""
    rows = {}
    for n, (band, trim) in choices.items():
        bandwidth, peaking = closed_loop(params, n, band, trim, points=4000)
        rows[n] = {"band": band, "trim": trim, "bw": bandwidth, "peaking": peaking}
        if margins:
            low, high = hold_in_range(params, band, trim)
            rows[n]["margin"] = min(n * params.f_ref - low, high - n * params.f_ref) / (n * params.f_ref)
    return rows


def spread(rows):
    """Least and greatest bandwidth and the greatest peaking over the rows."""
    if not rows:
        raise blocks.BenchError("no N gave a bandwidth")
    values = [row["bw"] for row in rows.values()]
    return min(values), max(values), max(row["peaking"] for row in rows.values())


def trims_for(numerator, differences):
    return {n: int(min(max(round(numerator / d) - 20, 0), 63)) for n, d in differences.items()}


def centred_numerator(params, bands, differences, target=TARGET_BANDWIDTH):
    """TRIM_NUMERATOR that puts the middle of the bandwidth spread over N at the target."""

    def centre(numerator):
        trims = trims_for(numerator, differences)
        low, high, _ = spread(bandwidths(params, {n: (bands[n], trims[n]) for n in differences}, margins=False))
        return 0.5 * (low + high)

    low, high = 20 * min(differences.values()), 83 * max(differences.values())
    if not centre(low) < target < centre(high):
        raise blocks.BenchError("no trim numerator within the trim's range centres the bandwidth")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if centre(middle) < target:
            low = middle
        else:
            high = middle
        if high - low < 1:
            break
    return round(0.5 * (low + high))


def model_bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    start = cpu_seconds()
    runner = blocks.Runner(folder / "blocks", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"])
    params = blocks.measure_blocks(runner, NDIVS, log=say)
    params.generated_by += f" at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}"
    params_path = folder / "params.json"
    params.save(params_path)
    measured = cpu_seconds() - start
    say(f"block measurement: {measured:.1f} s of CPU ({', '.join(f'{k} {v:.1f} s' for k, v in runner.cpu.items())})")

    # The logic closes the loop around the model
    from sisal import cosim
    workdir = folder / "cosim"
    choices, differences = {}, {}
    for n in NDIVS:
        chosen = cosim.calibrate(params_path, n, workdir)
        choices[n] = (int(chosen["band"]), int(chosen["trim"]))
        differences[n] = float(chosen["count_difference"])
        say(f"N = {n}: band {choices[n][0]}, trim {choices[n][1]}, D = {differences[n]:g}")
    lock_times = {}
    for n in COLD_START_NDIVS:
        result = cosim.cold_start(params_path, n, workdir)
        lock_times[n] = float(result["lock_time_us"])
        say(f"N = {n}: locked after {lock_times[n]:.3f} us in band {result['band']} at trim {result['trim']}")

    rows = bandwidths(params, choices)
    for n, row in rows.items():
        say(f"N = {n}: {row['bw'] / 1e6:.3f} MHz, {row['peaking']:.3f} dB, hold-in margin {100 * row['margin']:.2f}%")
    bw_min, bw_max, peaking = spread(rows)

    figure("lock_time_us", max(lock_times.values()))
    figure("bw_min_mhz", bw_min / 1e6)
    figure("bw_max_mhz", bw_max / 1e6)
    figure("peaking_db", peaking)
    figure("hold_in_margin_pct", 100 * min(row["margin"] for row in rows.values()))

    # The centring numerator is advice for the RTL and judges nothing, so a trim range that
    # cannot centre the bandwidth, or a code that leaves the loop unstable, is logged instead.
    try:
        numerator = centred_numerator(params, {n: choices[n][0] for n in NDIVS}, differences)
        figure("trim_numerator_centred", numerator)
    except (blocks.BenchError, ModelError) as error:
        say(f"no centring trim numerator: {error}")
    figure("measure_cpu_s", measured)
    figure("cpu_s", cpu_seconds() - start)
    return 0


# Loop bench: the transistor loop against the model

def compare_step(transistor, model, step_s, cycles=measure.LOCK_CYCLES):
    """Largest difference after the step as a percentage of the step, and the model's peak-to-peak
    over its last cycles in ps. Both sequences start at the first sampling instant after the step."""
    transistor = measure._array(transistor, "transistor phase errors")
    model = measure._array(model, "model phase errors")
    step_s = measure._number(step_s, "step")
    if model.size < transistor.size:
        raise ComparisonError(f"the model gives {model.size} cycles, fewer than the transistor run's {transistor.size}")
    if transistor.size < cycles:
        raise ComparisonError(f"{transistor.size} cycles after the step, fewer than {cycles}")
    model = model[:transistor.size]
    error_pct = float(np.max(np.abs(transistor - model)) / step_s * 100)
    return error_pct, float(np.ptp(model[-cycles:]) * 1e12)


def loop_bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    start = cpu_seconds()
    from sisal.loop_run import run_loop
    result = run_loop(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], workdir=folder)

    runner = blocks.Runner(folder / "blocks", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"])
    params = blocks.measure_blocks(runner, [result.n], log=say, bands=[result.band])

    # The paths run reads the drift at zero phase over a few cycles after a preset, which is too
    # coarse for the lock point, so the phase path's static error is measured at the loop's own
    # VCTRL as the offset bench does it, and the leak is taken about that level.
    from sisal import offset
    static = offset.systematic_at(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "blocks" / "offset",
                                  float(env["SIGNOFF_VDD"]), result.vctrl_at_step, trim=result.trim)
    params.offset = -params.amplitude * math.sin(2 * math.pi * params.f_ref * static["spe"])
    params.leak_rest = result.vctrl_at_step
    say(f"phase path at {result.vctrl_at_step:.4f} V: static error {static['spe'] * 1e12:+.3f} ps, "
        f"offset {params.offset * 1e3:.3f} mV, {static['cpu']:.1f} s of CPU")
    params.save(folder / "params.json")

    times = np.asarray(result.cycle_times, dtype=float)
    errors = np.asarray(result.phase_errors, dtype=float)
    after = errors[times > result.t_step]
    before = np.flatnonzero(times <= result.t_step)
    if before.size < 2:
        raise ComparisonError("fewer than two sampling instants come before the step")
    step_s = result.step_deg / 360 / params.f_ref

    # The model starts at the last sample before the step, at the ring frequency of the period
    # that ended there; the start at the measured VCTRL is printed beside it.
    frequency0 = result.n / (times[before[-1]] - times[before[-2]])
    arguments = (params, result.n, result.band, result.trim, result.vctrl_at_step, result.phase_error_at_step)
    model = phase_step_response(*arguments, step_deg=result.step_deg, cycles=after.size, frequency0=frequency0)
    error_pct, model_lock = compare_step(after, model, step_s)
    from_vctrl = phase_step_response(*arguments, step_deg=result.step_deg, cycles=after.size)
    error_vctrl_pct, _ = compare_step(after, from_vctrl, step_s)
    np.savetxt(folder / "step_comparison.csv", np.column_stack([after, model, from_vctrl]) * 1e12, delimiter=",",
               header="transistor_ps,model_ps,model_from_vctrl_ps", comments="", fmt="%.4f")

    figure("lock_ps", result.lock_ps)
    figure("spur_dbc", result.spur_dbc)
    figure("power_mw", result.power_mw)
    figure("model_error_pct", error_pct)
    figure("model_lock_ps", model_lock)
    figure("model_error_vctrl_pct", error_vctrl_pct)
    figure("cpu_s", cpu_seconds() - start)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"model": model_bench, "loop": loop_bench}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m sisal.bench model|loop", file=sys.stderr)
        return 2
    try:
        return benches[argv[0]]()
    except (blocks.BenchError, ModelError, ComparisonError, measure.MeasurementError, ImportError, RuntimeError,
            KeyError, ValueError, OSError) as error:
        print(f"sisal.bench {argv[0]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
