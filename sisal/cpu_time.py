"""Write the CPU time of the ngspice process that runs this script, for decks that call it by `shell`."""

import os
import sys
from pathlib import Path


def stat(pid):
    """Command name, parent and CPU seconds (user and system) of a process."""
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def ngspice_seconds(pid):
    """CPU seconds of the nearest ngspice among the ancestors of a process."""
    while pid > 1:
        name, parent, seconds = stat(pid)
        if name.startswith("ngspice"):
            return seconds
        pid = parent
    raise RuntimeError("no ngspice process runs this script")


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_time.py FILE", file=sys.stderr)
        return 2
    Path(argv[1]).write_text(f"{ngspice_seconds(os.getppid()):.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
