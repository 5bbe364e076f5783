"""Model and loop benches: block measurements, the logic against the model, and the step comparison."""

import contextlib
import json
import math
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from sisal import blocks, loop_report, measure
from sisal.model import LoopParams, ModelError, closed_loop, hold_in_range, phase_step_response

NDIVS = range(12, 25)
COLD_START_NDIVS = (12, 18, 24)
TARGET_BANDWIDTH = 10e6
LOOP_N = 24
LOOP_TRIM = 32
STEP_DEG = 10.0
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sisal.limits.toml"

# The transistor loop runs after its step until the model, started from the loop's own state
# there, moves by less than SETTLED_SHARE of the lock row over every later 16 cycles. The settling
# before the step and the run after it together take at most MOST_CLOSED_CYCLES reference cycles,
# which keeps a corner under 30 CPU-minutes, and a loop that needs more fails.
SETTLED_SHARE = 0.2
MOST_CLOSED_CYCLES = 96
HORIZON = 2 * MOST_CLOSED_CYCLES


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


def lock_limit_ps(path=LIMITS):
    """The lock row's limit on the peak-to-peak phase error, in ps."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise blocks.BenchError(f"cannot read the lock row: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == "lock"]
    if len(rows) != 1 or rows[0].get("unit") != "ps" or not isinstance(rows[0].get("max"), (int, float)):
        raise blocks.BenchError(f"{path} holds no single lock row with a maximum in ps")
    return float(rows[0]["max"])


def settling_cycles(response, moves, cycles=measure.LOCK_CYCLES):
    """The least run length after the step from which every `cycles` consecutive phase errors of the
    response, up to its end, move by less than `moves` peak to peak. None when its last ones still do."""
    response = measure._array(response, "model phase errors")
    if response.size < cycles:
        raise ComparisonError(f"the model gives {response.size} cycles, fewer than {cycles}")
    spans = np.ptp(np.lib.stride_tricks.sliding_window_view(response, cycles), axis=1)
    moving = np.flatnonzero(spans >= moves)
    if moving.size == 0:
        return cycles
    if moving[-1] == spans.size - 1:
        return None
    return int(moving[-1]) + 1 + cycles


def state_at_step(params, times, errors):
    """Phase error of the last sample before the step and the ring frequency over the period that
    ended there, from the sampling instants and their phase errors."""
    times = np.asarray(times, dtype=float)
    before = np.flatnonzero(times <= params["t_step"])
    if before.size < 2:
        raise ComparisonError("fewer than two sampling instants come before the step")
    frequency = params["n"] / (times[before[-1]] - times[before[-2]])
    return float(errors[before[-1]]), float(frequency)


def model_at(env, folder, n, band, trim, vctrl):
    """The model's parameters at the corner, with the phase path's static error read at the loop's
    own VCTRL."""
    runner = blocks.Runner(folder / "blocks", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_VDD"])
    params = blocks.measure_blocks(runner, [n], log=say, bands=[band], codes=blocks.MIDDLE_CODES)

    # The paths run reads the drift at zero phase over a few cycles after a preset, which is too
    # coarse for the lock point, so the phase path's static error is measured at the loop's own
    # VCTRL as the offset bench does it, and the leak is taken about that level.
    from sisal import offset
    static = offset.systematic_at(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "blocks" / "offset",
                                  float(env["SIGNOFF_VDD"]), vctrl, trim=trim)
    params.offset = -params.amplitude * math.sin(2 * math.pi * params.f_ref * static["spe"])
    params.leak_rest = vctrl
    say(f"phase path at {vctrl:.4f} V: static error {static['spe'] * 1e12:+.3f} ps, "
        f"offset {params.offset * 1e3:.3f} mV, {static['cpu']:.1f} s of CPU")
    return params


def after_step_plan(params, state, frequency0, limit_ps, settled_before):
    """How many cycles the transistor loop runs after its step, from the model's response to it."""
    response = phase_step_response(params, *state, step_deg=STEP_DEG, cycles=HORIZON, frequency0=frequency0)
    moves = SETTLED_SHARE * limit_ps * 1e-12
    needed = settling_cycles(response, moves)
    most = MOST_CLOSED_CYCLES - settled_before
    if most < measure.LOCK_CYCLES:
        raise blocks.BenchError(f"{settled_before} cycles of settling leave fewer than {measure.LOCK_CYCLES} "
                                f"of the {MOST_CLOSED_CYCLES} for the run after the step")
    planned = most if needed is None or needed > most else needed
    return {"needed": needed, "planned": planned, "most": most, "moves_ps": moves * 1e12,
            "model_ps": [round(value * 1e12, 4) for value in response]}


