"""Loop bench figures from the closed-loop run's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from sisal import measure

COLUMNS = ("time", "ref", "gate", "clkout", "supply current")
PARAMETERS = ("vdd", "f_ref", "n", "ref_cm", "t_step")


class ReportError(Exception):
    """A run folder whose files cannot give the loop figures."""


def read_params(path):
    """Parameters from lines of `name value`."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ReportError(f"{path}:{number}: expected `name value`, found {line.strip()!r}")
        name, text = fields
        if name in params:
            raise ReportError(f"{path}:{number}: {name} is given twice")
        try:
            params[name] = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not np.isfinite(params[name]):
            raise ReportError(f"{path}:{number}: {name} is not finite: {text!r}")

    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return params


def read_waveforms(path):
    """Columns of an ngspice wrdata file, by position, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ReportError(f"{path} is empty")

    # Vector names, when ngspice wrote them
    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        if header[0] != "time" or len(header) != len(COLUMNS):
            raise ReportError(
                f"{path}: expected the columns {', '.join(COLUMNS)} with a single time scale, "
                f"found {' '.join(header)}")
        lines = lines[1:]
    if len(lines) < 2:
        raise ReportError(f"{path} holds fewer than two time points")

    rows = [line.split() for line in lines]
    for number, row in enumerate(rows, start=1):
        if len(row) != len(COLUMNS):
            raise ReportError(f"{path}: data row {number} has {len(row)} columns, not {len(COLUMNS)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ReportError(f"{path}: a value is not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ReportError(f"{path} holds NaN or infinite values")
    return dict(zip(COLUMNS, data.T))


def read_cpu_seconds(path):
    """CPU seconds of the simulator, as the deck wrote them, or None when it wrote none."""
    path = Path(path)
    if not path.exists():
        return None
    fields = path.read_text().split()
    try:
        seconds = float(fields[0]) if len(fields) == 1 else None
    except ValueError:
        seconds = None
    if seconds is None or not np.isfinite(seconds) or seconds <= 0:
        raise ReportError(f"{path}: expected one positive CPU time in seconds, found {' '.join(fields)!r}")
    return seconds


def phase_error_table(params, waves):
    """Sampling instants and their phase errors (s) of a record, from REF's first swing on."""
    # A record ends 2 ns after its last sampling instant, before REF's next crossing, so an instant
    # that comes after its own crossing is still counted.
    period = 1 / params["f_ref"]
    instants, errors = measure.phase_errors(
        waves["time"], waves["ref"], waves["gate"], period,
        ref_level=params["ref_cm"], gate_level=params["vdd"] / 2, reach=period / 2)

    # REF rests at its common mode until t_ref_on, and the line fitted to its first crossing
    # takes in the flat part, so the sample at that crossing is left out.
    if "t_ref_on" in params:
        keep = instants > params["t_ref_on"] + 0.5 / params["f_ref"]
        instants, errors = instants[keep], errors[keep]
        if instants.size == 0:
            raise ReportError(f"no sampling instant follows t_ref_on = {params['t_ref_on']:.4g} s")
    return instants, errors


def loop_figures(folder):
    """The loop figures and the per-cycle phase error table of one run folder."""
    folder = Path(folder)
    params = read_params(folder / "loop.params")
    waves = read_waveforms(folder / "loop.dat")
    time = waves["time"]
    t_step = params["t_step"]
    if not time[0] <= t_step < time[-1]:
        raise ReportError(
            f"t_step = {t_step:.4g} s lies outside the record, {time[0]:.4g} to {time[-1]:.4g} s")

    instants, errors = phase_error_table(params, waves)
    table = list(zip(range(instants.size), instants, errors * 1e12))

    settled = errors[instants > t_step]
    figures = {"cycles_after_step": settled.size}
    if settled.size < measure.LOCK_CYCLES:
        return figures, table, (
            f"only {settled.size} reference cycles follow the step at {t_step * 1e9:.4g} ns, "
            f"fewer than the {measure.LOCK_CYCLES} that lock_ps needs")

    figures["lock_ps"] = measure.lock_ps(settled)
    figures["phase_error_mean_ps"] = measure.mean_ps(settled)
    figures["power_mw"] = measure.power_mw(
        time, waves["supply current"], params["vdd"], params["f_ref"])
    figures["spur_dbc"] = measure.spur_dbc(
        time, waves["clkout"], params["f_ref"], params["n"])
    cpu = read_cpu_seconds(folder / "cpu.txt")
    if cpu is not None:
        figures["cpu_minutes"] = cpu / 60
    return figures, table, None


def write_table(path, table):
    with open(path, "w") as handle:
        handle.write("cycle,time_s,phase_error_ps\n")
        for cycle, instant, error in table:
            handle.write(f"{cycle},{instant:.12e},{error:.4f}\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures, table, shortfall = loop_figures(folder)
    except (ReportError, measure.MeasurementError) as error:
        print(f"loop_report: {error}", file=sys.stderr)
        return 1

    # The table is written even for a short run, to show where it stopped.
    write_table(folder / "phase_error.csv", table)
    if shortfall:
        print(f"loop_report: {shortfall}", file=sys.stderr)
        return 1

    for name in ("lock_ps", "power_mw", "spur_dbc", "phase_error_mean_ps"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"cycles_after_step = {figures['cycles_after_step']}")
    if "cpu_minutes" in figures:
        print(f"cpu_minutes = {figures['cpu_minutes']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
