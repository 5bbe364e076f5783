"""Rows with every wire load doubled, set against the last whole sign-off run."""

import argparse
import hashlib
import json
import math
import subprocess
import sys
from pathlib import Path

from sisal import sim_runs
from sisal.sim_runs import Run, RunError, describe

BENCHES = ("loop", "model", "offset", "divider", "ring", "integrator")
DOUBLED = {"cwire": 3e-16}
FOLDER = Path("build/margins")
OUTPUT = Path("doc/margins.md")
CIRCUIT_FILES = ("spice/",)
DESIGN_FILES = ("spice/", "benches/")
OWN_FILES = ("sisal/margins.py", "sisal/crossings.py", "sisal/sim_runs.py")


def margin_rows(rows):
    return [row for row in rows if row.bench in BENCHES]


def runs(rows):
    """One run a corner for each bench, or one run of all its rows' points where a row sets its own
    conditions, since such a row would otherwise run again at every corner."""
    found = []
    for bench in BENCHES:
        held = [row for row in rows if row.bench == bench]
        if not held:
            continue
        if any(conditions for row in held for _, conditions in row.points):
            found.append(Run(bench, bench, None, dict(DOUBLED)))
            continue
        corners = dict.fromkeys(corner for row in held for corner, _ in row.points)
        found += [Run(f"{bench}-{corner}", bench, corner, dict(DOUBLED)) for corner in corners]
    return found


def without_doubling(key):
    corner, conditions = key
    return corner, tuple((name, value) for name, value in conditions if name not in DOUBLED)


def worst(row, values):
    return min(values, key=row.margin)


# The last whole sign-off run

def read_report(path, root=Path(".")):
    """Figures of a whole sign-off run: {(row, point key): [values]} from the spec table beside its
    report.json. The circuits must be this tree's. Benches may have changed since, which the page
    says from the runs' commits."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not all(key in report for key in ("verdict", "figures", "checks", "inputs")):
        raise RunError(f"{path} is not a sign-off report (verdict, figures, checks and inputs)")
    if "spec" not in report["checks"] or not report["checks"]["spec"].get("items"):
        raise RunError(f"{path} holds no spec check with items")

    changed = []
    for name, digest in report["inputs"].items():
        if name.startswith(CIRCUIT_FILES):
            local = Path(root) / name
            if not local.is_file() or hashlib.sha256(local.read_bytes()).hexdigest() != digest:
                changed.append(name)
    if changed:
        raise RunError(f"the design of {path} differs from this tree's in {', '.join(sorted(changed))}")
    return report, sim_runs.read_values(path.parent / "spec" / "values.csv")


def report_figure(report, row):
    for name in (f"spec.{row.name}", f"spec.{row.name}.schematic"):
        if name in report["figures"]:
            return report["figures"][name]
    raise RunError(f"the report holds no figure for row {row.name}")


def report_run(path):
    """Which run wrote the report, from the commit of the checkout that holds it, and the report's
    path within that checkout."""
    path = Path(path).resolve()
    head = subprocess.run(["git", "-C", str(path.parent), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    top = subprocess.run(["git", "-C", str(path.parent), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if head.returncode or top.returncode:
        raise RunError(f"{path} is in no git checkout; name its run with --report-run")
    return f"the whole sign-off run of commit {head.stdout.strip()}", path.relative_to(top.stdout.strip()), head.stdout.strip()


def changed_since(commit, later):
    """Files of the circuits, benches and bench scripts that differ between two commits."""
    done = subprocess.run(["git", "diff", "--name-only", commit, later, "--", *DESIGN_FILES, "sisal/"],
                          capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"git diff {commit} {later} failed: {done.stderr.strip()}")
    return done.stdout.split()


# Table

def figures(rows, report, before, after_by_run):
    """One line a row and point: (row, key, value before, value after, run name). A missing
    figure on either side is an error."""
    lines, missing = [], []
    for row in rows:
        seen, complete = [], True
        for key in row.points:
            old = before.get((row.name, key))
            new = [(value, name) for name, found in after_by_run.items()
                   for (found_row, found_key), values in found.items()
                   if found_row == row.name and without_doubling(found_key) == key and dict(found_key[1]).get("cwire")
                   for value in values]
            if not old:
                missing.append(f"{row.name} at {describe(key)} in the sign-off report")
                complete = False
                continue
            seen += old
            if not new:
                missing.append(f"{row.name} at {describe(key)} with doubled wire loads")
                continue
            value, name = min(new, key=lambda pair: row.margin(pair[0]))
            lines.append((row, key, worst(row, old), value, name))
        if complete:
            stated = report_figure(report, row)
            if not math.isclose(worst(row, seen), stated, rel_tol=1e-9, abs_tol=1e-15):
                raise RunError(f"row {row.name}: the spec table's worst {worst(row, seen):g} is not the report's {stated:g}")
    if missing:
        raise RunError("missing figures: " + "; ".join(missing))
    return lines


def changes(report_commit, records):
    """Lines that name what changed in the design and its benches between the report's commit and
    each run's."""
    if not report_commit:
        return []
    lines = []
    for later in sorted({record["commit"].split()[0] for record in records.values()}):
        names = [name for name in changed_since(report_commit, later) if not name.startswith(OWN_FILES)]
        if names:
            lines.append(f"Between commit {report_commit} and commit {later}, these files changed: "
                         + ", ".join(f"`{name}`" for name in names) + ".")
    return [" ".join(lines) or f"No circuit, bench or bench script changed between commit {report_commit} and the runs' commits.", ""]


