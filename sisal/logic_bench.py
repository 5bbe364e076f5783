"""Logic bench: the reset test in Icarus and the co-simulated cases against the model at tt."""

import os
import re
import subprocess
import sys
from pathlib import Path

from sisal import cosim

ROOT = cosim.ROOT
PARAMS_TT = ROOT / "tests" / "cases" / "params_tt.json"
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
PHASES = 6

# name, case, arguments (a list for a sweep), what it shows
CASES = [
    ("registers", "registers", {}, "reset values, read-back, manual codes, enable cleared"),
    ("cold_start_n12", "cold_start", {"ndiv": 12}, "cold start at N = 12"),
    ("cold_start_n18", "cold_start", {"ndiv": 18}, "cold start at N = 18"),
    ("cold_start_n24", "cold_start", {"ndiv": 24}, "cold start at N = 24"),
    ("band_overlap", "overlap", [{"ndiv": 18, "share": share} for share in (0.25, 0.5, 0.75)],
     "target across the overlap of two bands (R6)"),
    ("trim_phase_sweep", "calibrate", [{"ndiv": 24, "divclk_phase": index / PHASES} for index in range(PHASES)],
     "D over a sweep of the DIVCLK phase (R5)"),
    ("clean_lock_hold", "hold", {"ndiv": 12, "hold": 20e-6}, "lock held 20 us with no LOL"),
    ("single_slip", "slip", {"ndiv": 24}, "one cycle slip in lock sets LOL (S4)"),
    ("harmonic_lock", "multiple", {"ndiv": 12, "multiple": 2.0}, "ring at twice the target, rejected"),
    ("subharmonic_lock", "multiple", {"ndiv": 24, "multiple": 0.5}, "ring at half the target, rejected"),
    ("reference_stop", "ref_stop", {"ndiv": 24}, "REFCLK stopped for 1 us in lock (R8)"),
    ("dead_band_leg", "dead_leg", {"ndiv": 18}, "dead control leg in the chosen band (R9)"),
    ("target_outside_bands", "outside", {"ndiv": 24, "factor": 0.5}, "target above every band (R9)"),
    ("acquisition_hops", "hops", {"ndiv": 18, "gain": 0.001}, "no band pulls in, two hops (R9)"),
    ("ndiv_write_in_lock", "ndiv_write", {"ndiv": 18, "new_ndiv": 20}, "N from 18 to 20 in lock"),
    ("ndiv_out_of_range", "ndiv_range", {"ndiv": 18, "bad_values": [25, 11, 0]}, "N of 25, 11, 0 refused"),
]


class BenchError(RuntimeError):
    """A part of the bench that could not run."""


def parse_reset_log(text):
    """reset_unknowns from the reset test's output; it must appear exactly once."""
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed reset_unknowns {len(found)} times, not once")
    return int(found[0])


def reset_test(workdir, sources=None):
    workdir = Path(workdir)
    sources = cosim.sources() if sources is None else sources
    binary = workdir / "reset.vvp"
    options = workdir / "reset.f"
    options.write_text("+timescale+1ps/1ps\n")
    compile_command = ["iverilog", "-g2012", "-Wall", "-f", str(options), "-o", str(binary), "-s",
                       "logic_reset", str(RESET_BENCH)] + [str(path) for path in sources]
    built = subprocess.run(compile_command, capture_output=True, text=True)
    (workdir / "reset_build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not binary.is_file():
        raise BenchError(f"the reset test did not compile: {built.stderr.strip()}")
    if built.stderr.strip():
        raise BenchError(f"the reset test compiled with warnings: {built.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (workdir / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test exited with {run.returncode}")
    return parse_reset_log(run.stdout)


def failed_checks(result):
    if result["error"]:
        return [result["error"].strip().splitlines()[-1]]
    return [f"{item['check']}: {item['text']}" for item in result["checks"] if not item["passed"]]


def spreads_by_band(bands, differences):
    """Spread of D among the runs that kept each band; None where a run gave no band or no D."""
    if len(bands) != len(differences) or not bands:
        return None
    if any(value is None for value in list(bands) + list(differences)):
        return None
    grouped = {}
    for band, difference in zip(bands, differences):
        grouped.setdefault(band, []).append(difference)
    return {band: max(values) - min(values) for band, values in sorted(grouped.items())}


def run_sweep(name, case, workdir, params_path, runs):
    """One case over several argument sets; over a calibration sweep, D must also stay within one
    count among the runs that kept the same band."""
    collected, misses, notes = {}, [], []
    for index, arguments in enumerate(runs):
        result = cosim.run_case(case, workdir, params_path, label=f"{name}_{index}", **arguments)
        shown = ", ".join(f"{key} {value:.3g}" for key, value in arguments.items() if key != "ndiv")
        misses += [f"{shown}: {text}" for text in failed_checks(result)]
        notes += [f"{shown}: {text}" for text in result.get("notes", [])]
        for key, value in result["figures"].items():
            collected.setdefault(key, []).append(value)
        for key in ("band", "count_difference"):
            if key not in result["figures"]:
                collected.setdefault(key, []).append(None)
    if case == "calibrate":
        spreads = spreads_by_band(collected["band"], collected["count_difference"])
        collected["spread_by_band"] = spreads
        if spreads is None or any(spread > 1 for spread in spreads.values()):
            misses.append(f"D spread by band {spreads} over the sweep")
        if spreads is not None and len(spreads) > 1:
            notes.append(f"the search kept bands {sorted(spreads)} at different phases, since each 64-cycle "
                         "count falls on either whole number next to its exact value and a tie keeps the lower "
                         "band, so each D is judged against its own band's ideal")
    return not misses, collected, misses, notes


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params_path = PARAMS_TT if PARAMS_TT.is_file() else None
    print(f"parameters: {params_path or 'LoopParams.nominal()'}")
    print(f"TRIM_NUMERATOR: {cosim.rtl_parameter('TRIM_NUMERATOR')}")

    broken = []
    try:
        unknowns = reset_test(workdir)
    except BenchError as error:
        unknowns = None
        broken.append(f"reset test: {error}")

    outcomes = []
    for name, case, arguments, about in CASES:
        started = cpu_seconds()
        try:
            if isinstance(arguments, list):
                passed, figures, misses, notes = run_sweep(name, case, workdir, params_path, arguments)
            else:
                result = cosim.run_case(case, workdir, params_path, label=name, **arguments)
                passed, figures, misses = result["passed"], result["figures"], failed_checks(result)
                notes = result.get("notes", [])
        except cosim.CosimError as error:
            passed, figures, misses, notes = False, {}, [str(error)], []
            broken.append(f"{name}: {error}")
        outcomes.append((name, passed))
        print(f"case {name}: {'pass' if passed else 'FAIL'} ({about})")
        for key, value in figures.items():
            print(f"    {key}: {value}")
        for note in notes:
            print(f"    note: {note}")
        for miss in misses:
            print(f"    miss: {miss}")
        print(f"    CPU time: {cpu_seconds() - started:.1f} s")

    failures = sum(1 for _, passed in outcomes if not passed)
    print(f"cases = {len(outcomes)}")
    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"CPU time: {cpu_seconds():.1f} s")
    for text in broken:
        print(f"error: {text}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
