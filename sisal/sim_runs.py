"""Batches of `signoff sim` runs, each kept with its command, commit, exit code and CPU time."""

import csv
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/sisal.toml")
UNUSED = re.compile(r"never uses \{(\w+)\}")
SUMMARY_CUT = re.compile(r" and \d+ more$")
SPREAD = re.compile(r"(\S+?)\.\.(\S+)")


class RunError(Exception):
    """A run, a record or a configuration that cannot give the figures asked for."""


# Configuration rows and corners

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    points: tuple

    def margin(self, value):
        """Distance inside the nearer limit, negative outside."""
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides)

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        return f"at most {self.maximum:g}"


def point_key(corner, conditions):
    """A corner with its changed conditions, in a form that compares equal however it was written."""
    return corner, tuple(sorted((name.lower(), float(value)) for name, value in conditions.items()))


def parse_where(text):
    """The key of a signoff point such as `ff cwire=3e-16 temp=125 vdd=0.665`."""
    words = text.split()
    if not words:
        raise RunError("an empty point")
    conditions = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise RunError(f"unreadable condition {word!r} in point {text!r}")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise RunError(f"condition {word!r} in point {text!r} is not a number") from None
    return point_key(words[0], conditions)


def show_point(key):
    corner, conditions = key
    return " ".join([corner, *(f"{name}={value:g}" for name, value in conditions)])


def describe(key):
    """A point in words, such as `ff, 125 °C, 0.665 V, cwire 3e-16`."""
    corner, conditions = key
    words = dict(conditions)
    parts = [corner]
    if "temp" in words:
        parts.append(f"{words.pop('temp'):g} °C")
    if "vdd" in words:
        parts.append(f"{words.pop('vdd'):g} V")
    return ", ".join(parts + [f"{name} {value:g}" for name, value in words.items()])


def describe_conditions(corner, conditions):
    return describe(point_key(corner, conditions))


