"""Runner of the closed-loop transistor deck for the command form of the loop bench."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sisal import loop_report, measure

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "loop.sp"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    f"osdi {OSDI}",
)
FINISHED = "loop deck finished"
SETTLE_CYCLES = 8

# ASAP7 runs can end with exit code 0 after an abort, so the log is read for these as well.
ABORTS = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|no such vector|is not a valid .* line, ignored|"
    r"^undefined parameter|unable to open input file|^too (few|many) parameters for subcircuit|"
    r"singular matrix|failed!\s*$",
    re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


class LoopRunError(RuntimeError):
    """A loop run that failed or left output that cannot be read."""


@dataclass
class LoopResult:
    n: int
    trim: int
    band: int
    vctrl_start: float
    t_step: float
    step_deg: float
    cycle_times: np.ndarray
    phase_errors: np.ndarray
    vctrl_at_step: float
    phase_error_at_step: float
    lock_ps: float
    spur_dbc: float
    power_mw: float
    cpu_seconds: float
    settle_cycles: int
    after_step: int
    presets: dict = field(default_factory=dict)


def subcircuits(path):
    """Names of the subcircuits that a netlist defines, in lower case."""
    names = set()
    for line in Path(path).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def write_deck(header, netlist, workdir, template=TEMPLATE, settle_cycles=SETTLE_CYCLES):
    """The loop deck for a run folder, with the corner's header and the netlist's cells, settling
    at least settle_cycles reference cycles before the step.

    Each cell include of the template is dropped when the netlist defines that cell
    and is otherwise kept, pointing at the project's own file.
    """
    header, netlist, workdir = Path(header), Path(netlist), Path(workdir)
    for path in (header, netlist, template, OSDI):
        if not path.is_file():
            raise LoopRunError(f"{path} is missing")
    if isinstance(settle_cycles, bool) or not isinstance(settle_cycles, int) or not 8 <= settle_cycles <= 64:
        raise LoopRunError(f"the loop settles 8 to 64 cycles before the step, not {settle_cycles!r}")
    defined = subcircuits(netlist)

    # $ROOT is what the sign-off command puts in a deck for the project's root.
    text = template.read_text().replace("$ROOT", str(ROOT)).replace("$SETTLE_CYCLES", str(settle_cycles))
    lines = text.splitlines()
    deck = [lines[0], f".include {header.resolve()}", f".include {netlist.resolve()}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            deck.append(line)
            continue
        source = (template.parent / match.group(1)).resolve()
        if not source.is_file():
            raise LoopRunError(f"{template} includes {match.group(1)}, which is missing")
        if subcircuits(source) & defined:
            continue
        deck.append(f".include {source}")

    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = workdir / "loop.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def check_log(text):
    """Raise on an abort or an unfinished control block in an ngspice log."""
    for number, line in enumerate(text.splitlines(), start=1):
        if ABORTS.search(line):
            raise LoopRunError(f"ngspice log line {number}: {line.strip()}")
    if FINISHED not in text:
        raise LoopRunError("the loop deck's control block did not finish")


def result_of(folder, cpu_seconds):
    """The loop result of a finished run folder."""
    folder = Path(folder)
    try:
        figures, table, shortfall = loop_report.loop_figures(folder)
    except (loop_report.ReportError, measure.MeasurementError) as error:
        raise LoopRunError(str(error)) from None
    if shortfall:
        raise LoopRunError(shortfall)
    params = loop_report.read_params(folder / "loop.params")
    missing = [name for name in ("band", "trim", "vctrl_start", "vctrl_step", "step_deg", "settle_cycles",
                                 "cycles_after_step") if name not in params]
    if missing:
        raise LoopRunError(f"{folder / 'loop.params'} lacks {', '.join(missing)}")

    times = np.array([row[1] for row in table])
    errors = np.array([row[2] for row in table]) * 1e-12
    before = np.flatnonzero(times < params["t_step"])
    if before.size == 0:
        raise LoopRunError("no sampling instant comes before the step")
    presets = {name: params[name] for name in
               ("f_mid", "v_mid", "f_side", "v_side", "f_probe", "v_probe") if name in params}
    return LoopResult(
        n=int(params["n"]), trim=int(params["trim"]), band=int(params["band"]),
        vctrl_start=params["vctrl_start"], t_step=params["t_step"], step_deg=params["step_deg"],
        cycle_times=times, phase_errors=errors,
        vctrl_at_step=params["vctrl_step"], phase_error_at_step=float(errors[before[-1]]),
        lock_ps=figures["lock_ps"], spur_dbc=figures["spur_dbc"], power_mw=figures["power_mw"],
        cpu_seconds=cpu_seconds, settle_cycles=int(params["settle_cycles"]),
        after_step=int(params["cycles_after_step"]), presets=presets)


def run_loop(header, netlist, workdir, ngspice="ngspice", template=TEMPLATE, settle_cycles=SETTLE_CYCLES):
    """Run the loop deck at the header's corner in workdir and return its figures."""
    workdir = Path(workdir)
    deck = write_deck(header, netlist, workdir, template, settle_cycles)
    for stale in ("loop.params", "loop.dat", "cpu.txt", "phase_error.csv", "before_step.dat", "after_step.txt",
                  "after_step.json", "after_step.log", "params.json"):
        (workdir / stale).unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(workdir / "loop.log", "w") as log:
        try:
            process = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, stdout=log,
                                     stderr=subprocess.STDOUT)
        except OSError as error:
            raise LoopRunError(f"cannot start {ngspice}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = (workdir / "loop.log").read_text(errors="replace")
    if process.returncode != 0:
        raise LoopRunError(f"ngspice exited with code {process.returncode}; see {workdir / 'loop.log'}")
    check_log(text)
    result = result_of(workdir, cpu)
    _, table, _ = loop_report.loop_figures(workdir)
    loop_report.write_table(workdir / "phase_error.csv", table)
    return result