def source(row):
    if row.bench == "model":
        return "model, schematic parameters"
    return "schematic against the model" if row.figure.startswith("model_") else "schematic"


def write(rows, report_path, report_label, folder, output, root=Path("."), shown_path=None, report_commit=None):
    report, before = read_report(report_path, root)
    made = runs(rows)
    records = {run.name: sim_runs.read_record(folder, run.name) for run in made}
    after = {}
    for run in made:
        path = Path(folder) / run.name / "spec" / "values.csv"
        after[run.name] = sim_runs.read_values(path) if path.is_file() else {}
    lines = figures(rows, report, before, after)

    text = [
        "# Wire-load margins",
        "",
        f"This page is generated by `sisal/margins.py` (`make margins`) and is not edited by hand.",
        "",
        "Nothing analog is drawn yet, so the wire load of 0.15 fF on every local net stands in for the "
        "layout. Each row that the ring, divider, integrator, model, loop and offset benches hold is run "
        "again here with every wire load doubled to 0.3 fF, at the corners and conditions of the row, "
        f"and set against the same row in {report_label}. The figures are from the schematic, except "
        "the model bench's, which come from the model with parameters measured on the schematic at the "
        "same corner and wire load.",
        "",
        "A margin is the distance inside the nearer limit in the row's unit, negative where the row is "
        "missed. Moved is the margin at 0.3 fF less the margin at 0.15 fF, so a negative value is "
        "margin lost.",
        "",
        "## Rows",
        "",
        "| Row | Corner | Limit | Unit | 0.15 fF | Margin | 0.3 fF | Margin | Moved | Source | Run at 0.3 fF |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row, key, old, new, name in lines:
        text.append(f"| {row.name} | {describe(key)} | {row.limit} | {row.unit} | {old:.5g} | {row.margin(old):.4g} "
                    f"| {new:.5g} | {row.margin(new):.4g} | {row.margin(new) - row.margin(old):+.3g} | {source(row)} | {name} |")

    missed = [(row, key, new, name) for row, key, _, new, name in lines if row.margin(new) < 0]
    text += ["", "## Rows missed at 0.3 fF", ""]
    if missed:
        text += ["| Row | Corner | Figure at 0.3 fF | Limit | Run |", "|---|---|---|---|---|"]
        text += [f"| {row.name} | {describe(key)} | {new:.5g} {row.unit} | {row.limit} | {name} |" for row, key, new, name in missed]
    else:
        text.append("Every row holds at 0.3 fF.")

    text += [
        "", "## Runs", "",
        f"The figures at 0.15 fF come from {report_label}, whose report is `{shown_path or report_path}` "
        f"(verdict {report['verdict']}). The runs at 0.3 fF are these, each one `signoff sim` command "
        "with its own output folder under `build/margins/`. CPU time is the user and system time of "
        "the command and every process it waited for.",
        "",
        *changes(report_commit, records),
        "| Run | Command | Commit | Exit | CPU time, min |",
        "|---|---|---|---|---|",
    ]
    for run in made:
        record = records[run.name]
        text.append(f"| {run.name} | `{record['command']}` | {record['commit']} | {record['exit']} | {record['cpu_s'] / 60:.1f} |")
    Path(output).write_text("\n".join(text) + "\n")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sisal.margins")
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run", help="make the runs at 0.3 fF that have no record yet")
    running.add_argument("--jobs", type=int, default=3)
    running.add_argument("--only", nargs="+", metavar="RUN", help="these runs alone")
    running.add_argument("--runs", type=Path, default=FOLDER)
    document = commands.add_parser("doc", help="write the margin page")
    document.add_argument("report", type=Path, help="report.json of the last whole sign-off run")
    document.add_argument("--report-run", help="words that name that run, by default from its checkout's commit")
    document.add_argument("--runs", type=Path, default=FOLDER)
    document.add_argument("--out", type=Path, default=OUTPUT)
    document.add_argument("--config", type=Path, default=sim_runs.CONFIG)
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            rows, _ = sim_runs.read_config()
            sim_runs.run_all(sim_runs.chosen(runs(margin_rows(rows)), args.only), args.runs, args.jobs)
            return 0
        rows, _ = sim_runs.read_config(args.config)
        label, shown, commit = (args.report_run, args.report, None) if args.report_run else report_run(args.report)
        missed = write(margin_rows(rows), args.report, label, args.runs, args.out, shown_path=shown, report_commit=commit)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for row, key, value, name in missed:
        print(f"missed at 0.3 fF: {row.name} at {describe(key)}, {value:.5g} {row.unit} ({row.limit}), run {name}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