def read_config(path=CONFIG, root=Path(".")):
    """Rows and corners of a configuration with its includes, whose paths are taken from the root."""
    tables, seen = [], set()

    def load(one):
        one = Path(one).resolve()
        if one in seen:
            return
        seen.add(one)
        if not one.is_file():
            raise RunError(f"{one} is missing")
        try:
            table = tomllib.loads(one.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{one}: {error}") from None
        include = table.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            load(Path(root) / name)
        tables.append(table)

    load(Path(root) / path)
    corners = {corner["name"]: corner for table in tables for corner in table.get("corner", [])}
    if not corners:
        raise RunError(f"{path} and its includes define no corner")

    rows = []
    for table in tables:
        for entry in table.get("spec", []):
            if entry.get("stretch") or "figure" not in entry:
                continue
            bench, _, figure = entry["figure"].partition(".")
            names = entry.get("corners") or list(corners)
            unknown = [name for name in names if name not in corners]
            if unknown:
                raise RunError(f"row {entry['name']} names unknown corners {unknown}")
            at = {name: value if isinstance(value, list) else [value] for name, value in entry.get("at", {}).items()}
            combinations = [{}]
            for name, values in sorted(at.items()):
                combinations = [dict(one, **{name: value}) for one in combinations for value in values]
            points = tuple(point_key(corner, one) for corner in names for one in combinations)
            rows.append(Row(entry["name"], bench, figure, entry.get("unit", ""), entry.get("min"), entry.get("max"), points))
    return rows, corners


# Values written by signoff

def read_values(path):
    """{(row, point key): [values]} from a signoff spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise RunError(f"{path} does not start with the columns row, where, value")
        found = {}
        for number, line in enumerate(reader, start=2):
            if len(line) < 3:
                raise RunError(f"{path}:{number}: expected row, where and value")
            try:
                value = float(line[2])
            except ValueError:
                raise RunError(f"{path}:{number}: value {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: value {line[2]!r} is not finite")
            found.setdefault((line[0], parse_where(line[1])), []).append(value)
    return found


def summaries(output, benches):
    """{(bench, point key): {figure: value} or the fault text} from the lines that `signoff sim` prints
    for each run, such as `bias ss temp=-40 vdd=0.665: i_ota_ua=10.2, power_mw=0.03`. A figure
    printed more than once in a run comes as its (least, greatest)."""
    found = {}
    for line in output.splitlines():
        head, colon, tail = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] not in benches:
            continue
        key = (words[0], parse_where(" ".join(word for word in words[1:] if word != "mismatch")))
        figures = {}
        for part in tail.split(", "):
            name, equals, text = part.partition("=")
            if not equals or not re.fullmatch(r"\w+", name):
                figures = tail
                break
            if SUMMARY_CUT.search(text):
                raise RunError(f"signoff cut the figures of {head} short: {line}")
            if text == "none":
                figures[name] = None
                continue
            try:
                figures[name] = tuple(float(part) for part in SPREAD.fullmatch(text).groups()) if SPREAD.fullmatch(text) else float(text)
            except ValueError:
                raise RunError(f"figure {name} of {head} is neither a number nor a spread: {text!r}") from None
        found[key] = figures
    return found


# Running

@dataclass
class Run:
    name: str
    bench: str
    corner: str | None
    at: dict
    defining: tuple = ()

    def command(self, folder, at=None):
        words = ["signoff", "sim", str(CONFIG), self.bench]
        if self.corner:
            words += ["--corner", self.corner]
        for name, value in (self.at if at is None else at).items():
            words += ["--at", f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}"]
        return words + ["-j", "1", "--out", str(Path(folder) / self.name)]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        raise RunError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "sisal", "signoff", "rtl"],
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + " with uncommitted changes" * bool(changed)


def spawn(words):
    """Exit code, output and CPU seconds of one command and the processes it waited for. The
    rusage comes from wait4 on this child alone, since runs go side by side in one process."""
    with tempfile.TemporaryFile("w+") as stream:
        process = subprocess.Popen(words, stdout=stream, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stream.seek(0)
        return process.returncode, stream.read(), usage.ru_utime + usage.ru_stime


def record_path(folder, name):
    return Path(folder) / f"{name}.json"


def execute(run, folder):
    """Run one bench and write its record. A parameter that the deck rejects as unused is dropped
    and the run repeated, and the record says so. Returns the record."""
    at = dict(run.at)
    dropped, seconds = [], 0.0
    revision = commit()
    while True:
        words = run.command(folder, at)
        code, output, used = spawn(words)
        seconds += used
        unused = UNUSED.search(output)
        if code != 2 or not unused or unused[1] not in at or unused[1] in ("vdd", "temp", "cwire"):
            break
        dropped.append(unused[1])
        del at[unused[1]]
        if run.defining and all(name in dropped for name in run.defining):
            code = None
            break

    record = {
        "name": run.name, "bench": run.bench, "corner": run.corner, "at": at, "dropped": dropped,
        "command": " ".join(words), "commit": revision, "exit": code, "ran": code is not None,
        "cpu_s": round(seconds, 1), "output": output,
    }
    path = record_path(folder, run.name)
    path.with_suffix(".part").write_text(json.dumps(record, indent=1) + "\n")
    path.with_suffix(".part").rename(path)
    status = "not run" if code is None else f"exit {code}"
    print(f"{run.name}: {status}, {record['cpu_s']:.0f} s of CPU" + f", dropped {', '.join(dropped)}" * bool(dropped), flush=True)
    return record


def chosen(runs, names):
    if not names:
        return runs
    unknown = sorted(set(names) - {run.name for run in runs})
    if unknown:
        raise RunError(f"there is no run {', '.join(unknown)}")
    return [run for run in runs if run.name in names]


def finished(folder, name):
    """Whether a run has a record that a page can use. A refused run is made again."""
    path = record_path(folder, name)
    try:
        return json.loads(path.read_text()).get("exit") in (0, 1, None)
    except (OSError, json.JSONDecodeError):
        return False


def run_all(runs, folder, jobs=3):
    """Every run that has no usable record yet, at most `jobs` at a time, in the order given. An exit code
    of 1 only says that a row missed or a run failed, which the report judges; others stop here."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waiting = [run for run in runs if not finished(folder, run.name)]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        records = list(pool.map(lambda run: execute(run, folder), waiting))
    broken = [record["name"] for record in records if record["exit"] not in (0, 1, None)]
    if broken:
        raise RunError(f"signoff refused or broke off: {', '.join(broken)} (see their records in {folder})")


def read_record(folder, name):
    path = record_path(folder, name)
    if not path.is_file():
        raise RunError(f"{path} is missing: the run {name} has not been made")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    missing = [key for key in ("name", "command", "commit", "exit", "ran", "cpu_s", "output", "dropped") if key not in record]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    if record["ran"] and record["exit"] not in (0, 1):
        raise RunError(f"{path}: signoff exited with {record['exit']}")
    return record

