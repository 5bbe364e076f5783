"""The control logic's RTL in Icarus with the loop model closing its loops."""

import json
import logging
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "sisal_logic"
TEST_MODULE = "sisal.cosim_cases"


class CosimError(RuntimeError):
    """A co-simulation that did not run or did not reach its end."""


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise CosimError(f"no RTL under {ROOT / 'rtl'}")
    return files


def rtl_parameter(name, path=None):
    """Default value of an integer parameter of the top module."""
    path = Path(path) if path is not None else ROOT / "rtl" / f"{TOP}.sv"
    if not path.is_file():
        raise CosimError(f"{path} is missing")
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]?", path.read_text())
    if len(found) != 1:
        raise CosimError(f"{path} gives {len(found)} defaults for {name}, not one")
    return int(found[0])


def _runner():
    from cocotb_tools.runner import get_runner

    # The simulator's Python takes its path from ours, and must find this package.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    # a reused binary is the normal case, not a warning
    runner.log.setLevel(logging.ERROR)
    return runner


def build(workdir):
    """Compiles the RTL once per folder; later calls reuse the binary while the sources are older."""
    workdir = Path(workdir).resolve()
    build_dir = workdir / "sim_build"
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, timescale=("1ps", "1ps"),
                     log_file=workdir / "build.log")
    except Exception as error:
        raise CosimError(f"Icarus build failed, see {workdir / 'build.log'}: {error}") from None
    if not (build_dir / "sim.vvp").is_file():
        raise CosimError(f"Icarus left no binary in {build_dir}")
    return runner, build_dir


def run_case(case, workdir, params_path=None, label=None, trace=False, **arguments):
    """Runs one case of sisal.cosim_cases in its own simulator process and returns its result.
    With trace, the case also writes LABEL_trace.csv, a row for each REFCLK edge."""
    workdir = Path(workdir).resolve()
    runner, build_dir = build(workdir)
    label = label or case
    result_path = workdir / f"{label}.json"
    log_path = workdir / f"{label}.log"
    trace_path = workdir / f"{label}_trace.csv"
    result_path.unlink(missing_ok=True)
    trace_path.unlink(missing_ok=True)
    if params_path is not None and not Path(params_path).is_file():
        raise CosimError(f"parameter file {params_path} is missing")
    environment = {
        "SISAL_CASE": case,
        "SISAL_CASE_ARGUMENTS": json.dumps(arguments),
        "SISAL_PARAMS": "" if params_path is None else str(Path(params_path).resolve()),
        "SISAL_RESULT": str(result_path),
        "SISAL_TRACE": str(trace_path) if trace else "",
        "SISAL_TRIM_NUMERATOR": str(rtl_parameter("TRIM_NUMERATOR")),
        "COCOTB_LOG_LEVEL": os.environ.get("COCOTB_LOG_LEVEL", "WARNING"),
    }
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, testcase="case", extra_env=environment,
                    build_dir=build_dir, test_dir=workdir, results_xml=str(workdir / f"{label}.xml"),
                    log_file=log_path, seed=1)
    except Exception as error:
        raise CosimError(f"simulation of {label} failed, see {log_path}: {error}") from None
    if not result_path.is_file():
        raise CosimError(f"simulation of {label} left no result, see {log_path}")
    if trace and not trace_path.is_file():
        raise CosimError(f"simulation of {label} left no trace, see {log_path}")
    return json.loads(result_path.read_text())


def _reached(result, label, check):
    """Figures of a run that reached its end; the model's own comparisons are left to the caller."""
    if result["error"]:
        raise CosimError(f"{label} failed: {result['error']}")
    items = {item["check"]: item for item in result["checks"]}
    if check not in items or not items[check]["passed"]:
        text = items[check]["text"] if check in items else "not reached"
        raise CosimError(f"{label} failed: {check}: {text}")
    return result["figures"]


def cold_start(params_path, ndiv, workdir):
    """Reset to LOCK at one N, traced; returns the lock time and the codes that the logic chose."""
    result = run_case("cold_start", workdir, params_path, label=f"cold_start_{ndiv}", trace=True, ndiv=int(ndiv))
    figures = _reached(result, f"cold start at N = {ndiv}", "locked")
    return {name: figures[name] for name in ("lock_time_us", "band", "trim", "count_difference")}


def calibrate(params_path, ndiv, workdir):
    """Band search and trim at one N, stopped once the trim is written."""
    result = run_case("calibrate", workdir, params_path, label=f"calibrate_{ndiv}", ndiv=int(ndiv))
    figures = _reached(result, f"calibration at N = {ndiv}", "calibrated")
    return {name: figures[name] for name in ("band", "trim", "count_difference")}