def after_step():
    """Run by the loop deck at its step, in the deck's folder: measures the model at the corner,
    saves it, and writes the number of cycles to run after the step."""
    env = environment()
    folder = Path.cwd()
    start = cpu_seconds()

    # The offset bench reads the circuits by paths from the project's root, as signoff runs it.
    os.chdir(ROOT)
    loop = loop_report.read_params(folder / "loop.params")
    missing = [name for name in ("band", "trim", "vctrl_step", "step_deg", "settle_cycles") if name not in loop]
    if missing:
        raise blocks.BenchError(f"loop.params lacks {', '.join(missing)}")
    if loop["step_deg"] != STEP_DEG:
        raise blocks.BenchError(f"the deck steps by {loop['step_deg']:g} degrees, the bench by {STEP_DEG:g}")
    instants, errors = loop_report.phase_error_table(loop, loop_report.read_waveforms(folder / "before_step.dat"))
    error0, frequency0 = state_at_step(loop, instants, errors)
    n, band, trim = int(loop["n"]), int(loop["band"]), int(loop["trim"])

    params = model_at(env, folder, n, band, trim, loop["vctrl_step"])
    params.save(folder / "params.json")
    state = (n, band, trim, loop["vctrl_step"], error0)
    plan = after_step_plan(params, state, frequency0, lock_limit_ps(), int(loop["settle_cycles"]))
    plan.update(phase_error_at_step=error0, frequency_at_step=frequency0, cpu_s=round(cpu_seconds() - start, 1))
    say(f"after the step: the model needs {plan['needed']} cycles to move by less than {plan['moves_ps']:.2f} ps "
        f"over 16, and the run takes {plan['planned']} ({plan['cpu_s']:.1f} s of CPU here)")
    (folder / "after_step.json").write_text(json.dumps(plan, indent=1) + "\n")
    (folder / "after_step.txt").write_text(f"{plan['planned']}\n")
    return 0


def settle_cycles_asked():
    """Least settling before the step: SIGNOFF_SETTLE_CYCLES where `signoff sim --at` sets it."""
    text = os.environ.get("SIGNOFF_SETTLE_CYCLES")
    if not text:
        from sisal.loop_run import SETTLE_CYCLES
        return SETTLE_CYCLES
    try:
        value = float(text)
    except ValueError:
        raise blocks.BenchError(f"SIGNOFF_SETTLE_CYCLES is not a number: {text!r}") from None
    if not value.is_integer():
        raise blocks.BenchError(f"SIGNOFF_SETTLE_CYCLES is not a whole number: {text!r}")
    return int(value)


def read_plan(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path} is missing")
    try:
        plan = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ComparisonError(f"{path}: {error}") from None
    missing = [key for key in ("needed", "planned", "most", "moves_ps") if key not in plan]
    if missing:
        raise ComparisonError(f"{path} lacks {', '.join(missing)}")
    return plan


def loop_bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    start = cpu_seconds()
    from sisal.loop_run import run_loop
    result = run_loop(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], workdir=folder,
                      settle_cycles=settle_cycles_asked())
    log = folder / "after_step.log"
    if log.is_file():
        say(log.read_text().rstrip())
    plan = read_plan(folder / "after_step.json")
    params = LoopParams.load(folder / "params.json")

    times = np.asarray(result.cycle_times, dtype=float)
    errors = np.asarray(result.phase_errors, dtype=float)
    after = errors[times > result.t_step]
    if not after.size == result.after_step == plan["planned"]:
        raise ComparisonError(f"{after.size} cycles follow the step, where the run was to take {plan['planned']}")
    step_s = result.step_deg / 360 / params.f_ref

    # The model starts at the last sample before the step, at the ring frequency of the period
    # that ended there; the start at the measured VCTRL is printed beside it.
    error0, frequency0 = state_at_step({"t_step": result.t_step, "n": result.n}, times, errors)
    arguments = (params, result.n, result.band, result.trim, result.vctrl_at_step, error0)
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
    figure("settle_cycles", result.settle_cycles)
    figure("cycles_after_step", after.size)
    figure("cpu_s", cpu_seconds() - start)
    if plan["needed"] is None or plan["needed"] > plan["most"]:
        needed = "more than the model's horizon" if plan["needed"] is None else f"{plan['needed']} cycles"
        raise blocks.BenchError(f"the model needs {needed} after the step to move by less than "
                                f"{plan['moves_ps']:.2f} ps over 16, and the run stopped at the cap of {plan['most']}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"model": model_bench, "loop": loop_bench, "after-step": after_step}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m sisal.bench model|loop|after-step", file=sys.stderr)
        return 2

    # The loop deck runs after-step by `shell`, whose output would land in the middle of its log.
    log = open("after_step.log", "w") if argv[0] == "after-step" else contextlib.nullcontext(sys.stderr)
    with log as stream, contextlib.redirect_stderr(stream):
        try:
            return benches[argv[0]]()
        except (blocks.BenchError, ModelError, ComparisonError, measure.MeasurementError, loop_report.ReportError,
                ImportError, RuntimeError, KeyError, ValueError, OSError) as error:
            print(f"sisal.bench {argv[0]}: {type(error).__name__}: {error}", file=sys.stderr)
            return 1


if __name__ == "__main__":
    sys.exit(main())
