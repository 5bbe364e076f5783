"""Resistors against transistors on the benches whose decks hold no resistor of the chip."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from sisal.blocks import _ERROR

# signoff sim takes --at cscale on these decks, since their next-stage loads follow the corner, but
# refuses --at rscale, since the only resistors they hold are inside the blocks they instantiate.
BENCHES = ("bias", "refbuf", "sampler")
CROSSINGS = (("ss", 0.8), ("ff", 1.2))
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?\d+)?)\b", re.M)


class PassivesError(RuntimeError):
    """A run that gives no figures to compare."""


def scaled(deck, scale):
    """The deck with the corner's rscale replaced by scale wherever it sets it.

    signoff sets the corner's parameters both before the deck and after its .endc, and the later
    line wins, so every one is replaced.
    """
    pattern = re.compile(r"^\.param rscale=\S+$", re.M)
    if not pattern.search(deck):
        raise PassivesError("the deck never sets rscale")
    return pattern.sub(f".param rscale={scale:g}", deck)


def figures(log):
    """Every `name = value` a log prints; a name printed more than once keeps its last value."""
    bad = _ERROR.search(log)
    if bad:
        raise PassivesError(f"the log holds an error: {bad.group(0).strip()}")
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    if not found:
        raise PassivesError("the log prints no figure")
    return found


def run_one(bench, corner, scale, folder):
    """Figures with the capacitors moved through signoff, and then with the resistors moved too."""
    out = folder / f"{bench}-{corner}"
    command = ["signoff", "sim", "signoff/sisal.toml", bench, "--corner", corner, "--at", f"cscale={scale:g}",
               "-j", "1", "--out", str(out)]
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    runs = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if len(runs) != 1:
        raise PassivesError(f"{bench} at {corner}: expected one run folder, found {len(runs)}")
    run = runs[0]
    capacitors = figures((run / "run.log").read_text(errors="replace"))

    (run / "passives.sp").write_text(scaled((run / "run.sp").read_text(), scale))
    # ngspice runs inside the run folder, so the folder of signoff's .spiceinit must be absolute
    environment = os.environ | {"SPICE_USERINIT_DIR": str((out / "spice").resolve())}
    with open(run / "passives.log", "w") as log:
        subprocess.run(["ngspice", "-b", "passives.sp"], cwd=run, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    both = figures((run / "passives.log").read_text(errors="replace"))
    return capacitors, both


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/passives")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    failed = False
    for bench in BENCHES:
        for corner, scale in CROSSINGS:
            try:
                capacitors, both = run_one(bench, corner, scale, folder)
            except (PassivesError, subprocess.CalledProcessError, OSError) as error:
                print(f"{bench} {corner} with passives at {scale:g}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"{bench} {corner}, passives {scale:g}, against the capacitors alone at {scale:g}:")
            for name in sorted(set(capacitors) & set(both)):
                print(f"  {name} {both[name]:.6g} against {capacitors[name]:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
