"""The loop bench twice at one corner, with the step after different numbers of settled cycles."""

import argparse
import sys
from pathlib import Path

from sisal import sim_runs
from sisal.sim_runs import Run, RunError

FOLDER = Path("build/loop-twice")
SETTLE_CYCLES = (8, 16)
FIGURES = ("lock_ps", "model_error_pct", "model_lock_ps", "spur_dbc", "power_mw", "settle_cycles",
           "cycles_after_step", "cpu_s")

# A run stops once the model's last 16 cycles move by less than 1 ps, a fifth of the lock row, so two
# held loops may read lock_ps up to that much apart. model_error_pct is set near the end of the run
# by the 5 to 8 ps between the model's lock point and the transistor loop's, so a quarter of its
# row allows for the different state at each step.
MARGINS = {"lock_ps": 1.0, "model_error_pct": 5.0}


def runs(corner):
    return [Run(f"settle{cycles}-{corner}", "loop", corner, {"settle_cycles": cycles}) for cycles in SETTLE_CYCLES]


def figures_of(record, corner, cycles):
    """The figures that signoff printed for one run, or the reason that it gave none."""
    found = sim_runs.summaries(record["output"], {"loop"})
    key = sim_runs.point_key(corner, {"settle_cycles": cycles})
    if ("loop", key) not in found:
        raise RunError(f"run {record['name']} printed no summary for loop {sim_runs.show_point(key)}")
    return found[("loop", key)]


def agreement(first, second, margins=MARGINS):
    """{figure: (difference, margin, within)} for each figure with a margin."""
    result = {}
    for name, margin in margins.items():
        if first.get(name) is None or second.get(name) is None:
            raise RunError(f"{name} is missing from a run")
        difference = abs(first[name] - second[name])
        result[name] = (difference, margin, difference <= margin)
    return result


def table(corner, records, figures, compared):
    names = [f"settle {cycles}" for cycles in SETTLE_CYCLES]
    lines = [f"loop bench at {corner}, the step after at least {' and '.join(map(str, SETTLE_CYCLES))} settled cycles",
             ""]
    lines.append(f"{'figure':<22}" + "".join(f"{name:>14}" for name in names) + f"{'difference':>14}{'margin':>10}")
    for name in FIGURES:
        values = [one.get(name) for one in figures]
        cells = "".join(f"{value:>14.5g}" if value is not None else f"{'none':>14}" for value in values)
        extra = f"{compared[name][0]:>14.3g}{compared[name][1]:>10g}" if name in compared else ""
        lines.append(f"{name:<22}{cells}{extra}")
    lines.append("")
    for record in records:
        lines.append(f"{record['name']}: {record['command']} (commit {record['commit']}, {record['cpu_s']:.0f} s of CPU)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)

    chosen = runs(args.corner)
    try:
        sim_runs.run_all(chosen, args.folder, args.jobs)
        records = [sim_runs.read_record(args.folder, run.name) for run in chosen]
        figures = [figures_of(record, args.corner, cycles) for record, cycles in zip(records, SETTLE_CYCLES)]
        broken = [f"{record['name']}: {found}" for record, found in zip(records, figures) if isinstance(found, str)]
        if broken:
            raise RunError("a run failed, " + "; ".join(broken))
        compared = agreement(*figures)
    except RunError as error:
        print(f"loop_twice: {error}", file=sys.stderr)
        return 1

    print(table(args.corner, records, figures, compared))
    missed = [name for name, (_, _, within) in compared.items() if not within]
    if missed:
        print(f"the two runs disagree on {', '.join(missed)}")
        return 1
    print("the two runs agree within the margins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
